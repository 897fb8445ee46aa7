Odel master-LO duty loop, step response on the core's gate loads
.include spice/odel.spice
.include trim/frozen.spice
.param supply_start = {vdd} bb_peak = 0
.include benches/stimulus.spice

XLO VDD 0 LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB odel_lo

* core as the gate load, as in the LO-chain bench
VGM GM_S 0 0.9
RGIP GM_S GATE_IP 1k
RGIN GM_S GATE_IN 1k
RGQP GM_S GATE_QP 1k
RGQN GM_S GATE_QN 1k
XCORE VDD VDD GATE_IP GATE_IN GATE_QP GATE_QN SRC_IP SRC_IN SRC_QP SRC_QN
+ LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VDD 0 odel_core

* step into the negative sense node, about 26 mV through its 13 kohm filter before the loop answers
ISTEP 0 xlo.xlobuf.s_n pwl(0 0 30n 0 30.05n 2u)

.ic v(xlo.xdiv.m_p)={vdd} v(xlo.xdiv.m_n)={vdd - 0.4}

.save v(xlo.xlobuf.s_p) v(xlo.xlobuf.s_n) v(xlo.xlobuf.vc)

.option method=gear
.option klu
.control
tran 1p 50n 0 5p
let sense_p = v(xlo.xlobuf.s_p)
let sense_n = v(xlo.xlobuf.s_n)
let control = v(xlo.xlobuf.vc)
linearize sense_p sense_n control
set wr_singlescale
set wr_vecnames
wrdata dutyloop.dat sense_p sense_n control
.endc
.end
