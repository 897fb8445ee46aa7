Odel LO chain on the core's gate loads
.include spice/odel.spice
.include trim/frozen.spice
.param supply_start = {vdd} bb_peak = 0
.include benches/stimulus.spice

XLO VDD 0 LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB odel_lo

* core as the gate load, gm gates held near their running bias, drains on the supply
VGM GM_S 0 0.9
RGIP GM_S GATE_IP 1k
RGIN GM_S GATE_IN 1k
RGQP GM_S GATE_QP 1k
RGQN GM_S GATE_QN 1k
XCORE VDD VDD GATE_IP GATE_IN GATE_QP GATE_QN SRC_IP SRC_IN SRC_QP SRC_QN
+ LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VDD 0 odel_core

* divider start state, master latch output high
.ic v(xlo.xdiv.m_p)={vdd} v(xlo.xdiv.m_n)={vdd - 0.4}

.save v(lo2_p) v(lo2_n) v(loi_p) v(loi_n) v(loq_p) v(loq_n)

* eight master periods after 25 ns, four output-LO periods
.option method=gear
.control
let period = 1 / 1830.4e6
let start = 25n
let stop = start + 8 * period
tran 1p $&stop $&start 5p
let lo2_p = v(lo2_p)
let lo2_n = v(lo2_n)
let loi_p = v(loi_p)
let loi_n = v(loi_n)
let loq_p = v(loq_p)
let loq_n = v(loq_n)
linearize lo2_p lo2_n loi_p loi_n loq_p loq_n
set wr_singlescale
set wr_vecnames
wrdata lochain.dat lo2_p lo2_n loi_p loi_n loq_p loq_n
.endc
.end
