* odel div2: cml divide-by-two, delay trim, top-gate drivers

* one current-steering trim stage
* The output crosses at its common mode, so a step is the load resistor times
* the switched capacitance and no inverter threshold enters it. The loads are n
* diffusion, which falls 8 % at -40 C where the MIM capacitance of the slow
* corner rises 17 %, so the step moves under 10 % from tt to ss_cold.
.subckt odel_div2_stage VDD VSS VBN IN_P IN_N OUT_P OUT_N
XMT T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 94 uA, as much as the 7 mA of the LO buffer and divider leave
XMP OUT_N IN_P T VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ steers the whole tail on 0.23 V
XMN OUT_P IN_N T VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMP
XRP VDD OUT_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=10.8 $ 2.5 kohm, 0.23 V swing
XRN VDD OUT_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=10.8 $ matches XRP
.ends odel_div2_stage

* untrimmed last stage
.subckt odel_div2_last VDD VSS VBN IN_P IN_N OUT_P OUT_N
XMT T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four mirror units, 200 uA, fast edges into the converters
XMP OUT_N IN_P T VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.2 V from the trim stages steers the whole tail
XMN OUT_P IN_N T VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMP
XRP VDD OUT_P VSS sky130_fd_pr__res_generic_nd w=0.5 l=12.9 $ 3 kohm, 0.45 V into the converters, as a latch gave them
XRN VDD OUT_N VSS sky130_fd_pr__res_generic_nd w=0.5 l=12.9 $ matches XRP
.ends odel_div2_last

* trim chain after one latch
* A stage carries at most two units, so it settles within a half period of the
* output LO at every code and the bits add. The last stage carries no trim, so
* the converters see the same edge at every code. The lobuf master-lo copy
* repeats these stages at the frozen code.
.subckt odel_div2_trim VDD VSS VBN IN_P IN_N OUT_P OUT_N TRIM0 TRIM1 TRIM2
XSA VDD VSS VBN IN_P IN_N A_P A_N odel_div2_stage
XSB VDD VSS VBN A_P A_N B_P B_N odel_div2_stage
XSC VDD VSS VBN B_P B_N C_P C_N odel_div2_stage
XSD VDD VSS VBN C_P C_N D_P D_N odel_div2_stage
XSE VDD VSS VBN D_P D_N OUT_P OUT_N odel_div2_last
XCAP A_P UA_P sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ one trim unit
XWAP UA_P TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trim switch, a few ps with its units
XCAN A_N UA_N sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ one trim unit
XWAN UA_N TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trim switch
XCBP B_P UB_P sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 $ two trim units
XWBP UB_P TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ trim switch
XCBN B_N UB_N sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 $ two trim units
XWBN UB_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ trim switch
XCCP C_P UC_P sky130_fd_pr__cap_mim_m3_1 w=4.83 l=4.83 $ two trim units
XWCP UC_P TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ trim switch, two units
XCCN C_N UC_N sky130_fd_pr__cap_mim_m3_1 w=4.83 l=4.83 $ two trim units
XWCN UC_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ trim switch, two units
XCDP D_P UD_P sky130_fd_pr__cap_mim_m3_1 w=4.83 l=4.83 $ two trim units
XWDP UD_P TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ trim switch, two units
XCDN D_N UD_N sky130_fd_pr__cap_mim_m3_1 w=4.83 l=4.83 $ two trim units
XWDN UD_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ trim switch, two units
.ends odel_div2_trim

* one top-gate drive chain: trimmed cml to cmos, driver, coupling
* The converter is followed by one inverter, the taper, the predriver and the
* driver, an even count, as in the lobuf copy whose duty loop relies on it. A
* dummy stage on the inverter output stands for the reset tap that the lobuf
* copy carries there. The divider has four of these chains.
.subckt odel_div2_drive VDD VSS VSSG IN ENL ENB VB_TOP N8 N9 OUT
XCC IN C sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF
XRC C B VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm to a quiet node, as in the master-lo drive
XRB N0 B VSS sky130_fd_pr__res_high_po w=0.35 l=48.1 $ 50 kohm, self bias at the trip point
XCB B VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, keeps the inverted output off the input
XM0N N0 C N0F VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ converter, lvt keeps gain at 1.62 V and -40 C
XM0F N0F ENL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ power-down footer, three times the converter
XM0P N0 C N0H VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ converter, lvt pmos needs l 0.35
XM0H N0H ENB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ power-down header, three times the converter
XM0U N0 ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the converter output high when disabled, minimum load
XM1N N1 N0 VSSG VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ untrimmed inverter, keeps the count even, taper size for the reset tap beside the taper
XM1P N1 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal rise and fall at -40 C
XMTN NT N1 VSSG VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy of the reset tap
XMTP NT N1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dummy of the reset tap
XM8N N8 N1 VSSG VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper, keeps the predriver off the inverter
XM8P N8 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XM9N N9 N8 VSSG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver
XM9P N9 N8 VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ predriver, wide pmos for the slow corner
XM10N N10 N9 VSSG VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driver, 50 ps edges at 1.62 V and -40 C
XM10P N10 N9 VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ driver
XCO N10 OUT sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 99 fF, the top-gate high level lifts the master-LO drains
XRO OUT VB_TOP VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ 10 kohm, 3.5 ns with the gate load
.ends odel_div2_drive

