* odel bias: mirrors from IBIAS, gate-bias levels, power-down on EN

.subckt odel_bias VDD VSS IBIAS EN VBN VB_LO2 VB_TOP ENB

* enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum useful size
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* nmos master
XMD IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, 50 uA at 0.3 V overdrive, L 1 um for mirror accuracy
XRVBN IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ carries no dc, filters LO kickback with the line capacitor
XMOFF IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the pin current and holds every nmos mirror off when disabled
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps LO kickback off the mirror line

* master-LO gate bias, a ratio of VDD plus a replica switch's gate-source voltage
XRLA VDD VB_LO2 VSS sky130_fd_pr__res_high_po w=1 l=3.5 $ with XRLB sets 0.8 of VDD, so the master-LO source moves less than the supply
XMLR VB_LO2 VB_LO2 LO2_R VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica master switch at its peak current density
XRLB LO2_R LO2_E VSS sky130_fd_pr__res_high_po w=1 l=18 $ same width as XRLA for the ratio
XMLE LO2_E EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cuts the chain when disabled, under 5 mV drop
XCLO2 VB_LO2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against LO kickback, 2 ns with the chain

* top-pair gate bias
XRTOP VDD VB_TOP VSS sky130_fd_pr__res_high_po w=2 l=1 $ about 200 ohm, carries only the coupled gates' kickback
XCTOP VB_TOP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against LO kickback

.ends odel_bias
