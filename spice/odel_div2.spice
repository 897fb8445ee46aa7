* odel div2: cml divide-by-two, delay trim, top-gate drivers

.subckt odel_div2 VDD VSS CK_P CK_N VBN VB_TOP ENB TRIM0 TRIM1 TRIM2 LOI_P LOI_N LOQ_P LOQ_N

* local enable
XMENLP ENL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMENLN ENL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* master latch, tracks while CK_P is high
XMMT M_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ six units, 0.3 mA
XMMCP M_A CK_P M_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock pair
XMMCN M_B CK_N M_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMMCP
XMMDP M_N S_N M_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data pair, inverted slave state
XMMDN M_P S_P M_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMMDP
XMMHP M_N M_P M_B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hold pair
XMMHN M_P M_N M_B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMMHP
XRMP VDD M_P VSS sky130_fd_pr__res_high_po w=2 l=8 $ 1.5 kohm, 0.45 V swing
XRMN VDD M_N VSS sky130_fd_pr__res_high_po w=2 l=8 $ matches XRMP

* slave latch, tracks while CK_N is high
XMST S_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ six units, 0.3 mA
XMSCP S_A CK_N S_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock pair
XMSCN S_B CK_P S_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMSCP
XMSDP S_N M_P S_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data pair
XMSDN S_P M_N S_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMSDP
XMSHP S_N S_P S_B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hold pair
XMSHN S_P S_N S_B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMSHP
XRSP VDD S_P VSS sky130_fd_pr__res_high_po w=2 l=8 $ 1.5 kohm, 0.45 V swing
XRSN VDD S_N VSS sky130_fd_pr__res_high_po w=2 l=8 $ matches XRSP

* in-phase drive, positive side
* Each trim bit loads its own stages and a buffer stands between bits, so no
* step depends on the state of another bit. The trim stages sit outside the
* latch loop and the lobuf master-lo chain copies them at code 3.
XCCIP M_P CI_P sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
XRCIP CI_P BI_P VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm to a quiet node, as in the master-lo drive
XRBIP I0_P BI_P VSS sky130_fd_pr__res_high_po w=0.35 l=48.1 $ 50 kohm, self bias at the trip point
XCBIP BI_P VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, keeps the inverted output off the input
XMI0NP I0_P CI_P I0F_P VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ converter, lvt keeps gain at 1.62 V and -40 C
XMI0FP I0F_P ENL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ power-down footer, three times the converter
XMI0UP I0_P ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds this side high when disabled, minimum load
XMI0PP I0_P CI_P I0H_P VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ converter, lvt pmos needs l 0.35
XMI0HP I0H_P ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ power-down header, three times the converter
XMI1NP I1_P I0_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMI1PP I1_P I0_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMI2NP I2_P I1_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMI2PP I2_P I1_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMI3NP I3_P I2_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer between trim bits
XMI3PP I3_P I2_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer between trim bits
XMI4NP I4_P I3_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMI4PP I4_P I3_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMI5NP I5_P I4_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer between trim bits
XMI5PP I5_P I4_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer between trim bits
XMI6NP I6_P I5_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMI6PP I6_P I5_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMI7NP I7_P I6_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMI7PP I7_P I6_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMI8NP I8_P I7_P VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper, keeps the predriver off the trim node
XMI8PP I8_P I7_P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMI9NP I9_P I8_P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver
XMI9PP I9_P I8_P VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ predriver, wide pmos for the slow corner
XMI10NP I10_P I9_P VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, 50 ps edges at 1.62 V and -40 C
XMI10PP I10_P I9_P VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ driver
XCT1IP I1_P T1I_P sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71 $ one trim unit
XSW1IP T1I_P TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT2IP I2_P T2I_P sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71 $ one trim unit
XSW2IP T2I_P TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT4IP I4_P T4I_P sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94 $ one trim unit, trimmed for equal steps
XSW4IP T4I_P TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT6IP I6_P T6I_P sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ two trim units, trimmed for equal steps
XSW6IP T6I_P TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim switch, 10 ps with its capacitor
XCT7IP I7_P T7I_P sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ two trim units, trimmed for equal steps
XSW7IP T7I_P TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim switch, 10 ps with its capacitor
XCOIP I10_P LOI_P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 99 fF, the top-gate high level lifts the master-LO drains
XROIP LOI_P VB_TOP VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm, 3.5 ns with the gate load

