* odel tank: centre-tapped inductor, tuning and capacitive tap to the load

.subckt odel_tank VDD OUT_P OUT_N RF_P RF_N VSS

* lumped inductor, outside the drawn core
LHP VDD LP 23.3n $ each half 23.3 nH, 35 nH a side with the coupling, 70 nH differential
LHN LN VDD 23.3n $ wound on, so the differential mode sees the mutual inductance added
KH LHP LHN 0.5 $ centre-tapped spiral, typical coupling of the two halves
RLP LP OUT_P 25.2 $ Q of 8 at 915 MHz in the differential mode
RLN LN OUT_N 25.2

* tuning
XCTP OUT_P VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ trims the resonance to 915 MHz with the core drains
XCTN OUT_N VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2

* capacitive tap, 50 ohm a side up to 1.6 kohm
XCSP OUT_P RF_P sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ series arm of the match
XCSN OUT_N RF_N sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XRBP RF_P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm holds the pins at ground, 400 times the load
XRBN RF_N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
CW_OUT_P OUT_P VSS 30f $ wire load to the off-core inductor
CW_OUT_N OUT_N VSS 30f $ wire load

.ends odel_tank