.subckt odel_div2 VDD VSS CK_P CK_N VBN VB_TOP ENB TRIM0 TRIM1 TRIM2 LOI_P LOI_N LOQ_P LOQ_N

* local enable
XMENLP ENL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMENLN ENL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* master latch, tracks while CK_P is high
XMMT M_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, 0.2 mA, the latch drives only gates
XMMCP M_A CK_P M_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock pair
XMMCN M_B CK_N M_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMMCP
XMMDP M_N S_N M_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data pair, inverted slave state
XMMDN M_P S_P M_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMMDP
XMMHP M_N M_P M_B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hold pair
XMMHN M_P M_N M_B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMMHP
XRMP VDD M_P VSS sky130_fd_pr__res_high_po w=2 l=12 $ 2.25 kohm, 0.45 V swing
XRMN VDD M_N VSS sky130_fd_pr__res_high_po w=2 l=12 $ matches XRMP

* slave latch, tracks while CK_N is high
XMST S_T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, 0.2 mA, the latch drives only gates
XMSCP S_A CK_N S_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock pair
XMSCN S_B CK_P S_T VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMSCP
XMSDP S_N M_P S_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data pair
XMSDN S_P M_N S_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMSDP
XMSHP S_N S_P S_B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hold pair
XMSHN S_P S_N S_B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMSHP
XRSP VDD S_P VSS sky130_fd_pr__res_high_po w=2 l=12 $ 2.25 kohm, 0.45 V swing
XRSN VDD S_N VSS sky130_fd_pr__res_high_po w=2 l=12 $ matches XRSP

* delay trim
XTI VDD VSS VBN M_P M_N IT_P IT_N TRIM0 TRIM1 TRIM2 odel_div2_trim
XTQ VDD VSS VBN S_P S_N QT_P QT_N TRIM0 TRIM1 TRIM2 odel_div2_trim

* top-gate drive chains
* Each pair of chains and its keepers pull down through a footer that opens in
* power-down, because at 125 C every minimum-length pmos that is off leaks about
* 0.2 uA per um and the chains would draw some 30 uA; with the footers open no
* stage has a path to VSS, the pair's nodes float up to the supply and both
* sides rest in the same state without the keepers fighting.
XMFI VSSI ENL VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ footer of the in-phase pair, 50 times a driver's nmos, which keeps the pair's edges within about 1 ps of a chain on VSS
XMFQ VSSQ ENL VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ matches XMFI, a ground of its own so that the two pairs' edges do not move each other
XDIP VDD VSS VSSI IT_P ENL ENB VB_TOP I8_P I9_P LOI_P odel_div2_drive
XDIN VDD VSS VSSI IT_N ENL ENB VB_TOP I8_N I9_N LOI_N odel_div2_drive
XDQP VDD VSS VSSQ QT_P ENL ENB VB_TOP Q8_P Q9_P LOQ_P odel_div2_drive
XDQN VDD VSS VSSQ QT_N ENL ENB VB_TOP Q8_N Q9_N LOQ_N odel_div2_drive

* edge alignment
* The same keepers as in the master-lo drive, so the two chains stay copies.
XMXI8NP I8_P I8_N VSSI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper, a third of the stage
XMXI8PP I8_P I8_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ keeper, a third of the stage
XMXI8NN I8_N I8_P VSSI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMXI8NP
XMXI8PN I8_N I8_P VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ matches XMXI8PP
XMXI9NP I9_P I9_N VSSI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeper, a third of the stage
XMXI9PP I9_P I9_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ keeper, a third of the stage
XMXI9NN I9_N I9_P VSSI VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMXI9NP
XMXI9PN I9_N I9_P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMXI9PP
XMXQ8NP Q8_P Q8_N VSSQ VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper, a third of the stage
XMXQ8PP Q8_P Q8_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ keeper, a third of the stage
XMXQ8NN Q8_N Q8_P VSSQ VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMXQ8NP
XMXQ8PN Q8_N Q8_P VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ matches XMXQ8PP
XMXQ9NP Q9_P Q9_N VSSQ VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeper, a third of the stage
XMXQ9PP Q9_P Q9_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ keeper, a third of the stage
XMXQ9NN Q9_N Q9_P VSSQ VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMXQ9NP
XMXQ9PN Q9_N Q9_P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMXQ9PP

* routes to the drawn core
CW_LOI_P LOI_P VSS 20f $ wire load, about 100 um to the core edge
CW_LOI_N LOI_N VSS 20f $ wire load, about 100 um to the core edge
CW_LOQ_P LOQ_P VSS 20f $ wire load, about 100 um to the core edge
CW_LOQ_N LOQ_N VSS 20f $ wire load, about 100 um to the core edge

.ends odel_div2
