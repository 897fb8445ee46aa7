* odel bias: mirrors from IBIAS, gate-bias levels, power-down on EN

.subckt odel_bias VDD VSS IBIAS EN VBN VBP VB_LO2

* enable inverter
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum useful size
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* nmos master
XMD IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, 50 uA at 0.3 V overdrive, L 1 um for mirror accuracy
XRVBN IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ carries no dc, filters LO kickback with the line capacitor
XMOFF IBIAS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the pin current and holds every nmos mirror off when disabled
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps LO kickback off the mirror line

* pmos master
XMPN VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 50 uA
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos unit, 50 uA at about 0.3 V overdrive
XMPOFF VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every pmos mirror off when disabled

* master-LO gate bias, VDD less 0.2 V
XMLN VB_LO2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 50 uA
XRLO2 VDD VB_LO2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2 $ about 4 kohm, 0.2 V at 50 uA
XCLO2 VB_LO2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF decoupling, 3 ns with the resistor

.ends odel_bias