* in-phase drive, negative side
XCCIN M_N CI_N sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
XRCIN CI_N BI_N VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm to a quiet node, as in the master-lo drive
XRBIN I0_N BI_N VSS sky130_fd_pr__res_high_po w=0.35 l=48.1 $ 50 kohm, self bias at the trip point
XCBIN BI_N VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, keeps the inverted output off the input
XMI0NN I0_N CI_N I0F_N VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ converter, lvt keeps gain at 1.62 V and -40 C
XMI0FN I0F_N ENL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ power-down footer, three times the converter
XMI0DN I0_N ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds this side low when disabled, so the keepers agree
XMI0PN I0_N CI_N I0H_N VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ converter, lvt pmos needs l 0.35
XMI0HN I0H_N ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ power-down header, three times the converter
XMI1NN I1_N I0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMI1PN I1_N I0_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMI2NN I2_N I1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMI2PN I2_N I1_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMI3NN I3_N I2_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer between trim bits
XMI3PN I3_N I2_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer between trim bits
XMI4NN I4_N I3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMI4PN I4_N I3_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMI5NN I5_N I4_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer between trim bits
XMI5PN I5_N I4_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer between trim bits
XMI6NN I6_N I5_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMI6PN I6_N I5_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMI7NN I7_N I6_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMI7PN I7_N I6_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMI8NN I8_N I7_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper, keeps the predriver off the trim node
XMI8PN I8_N I7_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMI9NN I9_N I8_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver
XMI9PN I9_N I8_N VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ predriver, wide pmos for the slow corner
XMI10NN I10_N I9_N VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, 50 ps edges at 1.62 V and -40 C
XMI10PN I10_N I9_N VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ driver
XCT1IN I1_N T1I_N sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71 $ one trim unit
XSW1IN T1I_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT2IN I2_N T2I_N sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71 $ one trim unit
XSW2IN T2I_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT4IN I4_N T4I_N sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94 $ one trim unit, trimmed for equal steps
XSW4IN T4I_N TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT6IN I6_N T6I_N sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ two trim units, trimmed for equal steps
XSW6IN T6I_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim switch, 10 ps with its capacitor
XCT7IN I7_N T7I_N sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ two trim units, trimmed for equal steps
XSW7IN T7I_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim switch, 10 ps with its capacitor
XCOIN I10_N LOI_N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 99 fF, the top-gate high level lifts the master-LO drains
XROIN LOI_N VB_TOP VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm, 3.5 ns with the gate load

* quadrature drive, positive side
XCCQP S_P CQ_P sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
XRCQP CQ_P BQ_P VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm to a quiet node, as in the master-lo drive
XRBQP Q0_P BQ_P VSS sky130_fd_pr__res_high_po w=0.35 l=48.1 $ 50 kohm, self bias at the trip point
XCBQP BQ_P VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, keeps the inverted output off the input
XMQ0NP Q0_P CQ_P Q0F_P VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ converter, lvt keeps gain at 1.62 V and -40 C
XMQ0FP Q0F_P ENL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ power-down footer, three times the converter
XMQ0UP Q0_P ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds this side high when disabled, minimum load
XMQ0PP Q0_P CQ_P Q0H_P VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ converter, lvt pmos needs l 0.35
XMQ0HP Q0H_P ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ power-down header, three times the converter
XMQ1NP Q1_P Q0_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMQ1PP Q1_P Q0_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMQ2NP Q2_P Q1_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMQ2PP Q2_P Q1_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMQ3NP Q3_P Q2_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer between trim bits
XMQ3PP Q3_P Q2_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer between trim bits
XMQ4NP Q4_P Q3_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMQ4PP Q4_P Q3_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMQ5NP Q5_P Q4_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer between trim bits
XMQ5PP Q5_P Q4_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer between trim bits
XMQ6NP Q6_P Q5_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMQ6PP Q6_P Q5_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMQ7NP Q7_P Q6_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMQ7PP Q7_P Q6_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMQ8NP Q8_P Q7_P VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper, keeps the predriver off the trim node
XMQ8PP Q8_P Q7_P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMQ9NP Q9_P Q8_P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver
XMQ9PP Q9_P Q8_P VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ predriver, wide pmos for the slow corner
XMQ10NP Q10_P Q9_P VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, 50 ps edges at 1.62 V and -40 C
XMQ10PP Q10_P Q9_P VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ driver
XCT1QP Q1_P T1Q_P sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71 $ one trim unit
XSW1QP T1Q_P TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT2QP Q2_P T2Q_P sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71 $ one trim unit
XSW2QP T2Q_P TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT4QP Q4_P T4Q_P sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94 $ one trim unit, trimmed for equal steps
XSW4QP T4Q_P TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT6QP Q6_P T6Q_P sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ two trim units, trimmed for equal steps
XSW6QP T6Q_P TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim switch, 10 ps with its capacitor
XCT7QP Q7_P T7Q_P sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ two trim units, trimmed for equal steps
XSW7QP T7Q_P TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim switch, 10 ps with its capacitor
XCOQP Q10_P LOQ_P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 99 fF, the top-gate high level lifts the master-LO drains
XROQP LOQ_P VB_TOP VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm, 3.5 ns with the gate load

