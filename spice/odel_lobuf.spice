* odel lobuf: master-lo buffer, quadrature split, master-lo gate drivers

* one current-steering stage, a copy of the divider's trim stage
.subckt odel_lobuf_stage VDD VSS VBN IN_P IN_N OUT_P OUT_N
XMT T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 94 uA, as much as the 7 mA of the LO buffer and divider leave
XMP OUT_N IN_P T VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ steers the whole tail on 0.23 V
XMN OUT_P IN_N T VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMP
XRP VDD OUT_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=10.8 $ 2.5 kohm of n diffusion, as in the divider, 0.23 V swing
XRN VDD OUT_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=10.8 $ matches XRP
.ends odel_lobuf_stage

* untrimmed last stage
.subckt odel_lobuf_last VDD VSS VBN IN_P IN_N OUT_P OUT_N
XMT T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four mirror units, 200 uA, fast edges into the converters
XMP OUT_N IN_P T VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.2 V from the trim stages steers the whole tail
XMN OUT_P IN_N T VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMP
XRP VDD OUT_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=12.9 $ 3 kohm, 0.45 V into the converters, as a latch gave them
XRN VDD OUT_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=12.9 $ matches XRP
.ends odel_lobuf_last

* copy of the divider's trim chain at the frozen code
* The divider's chain stage for stage, with the frozen code's units and the
* units it leaves off spread evenly over the trimmed stages, their switches
* held on and off, because whole units on single nodes do not settle at
* 1.83 GHz at the slow hot corner. The copy then follows every resistor,
* capacitor and switch of the divider path over the corners.
.subckt odel_lobuf_trim VDD VSS VBN ON IN_P IN_N OUT_P OUT_N
XSA VDD VSS VBN IN_P IN_N A_P A_N odel_lobuf_stage
XSB VDD VSS VBN A_P A_N B_P B_N odel_lobuf_stage
XSC VDD VSS VBN B_P B_N C_P C_N odel_lobuf_stage
XSD VDD VSS VBN C_P C_N D_P D_N odel_lobuf_stage
XSE VDD VSS VBN D_P D_N OUT_P OUT_N odel_lobuf_last
XCAP A_P UA_P sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ a quarter of the three units of code 3
XWAP UA_P ON VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ held on
XOAP A_P OA_P sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ a quarter of the four units that code 3 leaves off
XVAP OA_P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ held off
XCAN A_N UA_N sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ a quarter of the three units of code 3
XWAN UA_N ON VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ held on
XOAN A_N OA_N sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ a quarter of the four units that code 3 leaves off
XVAN OA_N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ held off
XCBP B_P UB_P sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ a quarter of the three units of code 3
XWBP UB_P ON VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ held on
XOBP B_P OB_P sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ a quarter of the four units that code 3 leaves off
XVBP OB_P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ held off
XCBN B_N UB_N sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ a quarter of the three units of code 3
XWBN UB_N ON VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ held on
XOBN B_N OB_N sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ a quarter of the four units that code 3 leaves off
XVBN OB_N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ held off
XCCP C_P UC_P sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ a quarter of the three units of code 3
XWCP UC_P ON VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ held on
XOCP C_P OC_P sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ a quarter of the four units that code 3 leaves off
XVCP OC_P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ held off
XCCN C_N UC_N sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ a quarter of the three units of code 3
XWCN UC_N ON VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ held on
XOCN C_N OC_N sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ a quarter of the four units that code 3 leaves off
XVCN OC_N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ held off
XCDP D_P UD_P sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ a quarter of the three units of code 3
XWDP UD_P ON VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ held on
XODP D_P OD_P sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ a quarter of the four units that code 3 leaves off
XVDP OD_P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ held off
XCDN D_N UD_N sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ a quarter of the three units of code 3
XWDN UD_N ON VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ held on
XODN D_N OD_N sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ a quarter of the four units that code 3 leaves off
XVDN OD_N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ held off
.ends odel_lobuf_trim

