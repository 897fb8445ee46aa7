Design notes
============

Each entry is a design failure met while building Odel, with its cause and the fix
that went into the circuit. Figures name the run that showed them.

Top switches in triode at the output trough
-------------------------------------------

With the top-pair gates biased at VDD and 0.35 V of swing, the top-pair source sat
about 0.7 V below the gate high, within 20 mV of the output trough. The
counter-IM3 read -32 dBc at tt with ideal op-amps and ideal LO sources in a scratch
run of the core and tank (schematic). The top-gate bias was moved to about 0.25 V
under VDD and the master-LO bias to about 0.55 V under VDD, which gave -54 dBc in the
same run.

Resistor-drop gate biases collapse the stack at the slow corners
----------------------------------------------------------------

Gate biases made as a fixed drop under VDD (mirrored IBIAS through a res_high_po)
grow with the high-resistance corner while the supply falls to 1.62 V. In the same
scratch run at ss, 1.62 V, the master-LO source fell below the baseband peak plus
the gm device's saturation voltage, and the counter-IM3 read -7.5 dBc at -40 C and
-5.7 dBc at 125 C. The biases now come from resistor chains across the supply with
a replica switch in each, so that they follow VDD by ratio and the switch's own
gate-source voltage, and the tank presents less swing (see below).

Tank mutual inductance subtracted in the differential mode
----------------------------------------------------------

Both inductor halves were written from VDD to the drain with a positive coupling,
which subtracts the mutual inductance for a differential current. The tank-only AC
run peaked above 1.03 GHz and gave -28 dBm. The second half is now written from
the drain to VDD, so the coupling adds as in a centre-tapped spiral.

Full load match leaves no headroom at 1.62 V
--------------------------------------------

Matching the 100 ohm load to the tank loss (1.6 kohm seen by the core) swings each
drain by 0.33 V at tt, which leaves under 0.85 V at 1.62 V for three stacked
devices above the 0.45 V baseband peak. The tap now over-couples the load to
1.2 kohm differential against 2.3 kohm of tank loss (50 nH at Q 8). The tank-only
AC run (tank bench, schematic, tt) gives -14.3 dBm for 0.76 mA of current
difference, about 1 dB under the matched tank, with 3 dB less swing.
