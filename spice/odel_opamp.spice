* odel opamp: two-stage miller amplifier with a pmos input pair, drives one gm gate

.subckt odel_opamp VDD VSS INP INN OUT VBN ENB

* pmos bias line
XMREFN PBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit at twice L, 28 uA, ratio holds within 2 % over corners
XMREFP PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own diode at low overdrive, for output swing at 1.62 V

* input stage
* The bleeds take 3.5 of the 5 bias units on each side, so the mirror carries 1.5
* and its mismatch is divided by the pair's gm at ten units.
XMTAIL TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ ten units, 280 uA, pair gm up against the mirror and bleeds
XMINN MIRROR INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.8 nf=12 ad=43.5 as=50.75 pd=303.48 ps=354.06 $ lvt for the 0.15 V input, 240 um2 is the most area the phase margin allows
XMINP OUT1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.8 nf=12 ad=43.5 as=50.75 pd=303.48 ps=354.06 $ well at VDD and L 0.8 lift the tail for drain headroom
XMMD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.75 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ lvt, wide and at low overdrive, so the pair stays saturated at ff hot and 1.62 V
XMMO OUT1 MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.75 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ short, so the mirror pole stays above the loop crossover
XMBLD MIRROR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 3.5 bias units at the L of XMREFN, so the mirror current tracks the tail
XMBLO OUT1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ regular vt and long L keep the bleeds' share of the offset small

* output stage
XMCS OUT OUT1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ wide and short, so its gate sits low enough for the pair at ff hot and 0.15 V in
XMLOAD OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ eleven units, 300 uA, saturated up to 1.35 V at ss cold

* compensation
XRZ OUT1 MILLER VSS sky130_fd_pr__res_high_po w=1 l=2 $ about 0.8 kohm, zero above the crossover, a larger one flattens the gain there
XCC MILLER OUT sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ about 0.31 pF for the larger pair gm, 19 dB of loop gain at 43 MHz at ss hot

* routes to the drawn core
CW_OUT OUT VSS 10f $ wire load, gate route to the core edge
CW_INN INN VSS 10f $ wire load, source sense route from the core edge

* power-down
XMENP EN_LOCAL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMENN EN_LOCAL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMPU PBIAS EN_LOCAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pmos bias line at VDD, so tail and load are off rather than leaking
XMPD OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gm gate low while the amplifier is off

.ends odel_opamp