* one master-lo drive chain: trimmed copy to cmos, driver, coupling
* Stage for stage a copy of the divider drive chain. The buffer has two of
* these chains, one for each side of LO2; the duty correction into the
* converter's bias node B sits in the parent, and the reset drive taps the
* inverter output N1.
.subckt odel_lobuf_drive VDD VSS VSSG IN ENL ENB VB_LO2 B N1 N8 N9 N10 OUT
XCC IN C sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
XRC C B VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm to a quiet node, input pole near 200 MHz
XRB N0 B VSS sky130_fd_pr__res_high_po w=0.35 l=48.1 $ 50 kohm, self bias at the trip point
XCB B VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, keeps the inverted output off the input
XM0N N0 C N0F VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ converter, lvt keeps gain at 1.62 V and -40 C
XM0F N0F ENL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ power-down footer, three times the converter
XM0P N0 C N0H VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ converter, lvt pmos needs l 0.35
XM0H N0H ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ power-down header, three times the converter
XM0U N0 ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the converter output high when disabled, minimum load
XM1N N1 N0 VSSG VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ untrimmed inverter, keeps the count even for the duty loop, taper size for the reset tap beside the taper
XM1P N1 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal rise and fall at -40 C
XM8N N8 N1 VSSG VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper, keeps the predriver off the inverter
XM8P N8 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XM9N N9 N8 VSSG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver
XM9P N9 N8 VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ predriver, wide pmos for the slow corner
XM10N N10 N9 VSSG VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, 50 ps edges at 1.62 V and -40 C
XM10P N10 N9 VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ driver
XCO N10 OUT sky130_fd_pr__cap_mim_m3_1 w=4.46 l=4.46 $ 42 fF, about 0.2 V a side on the drawn core
XRO OUT VB_LO2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm, 4 ns with the gate load
.ends odel_lobuf_drive

.subckt odel_lobuf VDD VSS LO_P LO_N VBN VB_LO2 ENB CK_P CK_N LO2_P LO2_N V1_P V1_N

* local enable
XMENLP ENL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMENLN ENL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* harmonic filter
* Two poles near 1.83 GHz take the third harmonic of the master LO down
* before the quadrature split, whose 90 degrees hold only for a sine.
XRF1P LO_P F1_P VSS sky130_fd_pr__res_high_po w=5 l=1 $ 150 ohm, pole with the 50 ohm source
XRF1N LO_N F1_N VSS sky130_fd_pr__res_high_po w=5 l=1 $ matches XRF1P
XCF1P F1_P VSS sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 435 fF
XCF1N F1_N VSS sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ matches XCF1P
XRF2P F1_P F2_P VSS sky130_fd_pr__res_high_po w=2 l=1.85 $ 500 ohm
XRF2N F1_N F2_N VSS sky130_fd_pr__res_high_po w=2 l=1.85 $ matches XRF2P
XCF2P F2_P VSS sky130_fd_pr__cap_mim_m3_1 w=9.18 l=9.18 $ 174 fF
XCF2N F2_N VSS sky130_fd_pr__cap_mim_m3_1 w=9.18 l=9.18 $ matches XCF2P

* input coupling and bias
XCINP F2_P IN_P sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF
XCINN F2_N IN_N sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ matches XCINP
XRINP IN_P VIN VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, 5.5 ns
XRINN IN_N VIN VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ matches XRINP
XRVIN VDD VIN VSS sky130_fd_pr__res_high_po w=0.35 l=5.07 $ 6 kohm at 50 uA, 0.3 V down
XMVIN VIN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one mirror unit
XCVIN VIN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF

* quadrature split
* The lagging output clocks the divider and the leading output drives the master-LO
* gates. The two are 90 degrees apart whatever R and C do, so the quarter-period
* offset is phase, not delay, and holds over the corners.
XRLP IN_P LAG_P VSS sky130_fd_pr__res_high_po w=1 l=5 $ 2 kohm, corner at 1.83 GHz
XRLN IN_N LAG_N VSS sky130_fd_pr__res_high_po w=1 l=5 $ matches XRLP
XCLP LAG_P VSS sky130_fd_pr__cap_mim_m3_1 w=4.51 l=4.51 $ 43.5 fF
XCLN LAG_N VSS sky130_fd_pr__cap_mim_m3_1 w=4.51 l=4.51 $ matches XCLP
XCEP IN_P LEAD_P sky130_fd_pr__cap_mim_m3_1 w=4.51 l=4.51 $ same as XCLP
XCEN IN_N LEAD_N sky130_fd_pr__cap_mim_m3_1 w=4.51 l=4.51 $ matches XCEP
XREP LEAD_P VIN VSS sky130_fd_pr__res_high_po w=1 l=5 $ same as XRLP
XREN LEAD_N VIN VSS sky130_fd_pr__res_high_po w=1 l=5 $ matches XREP

* clock preamplifier
XMKAT KA_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, 0.2 mA
XMKAP KA_N LAG_P KA_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gain about 3
XMKAN KA_P LAG_N KA_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMKAP
XRKAP VDD KA_P VSS sky130_fd_pr__res_high_po w=2 l=12.3 $ 2.2 kohm
XRKAN VDD KA_N VSS sky130_fd_pr__res_high_po w=2 l=12.3 $ matches XRKAP

