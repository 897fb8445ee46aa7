Odel supply current of each block, whole macro at the modulator bench's drive
.include trim/frozen.spice
.param supply_start = {vdd} bb_peak = 0.15
.include benches/stimulus.spice

* each block on its own supply source, wired as in odel_lo and odel_rf
VDDBIAS VDD_BIAS 0 {vdd}
VDDLOBUF VDD_LOBUF 0 {vdd}
VDDDIV VDD_DIV 0 {vdd}
VDDRESET VDD_RESET 0 {vdd}
VDDOPAMP VDD_OPAMP 0 {vdd}
VDDCORE VDD_CORE 0 {vdd}
XBIAS VDD_BIAS 0 IBIAS EN VBN VB_LO2 VB_TOP VB_RST ENB odel_bias
XLOBUF VDD_LOBUF 0 LO_P LO_N VBN VB_LO2 ENB CK_P CK_N LO2_P LO2_N TAP_P TAP_N odel_lobuf
XRESET VDD_RESET 0 TAP_P TAP_N VB_RST RST_A RST_B ENB odel_reset
XDIV VDD_DIV 0 CK_P CK_N VBN VB_TOP ENB TRIM0 TRIM1 TRIM2 LOI_P LOI_N LOQ_P LOQ_N odel_div2
XOPIP VDD_OPAMP 0 BB_IP SRC_IP GATE_IP VBN ENB odel_opamp
XOPIN VDD_OPAMP 0 BB_IN SRC_IN GATE_IN VBN ENB odel_opamp
XOPQP VDD_OPAMP 0 BB_QP SRC_QP GATE_QP VBN ENB odel_opamp
XOPQN VDD_OPAMP 0 BB_QN SRC_QN GATE_QN VBN ENB odel_opamp
XCORE OUT_P OUT_N GATE_IP GATE_IN GATE_QP GATE_QN SRC_IP SRC_IN SRC_QP SRC_QN
+ LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VDD_CORE 0 odel_core
XTANK VDD_CORE OUT_P OUT_N RF_P RF_N 0 odel_tank
RLOAD RF_P RF_N 100
.ic v(xdiv.m_p)={vdd} v(xdiv.m_n)={vdd - 0.4}

.save i(VDDBIAS) i(VDDLOBUF) i(VDDDIV) i(VDDRESET) i(VDDOPAMP) i(VDDCORE)
.option method=gear
.option klu
.control
tran 2p 44.9301n 25n 10p
foreach source vddbias vddlobuf vdddiv vddreset vddopamp vddcore
let current = -1000 * mean(i($source))
echo "block $source $&current mA"
end
let lo_ma = -1000 * (mean(i(vddlobuf)) + mean(i(vdddiv)))
echo "lo_ma = $&lo_ma"
let reset_ma = -1000 * mean(i(vddreset))
echo "reset_ma = $&reset_ma"
.endc
.end
