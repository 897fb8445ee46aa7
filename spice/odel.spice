* odel wiring: LO half, RF half and the macro

.subckt odel_lo VDD VSS LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2
+ LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB
XBIAS VDD VSS IBIAS EN VBN VB_LO2 VB_TOP VB_RST ENB odel_bias
XLOBUF VDD VSS LO_P LO_N VBN VB_LO2 ENB CK_P CK_N LO2_P LO2_N TAP_P TAP_N odel_lobuf
XRESET VDD VSS TAP_P TAP_N VB_RST RST_A RST_B ENB odel_reset
XDIV VDD VSS CK_P CK_N VBN VB_TOP ENB TRIM0 TRIM1 TRIM2 LOI_P LOI_N LOQ_P LOQ_N odel_div2
.ends odel_lo

.subckt odel_rf VDD VSS BB_IP BB_IN BB_QP BB_QN RF_P RF_N
+ LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB
XOPIP VDD VSS BB_IP SRC_IP GATE_IP VBN ENB odel_opamp
XOPIN VDD VSS BB_IN SRC_IN GATE_IN VBN ENB odel_opamp
XOPQP VDD VSS BB_QP SRC_QP GATE_QP VBN ENB odel_opamp
XOPQN VDD VSS BB_QN SRC_QN GATE_QN VBN ENB odel_opamp
XCORE OUT_P OUT_N GATE_IP GATE_IN GATE_QP GATE_QN SRC_IP SRC_IN SRC_QP SRC_QN
+ LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VDD VSS odel_core
XTANK VDD OUT_P OUT_N RF_P RF_N VSS odel_tank
.ends odel_rf

.subckt odel VDD VSS BB_IP BB_IN BB_QP BB_QN LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 RF_P RF_N
XLO VDD VSS LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB odel_lo
XRF VDD VSS BB_IP BB_IN BB_QP BB_QN RF_P RF_N LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB odel_rf
.ends odel