* clock limiter
XMKT CK_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ six units, 0.3 mA
XMKP CK_N KA_P CK_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XMGP
XMKN CK_P KA_N CK_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMKP
XRKS VDD CK_S VSS sky130_fd_pr__res_high_po w=2 l=5 $ 1 kohm, clock sits 0.3 V down for the latch stack
XRKP CK_S CK_P VSS sky130_fd_pr__res_high_po w=2 l=8 $ 1.5 kohm, 0.45 V swing
XRKN CK_S CK_N VSS sky130_fd_pr__res_high_po w=2 l=8 $ matches XRKP

* master-lo preamplifier
XMGAT GA_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XMKAT
XMGAP GA_N LEAD_P GA_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XMKAP
XMGAN GA_P LEAD_N GA_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMGAP
XRGAP VDD GA_P VSS sky130_fd_pr__res_high_po w=2 l=12.3 $ same as XRKAP
XRGAN VDD GA_N VSS sky130_fd_pr__res_high_po w=2 l=12.3 $ matches XRGAP

* master-lo limiter
XMGT LG_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as XMKT
XMGP LG_N GA_P LG_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XMKP
XMGN LG_P GA_N LG_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMGP
XRGS VDD LG_S VSS sky130_fd_pr__res_high_po w=2 l=5 $ same as XRKS
XRGP LG_S LG_P VSS sky130_fd_pr__res_high_po w=2 l=8 $ same as XRKP
XRGN LG_S LG_N VSS sky130_fd_pr__res_high_po w=2 l=8 $ matches XRGP
XCGP LG_P VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ stands for the second latch on the clock
XCGN LG_N VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ matches XCGP

* replica latch
* The data pairs see fixed opposite levels, so the output follows the clock
* through the same devices and loads as a divider latch in track mode.
XRHI VDD REP_LOW VSS sky130_fd_pr__res_high_po w=0.35 l=9 $ low data level a latch swing down
XRLO REP_LOW REP_G VSS sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm, 45 uA for the divider
XMRLO REP_G ENL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the divider when disabled, about 0.3 kohm in series
XCLOW REP_LOW VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF
XMRT REP_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the divider latch tail
XMRCP REP_A LG_P REP_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the divider clock pair
XMRCN REP_B LG_N REP_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMRCP
XMRDP REP_N VDD REP_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the divider data pair
XMRDN REP_P REP_LOW REP_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMRDP
XMRHP REP_N REP_LOW REP_B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the divider hold pair
XMRHN REP_P VDD REP_B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMRHP
XRRP VDD REP_P VSS sky130_fd_pr__res_high_po w=2 l=12 $ 2.25 kohm, 0.45 V swing
XRRN VDD REP_N VSS sky130_fd_pr__res_high_po w=2 l=12 $ matches XRRP
XCRP REP_P VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ stands for the hold and next-latch gates
XCRN REP_N VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ matches XCRP

* master-lo drive chains
* Both converter inputs see 10 kohm to a filtered bias node, so the two coupling
* networks lead alike. A correction resistor on one input alone would lead that
* side's edges by several ps and skew the pair.
XMFV VSSV ENL VSS VSS sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 $ footer of the pair and its keepers, opens in power-down where every off pmos leaks at 125 C; twice a divider pair's, for twice the edges at 1.83 GHz, so the copy keeps step with the divider
XTV VDD VSS VBN ENL REP_P REP_N RT_P RT_N odel_lobuf_trim
XDVP VDD VSS VSSV RT_P ENL ENB VB_LO2 B_P V1_P V8_P V9_P V10_P LO2_P odel_lobuf_drive
XRDVP B_P VC VSS sky130_fd_pr__res_high_po w=0.35 l=72 $ 75 kohm, duty correction at two thirds of the weight of the self bias, so the loop keeps its margin at ss_hot where the last trim stage edges slow down
XDVN VDD VSS VSSV RT_N ENL ENB VB_LO2 B_N V1_N V8_N V9_N V10_N LO2_N odel_lobuf_drive

* edge alignment
* Weak cross-coupled inverters tie each stage's two sides together, so a late
* side is pulled onto the early one and the two gates switch at the same time.
XMX8NP V8_P V8_N VSSV VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper, a third of the stage
XMX8PP V8_P V8_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ keeper, a third of the stage
XMX8NN V8_N V8_P VSSV VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMX8NP
XMX8PN V8_N V8_P VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ matches XMX8PP
XMX9NP V9_P V9_N VSSV VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeper, a third of the stage
XMX9PP V9_P V9_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ keeper, a third of the stage
XMX9NN V9_N V9_P VSSV VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMX9NP
XMX9PN V9_N V9_P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMX9PP

