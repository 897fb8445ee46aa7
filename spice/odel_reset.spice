* odel reset: drive of the core's reset devices on the released master-lo drains

.subckt odel_reset VDD VSS TAP_P TAP_N VB_RST RST_A RST_B ENB

* local enable and footer
* The stages pull down through a footer that opens in power-down, as the drive
* chains do, because the off pmos of a 26 um driver leaks about 5 uA at 125 C.
XMENLP ENL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMENLN ENL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMFR VSSR ENL VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 $ footer of both reset chains, wide because the drivers charge 250 fF at 1.83 GHz and the reset edge must not slip behind the master LO

* Each reset line follows the master-LO gate of the opposite side and is coupled
* onto a copy of the top-gate bias with more swing than the top gates, so its
* high level stays above theirs at every corner and the reset devices, not the
* top pairs, charge a released master-LO drain. The chain taps the inverter
* after the converter of the master-LO copy, two stages to the reset line
* against three to the master-LO gates, so a reset line is high before its
* drain is released. The converter output itself does not reach the rails at
* ss_cold and would not drive the chain at 1.83 GHz. Each divider inverter
* carries the same stage as a dummy, so the tap's load does not move the master
* LO against the divider.
XMSNA RS_A TAP_P VSSR VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the taper, matched by a dummy on each divider inverter
XMSPA RS_A TAP_P VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as the taper
XMRNA RD_A RS_A VSSR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the master-LO driver
XMRPA RD_A RS_A VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ same as the master-LO driver
XCRA RD_A RST_A sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF, about 1.1 V of swing on the reset gates, 0.12 V above the top-gate high at tt
XRRA RST_A VB_RST VSS sky130_fd_pr__res_high_po w=0.35 l=2.9 $ 3.3 kohm to the reset-line bias, 1.6 ns with the reset gates, so the line settles the duty loop's start-up step before the window
XMSNB RS_B TAP_N VSSR VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMSNA
XMSPB RS_B TAP_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMSPA
XMRNB RD_B RS_B VSSR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMRNA
XMRPB RD_B RS_B VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ matches XMRPA
XCRB RD_B RST_B sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matches XCRA
XRRB RST_B VB_RST VSS sky130_fd_pr__res_high_po w=0.35 l=2.9 $ matches XRRA
CW_TAP_P TAP_P VSS 2f $ wire load, about 10 um from the buffer
CW_TAP_N TAP_N VSS 2f $ wire load, about 10 um from the buffer
CW_RST_A RST_A VSS 20f $ wire load, about 100 um to the core edge
CW_RST_B RST_B VSS 20f $ wire load, about 100 um to the core edge

.ends odel_reset
