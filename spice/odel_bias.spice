* odel bias: mirrors from IBIAS, gate-bias levels, power-down on EN

.subckt odel_bias VDD VSS IBIAS EN VBN VB_LO2 VB_TOP VB_RST ENB

* enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum useful size
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* nmos master
XMD IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, 50 uA at 0.3 V overdrive, L 1 um for mirror accuracy
XRVBN IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ carries no dc, filters LO kickback with the line capacitor
XMOFF IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the pin current and holds every nmos mirror off when disabled
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps LO kickback off the mirror line

* master-LO gate bias, a ratio of VDD plus a replica switch's gate-source voltage
XRLA VDD VB_LO2 VSS sky130_fd_pr__res_high_po w=1 l=4.4 $ with XRLB sets 0.8 of VDD, so the master-LO source moves less than the supply
XMLR VB_LO2 VB_LO2 LO2_R VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica master switch at its peak current density
XRLB LO2_R LO2_E VSS sky130_fd_pr__res_high_po w=1 l=18 $ same width as XRLA for the ratio
XMLE LO2_E EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cuts the chain when disabled, under 5 mV drop
XCLO2 VB_LO2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against LO kickback, 2 ns with the chain

* top-pair gate bias
* The stack of four low-Vt diodes conducts only where the supply is high and the
* threshold low, so the top gates come down from VDD at the fast hot corners,
* where the top gate swing and the output swing are largest, and sit at VDD at 1.62 V.
XRTOP VDD VB_TOP VSS sky130_fd_pr__res_high_po w=4 l=12 $ about 1 kohm, low enough for the common mode of the coupled gates to settle
XMTS1 VB_TOP VB_TOP TS1 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ minimum L for a sharp knee and a fast stack
XMTS2 TS1 TS1 TS2 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ same as XMTS1
XMTS3 TS2 TS2 TS3 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ same as XMTS1
XMTS4 TS3 TS3 TS4 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ same as XMTS1
XMTE TS4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cuts the stack when disabled, under 5 mV drop at its largest current
XCTOP VB_TOP VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, the coupled gates come in opposite pairs, under 1 ns with XRTOP

* reset-line bias
* A copy of the top-gate bias, so the reset lines sit at the top gates' level
* at every corner, while the step that the duty loop's start puts on the reset
* lines lands here and not on the top gates.
XRRST VDD VB_RST VSS sky130_fd_pr__res_high_po w=4 l=12 $ same as XRTOP
XMRS1 VB_RST VB_RST RS1 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ same as XMTS1
XMRS2 RS1 RS1 RS2 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ same as XMTS1
XMRS3 RS2 RS2 RS3 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ same as XMTS1
XMRS4 RS3 RS3 RS4 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ same as XMTS1
XMRE RS4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as XMTE
XCRST VB_RST VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ same as XCTOP

.ends odel_bias
