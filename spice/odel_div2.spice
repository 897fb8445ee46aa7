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

* delay trim
* Each step is a resistor and a MIM capacitor on a current-steering stage, so it
* follows R and C rather than device strength, and the outputs cross at their
* common mode, so no inverter threshold enters it. Every bit has stages of its
* own, because a unit added to a node that already carries one settles less
* within a half period and gave a short step. The last stage carries no trim,
* so the converter's input edge does not change with the code. The lobuf
* master-lo chain carries a copy of these stages.
XMIAT IA_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMIAP IA_N M_P IA_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMIAN IA_P M_N IA_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMIAP
XRIAP VDD IA_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm of n diffusion, which falls at ss_cold where the MIM capacitance rises
XRIAN VDD IA_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRIAP
XCT0IAP IA_P T0IA_P sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW0IAP T0IA_P TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XCT0IAN IA_N T0IA_N sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW0IAN T0IA_N TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XMIBT IB_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMIBP IB_N IA_P IB_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMIBN IB_P IA_N IB_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMIBP
XRIBP VDD IB_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm of n diffusion, which falls at ss_cold where the MIM capacitance rises
XRIBN VDD IB_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRIBP
XCT1IBP IB_P T1IB_P sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW1IBP T1IB_P TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XCT1IBN IB_N T1IB_N sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW1IBN T1IB_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XMICT IC_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMICP IC_N IB_P IC_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMICN IC_P IB_N IC_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMICP
XRICP VDD IC_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm of n diffusion, which falls at ss_cold where the MIM capacitance rises
XRICN VDD IC_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRICP
XCT1ICP IC_P T1IC_P sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW1ICP T1IC_P TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XCT1ICN IC_N T1IC_N sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW1ICN T1IC_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XMIDT ID_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMIDP ID_N IC_P ID_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMIDN ID_P IC_N ID_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMIDP
XRIDP VDD ID_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm of n diffusion, which falls at ss_cold where the MIM capacitance rises
XRIDN VDD ID_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRIDP
XCT2IDP ID_P T2ID_P sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ two trim units and 8 % for the slower settling of a doubled node
XSW2IDP T2ID_P TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, two units
XCT2IEP IE_P T2IE_P sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ two trim units and 8 % for the slower settling of a doubled node
XSW2IEP T2IE_P TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, two units
XCT2IDN ID_N T2ID_N sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ two trim units and 8 % for the slower settling of a doubled node
XSW2IDN T2ID_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, two units
XCT2IEN IE_N T2IE_N sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ two trim units and 8 % for the slower settling of a doubled node
XSW2IEN T2IE_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, two units
XMIET IE_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMIEP IE_N ID_P IE_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMIEN IE_P ID_N IE_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMIEP
XRIEP VDD IE_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm of n diffusion, which falls at ss_cold where the MIM capacitance rises
XRIEN VDD IE_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRIEP
XMIFT IF_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMIFP IF_N IE_P IF_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMIFN IF_P IE_N IF_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMIFP
XRIFP VDD IF_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm, full swing into the converters
XRIFN VDD IF_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRIFP

XMQAT QA_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMQAP QA_N S_P QA_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMQAN QA_P S_N QA_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMQAP
XRQAP VDD QA_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm of n diffusion, which falls at ss_cold where the MIM capacitance rises
XRQAN VDD QA_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRQAP
XCT0QAP QA_P T0QA_P sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW0QAP T0QA_P TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XCT0QAN QA_N T0QA_N sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW0QAN T0QA_N TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XMQBT QB_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMQBP QB_N QA_P QB_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMQBN QB_P QA_N QB_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMQBP
XRQBP VDD QB_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm of n diffusion, which falls at ss_cold where the MIM capacitance rises
XRQBN VDD QB_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRQBP
XCT1QBP QB_P T1QB_P sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW1QBP T1QB_P TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XCT1QBN QB_N T1QB_N sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW1QBN T1QB_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XMQCT QC_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMQCP QC_N QB_P QC_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMQCN QC_P QB_N QC_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMQCP
XRQCP VDD QC_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm of n diffusion, which falls at ss_cold where the MIM capacitance rises
XRQCN VDD QC_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRQCP
XCT1QCP QC_P T1QC_P sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW1QCP T1QC_P TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XCT1QCN QC_N T1QC_N sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ one trim unit
XSW1QCN T1QC_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch, under 5 ps with its capacitor
XMQDT QD_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMQDP QD_N QC_P QD_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMQDN QD_P QC_N QD_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMQDP
XRQDP VDD QD_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm of n diffusion, which falls at ss_cold where the MIM capacitance rises
XRQDN VDD QD_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRQDP
XCT2QDP QD_P T2QD_P sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ two trim units and 8 % for the slower settling of a doubled node
XSW2QDP T2QD_P TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, two units
XCT2QEP QE_P T2QE_P sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ two trim units and 8 % for the slower settling of a doubled node
XSW2QEP T2QE_P TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, two units
XCT2QDN QD_N T2QD_N sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ two trim units and 8 % for the slower settling of a doubled node
XSW2QDN T2QD_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, two units
XCT2QEN QE_N T2QE_N sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ two trim units and 8 % for the slower settling of a doubled node
XSW2QEN T2QE_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch, two units
XMQET QE_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMQEP QE_N QD_P QE_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMQEN QE_P QD_N QE_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMQEP
XRQEP VDD QE_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm of n diffusion, which falls at ss_cold where the MIM capacitance rises
XRQEN VDD QE_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRQEP
XMQFT QF_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half units, 75 uA
XMQFP QF_N QE_P QF_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches fully on a latch swing
XMQFN QF_P QE_N QF_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMQFP
XRQFP VDD QF_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ 5.6 kohm, full swing into the converters
XRQFN VDD QF_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=24 $ matches XRQFP