* quadrature drive, negative side
XCCQN S_N CQ_N sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
XRCQN CQ_N BQ_N VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm to a quiet node, as in the master-lo drive
XRBQN Q0_N BQ_N VSS sky130_fd_pr__res_high_po w=0.35 l=48.1 $ 50 kohm, self bias at the trip point
XCBQN BQ_N VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, keeps the inverted output off the input
XMQ0NN Q0_N CQ_N Q0F_N VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ converter, lvt keeps gain at 1.62 V and -40 C
XMQ0FN Q0F_N ENL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ power-down footer, three times the converter
XMQ0DN Q0_N ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds this side low when disabled, so the keepers agree
XMQ0PN Q0_N CQ_N Q0H_N VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ converter, lvt pmos needs l 0.35
XMQ0HN Q0H_N ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ power-down header, three times the converter
XMQ1NN Q1_N Q0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMQ1PN Q1_N Q0_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMQ2NN Q2_N Q1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMQ2PN Q2_N Q1_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMQ3NN Q3_N Q2_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer between trim bits
XMQ3PN Q3_N Q2_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer between trim bits
XMQ4NN Q4_N Q3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMQ4PN Q4_N Q3_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMQ5NN Q5_N Q4_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer between trim bits
XMQ5PN Q5_N Q4_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer between trim bits
XMQ6NN Q6_N Q5_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMQ6PN Q6_N Q5_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMQ7NN Q7_N Q6_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim stage, 45 ps a unit
XMQ7PN Q7_N Q6_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ trim stage, equal rise and fall at -40 C
XMQ8NN Q8_N Q7_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper, keeps the predriver off the trim node
XMQ8PN Q8_N Q7_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMQ9NN Q9_N Q8_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver
XMQ9PN Q9_N Q8_N VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ predriver, wide pmos for the slow corner
XMQ10NN Q10_N Q9_N VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, 50 ps edges at 1.62 V and -40 C
XMQ10PN Q10_N Q9_N VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ driver
XCT1QN Q1_N T1Q_N sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71 $ one trim unit
XSW1QN T1Q_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT2QN Q2_N T2Q_N sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71 $ one trim unit
XSW2QN T2Q_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT4QN Q4_N T4Q_N sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94 $ one trim unit, trimmed for equal steps
XSW4QN T4Q_N TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, 10 ps with its capacitor
XCT6QN Q6_N T6Q_N sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ two trim units, trimmed for equal steps
XSW6QN T6Q_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim switch, 10 ps with its capacitor
XCT7QN Q7_N T7Q_N sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0 $ two trim units, trimmed for equal steps
XSW7QN T7Q_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim switch, 10 ps with its capacitor
XCOQN Q10_N LOQ_N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 99 fF, the top-gate high level lifts the master-LO drains
XROQN LOQ_N VB_TOP VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm, 3.5 ns with the gate load

* edge alignment
* The same keepers as in the master-lo drive, so the two chains stay copies.
XMXI8NP I8_P I8_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper, a third of the stage
XMXI8PP I8_P I8_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ keeper, a third of the stage
XMXI8NN I8_N I8_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMXI8NP
XMXI8PN I8_N I8_P VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ matches XMXI8PP
XMXI9NP I9_P I9_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeper, a third of the stage
XMXI9PP I9_P I9_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ keeper, a third of the stage
XMXI9NN I9_N I9_P VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMXI9NP
XMXI9PN I9_N I9_P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMXI9PP
XMXQ8NP Q8_P Q8_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper, a third of the stage
XMXQ8PP Q8_P Q8_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ keeper, a third of the stage
XMXQ8NN Q8_N Q8_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMXQ8NP
XMXQ8PN Q8_N Q8_P VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ matches XMXQ8PP
XMXQ9NP Q9_P Q9_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeper, a third of the stage
XMXQ9PP Q9_P Q9_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ keeper, a third of the stage
XMXQ9NN Q9_N Q9_P VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMXQ9NP
XMXQ9PN Q9_N Q9_P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMXQ9PP

* routes to the drawn core
CW_LOI_P LOI_P VSS 20f $ wire load, about 100 um to the core edge
CW_LOI_N LOI_N VSS 20f $ wire load, about 100 um to the core edge
CW_LOQ_P LOQ_P VSS 20f $ wire load, about 100 um to the core edge
CW_LOQ_N LOQ_N VSS 20f $ wire load, about 100 um to the core edge

.ends odel_div2
