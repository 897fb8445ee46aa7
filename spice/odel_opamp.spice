* odel opamp: two-stage miller amplifier with a pmos input pair, drives one gm gate

.subckt odel_opamp VDD VSS INP INN OUT VBN ENB

* pmos bias line
XMREFN PBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit at twice L, 28 uA, ratio holds within 2 % over corners
XMREFP PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own diode at low overdrive, for output swing at 1.62 V

* input stage
XMTAIL TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five units, 140 uA
XMINN MIRROR INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.6 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 $ lvt for the 0.15 V input, well at VDD and L 0.6 lift the tail for drain headroom
XMINP OUT1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.6 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 $ 1.4 mV of the offset sigma, more area loads the tail and costs phase
XMMD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt and low overdrive keep the pair saturated at ff hot
XMMO OUT1 MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 0.8 mV of the offset sigma at 26 uA
XMBLD MIRROR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ takes 44 uA, so the mirror gm is a third of the pair gm
XMBLO OUT1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long L keeps the pair of bleeds at 0.3 mV of offset

* output stage
XMCS OUT OUT1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ minimum L for a light first-stage node, gate low enough for the pair at ff hot
XMLOAD OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ eleven units, 300 uA, saturated up to 1.35 V at ss cold

* compensation
XRZ OUT1 MILLER VSS sky130_fd_pr__res_high_po w=1 l=6 $ about 2.3 kohm, zero near the output pole
XCC MILLER OUT sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ about 85 fF, 20 dB of loop gain at 43 MHz at every corner and baseband level

* power-down
XMPD OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gm gate low while the amplifier is off

.ends odel_opamp
