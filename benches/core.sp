Odel core into its tank, ideal LO and baseband sources
.include spice/odel_core.spice
.include spice/odel_tank.spice

.param tlo2 = {1 / 1830.4e6}
.param tedge = 100p
.param vlo2 = 0.21
.param vtop = 0.39
.param vreset = 0.5
.param vgate = 1.06
.param bb_peak = 0.15

VSUP VDD 0 {vdd}

XDUT OUT_P OUT_N GATE_IP GATE_IN GATE_QP GATE_QN SRC_IP SRC_IN SRC_QP SRC_QN
+ LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VDD 0 odel_core
XTANK VDD OUT_P OUT_N RF_P RF_N 0 odel_tank
RLOAD RF_P RF_N 100

* baseband at the gm gates, I leads Q
VGIP GATE_IP_S 0 sin({vgate} {bb_peak} 14.3meg 0 0 90)
VGIN GATE_IN_S 0 sin({vgate} {-bb_peak} 14.3meg 0 0 90)
VGQP GATE_QP_S 0 sin({vgate} {bb_peak} 14.3meg 0 0 0)
VGQN GATE_QN_S 0 sin({vgate} {-bb_peak} 14.3meg 0 0 0)
RGIP GATE_IP_S GATE_IP 50
RGIN GATE_IN_S GATE_IN 50
RGQP GATE_QP_S GATE_QP 50
RGQN GATE_QN_S GATE_QN 50

* master LO, rising crossing at zero, 60 ps 20-80 % edges
VL2P LO2_P_S 0 pwl(0 {vdd - 0.15} {tedge/2} {vdd - 0.15 + vlo2} {tlo2/2 - tedge/2} {vdd - 0.15 + vlo2}
+ {tlo2/2 + tedge/2} {vdd - 0.15 - vlo2} {tlo2 - tedge/2} {vdd - 0.15 - vlo2} {tlo2} {vdd - 0.15}) r=0
VL2N LO2_N_S 0 pwl(0 {vdd - 0.15} {tedge/2} {vdd - 0.15 - vlo2} {tlo2/2 - tedge/2} {vdd - 0.15 - vlo2}
+ {tlo2/2 + tedge/2} {vdd - 0.15 + vlo2} {tlo2 - tedge/2} {vdd - 0.15 + vlo2} {tlo2} {vdd - 0.15}) r=0
RL2P LO2_P_S LO2_P 50
RL2N LO2_N_S LO2_N 50

* reset lines with the opposite master-LO gates, above the top-gate high
VRA RST_A_S 0 pwl(0 {vdd} {tedge/2} {vdd - vreset} {tlo2/2 - tedge/2} {vdd - vreset}
+ {tlo2/2 + tedge/2} {vdd + vreset} {tlo2 - tedge/2} {vdd + vreset} {tlo2} {vdd}) r=0
VRB RST_B_S 0 pwl(0 {vdd} {tedge/2} {vdd + vreset} {tlo2/2 - tedge/2} {vdd + vreset}
+ {tlo2/2 + tedge/2} {vdd - vreset} {tlo2 - tedge/2} {vdd - vreset} {tlo2} {vdd}) r=0
RRA RST_A_S RST_A 50
RRB RST_B_S RST_B 50

* top gates at half the master rate, crossing a quarter master period after it
VLIP LOI_P_S 0 pwl(0 {vdd} {tedge/2} {vdd + vtop} {tlo2 - tedge/2} {vdd + vtop}
+ {tlo2 + tedge/2} {vdd - vtop} {2 * tlo2 - tedge/2} {vdd - vtop} {2 * tlo2} {vdd}) td={0.75 * tlo2} r=0
VLIN LOI_N_S 0 pwl(0 {vdd} {tedge/2} {vdd - vtop} {tlo2 - tedge/2} {vdd - vtop}
+ {tlo2 + tedge/2} {vdd + vtop} {2 * tlo2 - tedge/2} {vdd + vtop} {2 * tlo2} {vdd}) td={0.75 * tlo2} r=0
VLQP LOQ_P_S 0 pwl(0 {vdd} {tedge/2} {vdd + vtop} {tlo2 - tedge/2} {vdd + vtop}
+ {tlo2 + tedge/2} {vdd - vtop} {2 * tlo2 - tedge/2} {vdd - vtop} {2 * tlo2} {vdd}) td={1.25 * tlo2} r=0
VLQN LOQ_N_S 0 pwl(0 {vdd} {tedge/2} {vdd - vtop} {tlo2 - tedge/2} {vdd - vtop}
+ {tlo2 + tedge/2} {vdd + vtop} {2 * tlo2 - tedge/2} {vdd + vtop} {2 * tlo2} {vdd}) td={1.25 * tlo2} r=0
RLIP LOI_P_S LOI_P 50
RLIN LOI_N_S LOI_N 50
RLQP LOQ_P_S LOQ_P 50
RLQN LOQ_N_S LOQ_N 50

.save v(RF_P) v(RF_N) v(VDD) i(VSUP) v(LO2_P) v(LO2_N) v(LOI_P) v(LOI_N) v(LOQ_P) v(LOQ_N)
+ v(SRC_IP) v(xdut.cs_i) v(xdut.ta_i)

.option method=gear
.option klu
.control
tran 2p 94.9301n 25n 10p
let vload = v(rf_p) - v(rf_n)
let vsup = v(vdd)
let isup = -i(vsup)
let lo2_p = v(lo2_p)
let lo2_n = v(lo2_n)
let loi_p = v(loi_p)
let loi_n = v(loi_n)
let loq_p = v(loq_p)
let loq_n = v(loq_n)
let src_ip = mean(v(src_ip))
let cs_i = mean(v(xdut.cs_i))
let ta_i = mean(v(xdut.ta_i))
echo "node src_ip mean $&src_ip V"
echo "node cs_i mean $&cs_i V"
echo "node ta_i mean $&ta_i V"
linearize vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n
set wr_singlescale
set wr_vecnames
wrdata core.dat vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n
.endc
.end
