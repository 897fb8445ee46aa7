* odel bench sources: supply, baseband, master LO, bias and control pins

.param tlo2 = {1 / 1830.4e6}
.param vlo = 0.3
.param tedge = 100p
.param lo_duty = 0.5
.param trim_b0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_b1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_b2 = {floor(trim_code / 4)}

* supply, held or ramped from supply_start over 10 ns
VSUP VDD 0 pwl(0 {supply_start} 10n {vdd})

* baseband, I leads Q, 0.30 V common mode, bb_peak a side, dc steps for the model's block runs
.param bb_ip_dc = 0 bb_in_dc = 0 bb_qp_dc = 0 bb_qn_dc = 0
VBIP BB_IP_S 0 sin({0.3 + bb_ip_dc} {bb_peak} 14.3meg 0 0 90)
VBIN BB_IN_S 0 sin({0.3 + bb_in_dc} {-bb_peak} 14.3meg 0 0 90)
VBQP BB_QP_S 0 sin({0.3 + bb_qp_dc} {bb_peak} 14.3meg 0 0 0)
VBQN BB_QN_S 0 sin({0.3 + bb_qn_dc} {-bb_peak} 14.3meg 0 0 0)
RBIP BB_IP_S BB_IP 50
RBIN BB_IN_S BB_IN 50
RBQP BB_QP_S BB_QP 50
RBQN BB_QN_S BB_QN 50

* master LO, trapezoid with 60 ps 20-80 % edges, starting on a rising ramp from
* lo_start, its crossing level unless a record sets it to either extreme
.param lo_start = 0
VLOP LO_P_S 0 pwl(0 {lo_start} {tedge/2} {vlo} {lo_duty*tlo2 - tedge/2} {vlo} {lo_duty*tlo2 + tedge/2} {-vlo}
+ {tlo2 - tedge/2} {-vlo} {tlo2 + tedge/2} {vlo}) r={tedge/2}
VLON LO_N_S 0 pwl(0 {-lo_start} {tedge/2} {-vlo} {lo_duty*tlo2 - tedge/2} {-vlo} {lo_duty*tlo2 + tedge/2} {vlo}
+ {tlo2 - tedge/2} {vlo} {tlo2 + tedge/2} {-vlo}) r={tedge/2}
RLOP LO_P_S LO_P 50
RLON LO_N_S LO_N 50

* bias current and static control
IBIAS 0 IBIAS_S 50u
RBIAS IBIAS_S IBIAS 50
VEN EN_S 0 {vdd}
REN EN_S EN 50
VTRIM0 TRIM0_S 0 {vdd * trim_b0}
VTRIM1 TRIM1_S 0 {vdd * trim_b1}
VTRIM2 TRIM2_S 0 {vdd * trim_b2}
RTRIM0 TRIM0_S TRIM0 50
RTRIM1 TRIM1_S TRIM1 50
RTRIM2 TRIM2_S TRIM2 50
