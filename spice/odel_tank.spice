* odel tank: centre-tapped inductor, tuning and capacitive tap to the load

.subckt odel_tank VDD OUT_P OUT_N RF_P RF_N VSS

* lumped inductor, outside the drawn core
LHP VDD LP 14.4n $ each half 14.4 nH, 21.6 nH a side with the coupling, 43.2 nH differential against the drawn core's drains
LHN LN VDD 14.4n $ wound on, so the differential mode sees the mutual inductance added
KH LHP LHN 0.5 $ centre-tapped spiral, typical coupling of the two halves
RLP LP OUT_P 15.5 $ Q of 8 at 915 MHz in the differential mode
RLN LN OUT_N 15.5

* tuning
XCTP OUT_P VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ fine tuning, the drawn core's output wiring carries most of the capacitance
XCTN OUT_N VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* capacitive tap, 50 ohm a side up to 600 ohm, which trades 1 dB of power for 3 dB less swing
XCSP OUT_P RF_P sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ series arm of the match
XCSN OUT_N RF_N sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XRBP RF_P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm holds the pins at ground, 400 times the load
XRBN RF_N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CW_OUT_P OUT_P VSS 30f $ wire load to the off-core inductor
CW_OUT_N OUT_N VSS 30f $ wire load

.ends odel_tank