* in-phase drive, positive side
XCCIP IF_P CI_P sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
XRCIP CI_P BI_P VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm to a quiet node, as in the master-lo drive
XRBIP I0_P BI_P VSS sky130_fd_pr__res_high_po w=0.35 l=48.1 $ 50 kohm, self bias at the trip point
XCBIP BI_P VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, keeps the inverted output off the input
XMI0NP I0_P CI_P I0F_P VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ converter, lvt keeps gain at 1.62 V and -40 C
XMI0FP I0F_P ENL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ power-down footer, three times the converter
XMI0UP I0_P ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds this side high when disabled, minimum load
XMI0PP I0_P CI_P I0H_P VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ converter, lvt pmos needs l 0.35
XMI0HP I0H_P ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ power-down header, three times the converter
XMI7NP I7_P I0_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer
XMI7PP I7_P I0_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer, equal rise and fall at -40 C
XMI8NP I8_P I7_P VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper
XMI8PP I8_P I7_P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMI9NP I9_P I8_P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver
XMI9PP I9_P I8_P VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ predriver, wide pmos for the slow corner
XMI10NP I10_P I9_P VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, 50 ps edges at 1.62 V and -40 C
XMI10PP I10_P I9_P VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ driver
XCOIP I10_P LOI_P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 99 fF, the top-gate high level lifts the master-LO drains
XROIP LOI_P VB_TOP VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm, 3.5 ns with the gate load

* in-phase drive, negative side
XCCIN IF_N CI_N sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
XRCIN CI_N BI_N VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm to a quiet node, as in the master-lo drive
XRBIN I0_N BI_N VSS sky130_fd_pr__res_high_po w=0.35 l=48.1 $ 50 kohm, self bias at the trip point
XCBIN BI_N VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, keeps the inverted output off the input
XMI0NN I0_N CI_N I0F_N VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ converter, lvt keeps gain at 1.62 V and -40 C
XMI0FN I0F_N ENL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ power-down footer, three times the converter
XMI0DN I0_N ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds this side low when disabled, so the keepers agree
XMI0PN I0_N CI_N I0H_N VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ converter, lvt pmos needs l 0.35
XMI0HN I0H_N ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ power-down header, three times the converter
XMI7NN I7_N I0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer
XMI7PN I7_N I0_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer, equal rise and fall at -40 C
XMI8NN I8_N I7_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper
XMI8PN I8_N I7_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMI9NN I9_N I8_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver
XMI9PN I9_N I8_N VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ predriver, wide pmos for the slow corner
XMI10NN I10_N I9_N VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, 50 ps edges at 1.62 V and -40 C
XMI10PN I10_N I9_N VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ driver
XCOIN I10_N LOI_N sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 99 fF, the top-gate high level lifts the master-LO drains
XROIN LOI_N VB_TOP VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm, 3.5 ns with the gate load

* quadrature drive, positive side
XCCQP QF_P CQ_P sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
XRCQP CQ_P BQ_P VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm to a quiet node, as in the master-lo drive
XRBQP Q0_P BQ_P VSS sky130_fd_pr__res_high_po w=0.35 l=48.1 $ 50 kohm, self bias at the trip point
XCBQP BQ_P VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, keeps the inverted output off the input
XMQ0NP Q0_P CQ_P Q0F_P VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ converter, lvt keeps gain at 1.62 V and -40 C
XMQ0FP Q0F_P ENL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ power-down footer, three times the converter
XMQ0UP Q0_P ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds this side high when disabled, minimum load
XMQ0PP Q0_P CQ_P Q0H_P VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ converter, lvt pmos needs l 0.35
XMQ0HP Q0H_P ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ power-down header, three times the converter
XMQ7NP Q7_P Q0_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer
XMQ7PP Q7_P Q0_P VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer, equal rise and fall at -40 C
XMQ8NP Q8_P Q7_P VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper
XMQ8PP Q8_P Q7_P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMQ9NP Q9_P Q8_P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver
XMQ9PP Q9_P Q8_P VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ predriver, wide pmos for the slow corner
XMQ10NP Q10_P Q9_P VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, 50 ps edges at 1.62 V and -40 C
XMQ10PP Q10_P Q9_P VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ driver
XCOQP Q10_P LOQ_P sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 99 fF, the top-gate high level lifts the master-LO drains
XROQP LOQ_P VB_TOP VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm, 3.5 ns with the gate load

* quadrature drive, negative side
XCCQN QF_N CQ_N sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
XRCQN CQ_N BQ_N VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm to a quiet node, as in the master-lo drive
XRBQN Q0_N BQ_N VSS sky130_fd_pr__res_high_po w=0.35 l=48.1 $ 50 kohm, self bias at the trip point
XCBQN BQ_N VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, keeps the inverted output off the input
XMQ0NN Q0_N CQ_N Q0F_N VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ converter, lvt keeps gain at 1.62 V and -40 C
XMQ0FN Q0F_N ENL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ power-down footer, three times the converter
XMQ0DN Q0_N ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds this side low when disabled, so the keepers agree
XMQ0PN Q0_N CQ_N Q0H_N VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ converter, lvt pmos needs l 0.35
XMQ0HN Q0H_N ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ power-down header, three times the converter
XMQ7NN Q7_N Q0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer
XMQ7PN Q7_N Q0_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ buffer, equal rise and fall at -40 C
XMQ8NN Q8_N Q7_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper
XMQ8PN Q8_N Q7_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XMQ9NN Q9_N Q8_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver
XMQ9PN Q9_N Q8_N VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ predriver, wide pmos for the slow corner
XMQ10NN Q10_N Q9_N VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, 50 ps edges at 1.62 V and -40 C
XMQ10PN Q10_N Q9_N VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ driver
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