* duty-cycle loop
* Two amplifiers with crossed inputs pull the two converters' bias nodes apart
* until the driver outputs average alike, which holds the master-LO crossings half a
* period apart. The sense filters carry no dc, and both amplifiers sit at the same
* output level when the error is zero, so only their mismatch remains. No loop
* sets the two loop nodes' common mode, so the dominant-pole capacitance sits
* between them: their common mode then settles through the 50 kohm paths in a
* few ns, where 1 pF to VSS on each had it drift for some 50 ns after the hold.
XRSAP V10_P SA_P VSS sky130_fd_pr__res_high_po w=0.7 l=9.2 $ 5 kohm
XCSAP SA_P VSS sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ 160 fF, pole near 200 MHz
XRSBP SA_P S_P VSS sky130_fd_pr__res_high_po w=0.35 l=7.4 $ 8 kohm, second pole near 400 MHz
XCSBP S_P VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, the input pair adds about 40 fF
XRSAN V10_N SA_N VSS sky130_fd_pr__res_high_po w=0.7 l=9.2 $ matches XRSAP
XCSAN SA_N VSS sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ matches XCSAP
XRSBN SA_N S_N VSS sky130_fd_pr__res_high_po w=0.35 l=7.4 $ matches XRSBP
XCSBN S_N VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ matches XCSBP
XMDT D_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixth of a mirror unit, 8.3 uA, so that the two amplifiers together keep the single amplifier's loop gain
XMDP D_A S_P D_T VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, 4 um2 for a small offset
XMDN VC S_N D_T VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMDP
XMDLA D_A D_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, lvt so that its diode sits near the output level and the pair stays in saturation at -40 C
XMDLB VC D_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMDLA
XCDC VC VR sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF between the loop nodes, with XCDR the 1 pF dominant pole of each half, and no capacitance for their common mode
XMET E_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMDT
XMEN E_A S_N E_T VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMDP, inputs crossed
XMEP VR S_P E_T VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMDP
XMELA E_A E_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMDLA
XMELB VR E_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMDLA
XCDR VR VC sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matches XCDC, turned round so that each node sees one top and one bottom plate
XRDVN B_N VR VSS sky130_fd_pr__res_high_po w=0.35 l=72 $ matches XRDVP, on the negative converter's bias node

* loop hold while the chain starts
* Until the timer has counted 3 to 12 ns of master LO, the amplifiers' inputs are
* shorted and the two loop nodes are tied together. The loop then starts from no
* correction once the chain has settled, instead of integrating the chain's
* start-up. The two driver outputs sit at the same level whenever the LO stands
* still, so the timer runs only on a running chain, after power-up, enable or a
* late LO.
XMIVP V11_P V10_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the driver
XMIPP V11_P V10_P VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ minimum, light load on the driver
XMIVN V11_N V10_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMIVP
XMIPN V11_N V10_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ matches XMIPP
XMTAP TIMER_R V10_P TIMER_A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conducts while the positive side is high and the negative low
XMTAN TIMER_A V11_N TIMER_F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
XMTBN TIMER_R V10_N TIMER_B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the other half-period, matches XMTAP
XMTBP TIMER_B V11_P TIMER_F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMTAN
XMTF TIMER_F ENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ no current in power-down, where the two sides differ
XRTD TIMER TIMER_R VSS sky130_fd_pr__res_high_po w=0.35 l=6.7 $ 7 kohm, sets the hold with XCTM and the switches
XRTU VDD TIMER VSS sky130_fd_pr__res_high_po w=0.35 l=385 $ 400 kohm, resets the timer when the LO stops, 4 uA while running
XCTM VDD TIMER sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 0.31 pF, to VDD so that power-up starts held
XMHNE TIMER_X TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XMHPE TIMER_X TIMER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static logic

* hold gate
* The hold is dropped in power-down, where the loop does not run and the chains'
* nodes float up to the supply behind their footer.
XMHNT HOLD TIMER_X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XMHNE2 HOLD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XMHPT HOLD_S TIMER_X VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.42 ps=4.42 $ two in series, twice the width
XMHPE2 HOLD ENB HOLD_S VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.42 ps=4.42 $ two in series, twice the width
XMHNB HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XMHPB HOLD_B HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ static logic
XMHTN VC HOLD VR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few kohm against the 1 pF, about 1 mV of injected charge
XMHTP VC HOLD_B VR VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, carries the hold near mid-supply at 1.62 V and -40 C
XMHSN S_P HOLD S_N VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds both amplifiers balanced, so their saturated currents cannot split the tied nodes
XMHSP S_P HOLD_B S_N VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, same

* route to the drawn core
CW_LO2_P LO2_P VSS 20f $ wire load, about 100 um to the core edge
CW_LO2_N LO2_N VSS 20f $ wire load, about 100 um to the core edge

.ends odel_lobuf
