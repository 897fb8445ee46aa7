* odel core: four commutator quarters with their transconductor devices

.subckt odel_core OUT_P OUT_N GATE_IP GATE_IN GATE_QP GATE_QN SRC_IP SRC_IN SRC_QP SRC_QN
+ LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VDD VSS

* quarter I
XMGM_I CS_I GATE_IP SRC_IP VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 1.1 mA peak within 0.15 V of saturation at ss hot, for the stack at 1.62 V
XRDEG_I SRC_IP VSS VSS sky130_fd_pr__res_high_po w=16 l=18.5 $ 400 ohm, 0.75 mA at 0.3 V common mode, 300 um2 puts its mismatch near 0.15 %
XMA_I TA_I LO2_P CS_I VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ small drains, so a released drain settles before its top pair moves
XMB_I TB_I LO2_N CS_I VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRA_I VDD RST_A TA_I VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ as wide as a top device, its gate 0.2 V higher, so it carries nearly all of a released drain's charge
XRB_I VDD RST_B TB_I VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT1_I OUT_P LOI_P TA_I VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 0.3 V over its overdrive at the output trough
XT2_I OUT_N LOI_N TA_I VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT3_I OUT_P LOQ_P TB_I VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT4_I OUT_N LOQ_N TB_I VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* quarter IB
XMGM_IB CS_IB GATE_IN SRC_IN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 1.1 mA peak within 0.15 V of saturation at ss hot, for the stack at 1.62 V
XRDEG_IB SRC_IN VSS VSS sky130_fd_pr__res_high_po w=16 l=18.5 $ 400 ohm, 0.75 mA at 0.3 V common mode, 300 um2 puts its mismatch near 0.15 %
XMA_IB TA_IB LO2_P CS_IB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ small drains, so a released drain settles before its top pair moves
XMB_IB TB_IB LO2_N CS_IB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRA_IB VDD RST_A TA_IB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ as wide as a top device, its gate 0.2 V higher, so it carries nearly all of a released drain's charge
XRB_IB VDD RST_B TB_IB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT1_IB OUT_N LOI_P TA_IB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 0.3 V over its overdrive at the output trough
XT2_IB OUT_P LOI_N TA_IB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT3_IB OUT_N LOQ_P TB_IB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT4_IB OUT_P LOQ_N TB_IB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* quarter Q
XMGM_Q CS_Q GATE_QP SRC_QP VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 1.1 mA peak within 0.15 V of saturation at ss hot, for the stack at 1.62 V
XRDEG_Q SRC_QP VSS VSS sky130_fd_pr__res_high_po w=16 l=18.5 $ 400 ohm, 0.75 mA at 0.3 V common mode, 300 um2 puts its mismatch near 0.15 %
XMA_Q TA_Q LO2_P CS_Q VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ small drains, so a released drain settles before its top pair moves
XMB_Q TB_Q LO2_N CS_Q VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRA_Q VDD RST_A TA_Q VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ as wide as a top device, its gate 0.2 V higher, so it carries nearly all of a released drain's charge
XRB_Q VDD RST_B TB_Q VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT1_Q OUT_P LOI_P TA_Q VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 0.3 V over its overdrive at the output trough
XT2_Q OUT_N LOI_N TA_Q VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT3_Q OUT_N LOQ_P TB_Q VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT4_Q OUT_P LOQ_N TB_Q VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* quarter QB
XMGM_QB CS_QB GATE_QN SRC_QN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 1.1 mA peak within 0.15 V of saturation at ss hot, for the stack at 1.62 V
XRDEG_QB SRC_QN VSS VSS sky130_fd_pr__res_high_po w=16 l=18.5 $ 400 ohm, 0.75 mA at 0.3 V common mode, 300 um2 puts its mismatch near 0.15 %
XMA_QB TA_QB LO2_P CS_QB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ small drains, so a released drain settles before its top pair moves
XMB_QB TB_QB LO2_N CS_QB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRA_QB VDD RST_A TA_QB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ as wide as a top device, its gate 0.2 V higher, so it carries nearly all of a released drain's charge
XRB_QB VDD RST_B TB_QB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT1_QB OUT_N LOI_P TA_QB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 0.3 V over its overdrive at the output trough
XT2_QB OUT_P LOI_N TA_QB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT3_QB OUT_P LOQ_P TB_QB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XT4_QB OUT_N LOQ_N TB_QB VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

.ends odel_core
