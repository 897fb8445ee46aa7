Design notes
============

Each entry is a design failure met while building Odel, with its cause and the fix
that went into the circuit. Figures name the run that showed them. Up to the
drawn core they are from schematic runs: a sign-off bench, the development deck
benches/lochain.sp, or a scratch run of the core and tank with ideal op-amps and
ideal LO sources where that is said. Runs of the model bench, the LO start
record and the LO-chain copies under build/duty use the extracted core, with the
other blocks as schematics.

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

Bias switch starved the mirror line at 1.62 V
---------------------------------------------

An NMOS series switch between the IBIAS pin and the mirror line had its gate at VDD
and its source at the line (0.83 to 0.92 V), so at ss it could not pass 50 uA. The
pin rose to 6.2 V at ss_cold and the mirrors delivered 44 % of their current
(stability bench and LO chain bench, ss_cold). The switch was removed: the pin is
the diode's drain, the line reaches the gates through a resistor that carries no
DC, and power-down pulls the pin to ground.

Quadrature split behind a limiter
---------------------------------

An RC-CR pair gives 90 degrees only for a sine. Behind a limiting buffer the lag
read 98 ps instead of 137 ps and moved with R, C and edge rate (LO chain bench, tt).
A two-pole RC filter now precedes the split, and limiting happens after it in two
identical paths.

Converters stalled at slow-cold
-------------------------------

CML-to-CMOS converters of regular devices sat in subthreshold at ss, 1.62 V,
-40 C (a 1 um pfet_01v8 carries 0.2 uA at 0.81 V), and LO2 stopped toggling (LO
chain bench, ss_cold). The converters use nfet_01v8_lvt and pfet_01v8_lvt.

Replica path did not settle at 1.83 GHz
---------------------------------------

With whole trim units on single nodes, the master-LO replica of the trim chain
failed at ss_cold (LO2 period read 529 ps, 132 ps edges). The mid-code load is now
spread thinly over all seven trim stages.

Uneven trim steps
-----------------

Bits loading neighbouring stages interacted and gave steps of 39 to 62 ps (LO
chain bench, tt). Each bit now loads its own stages behind an unloaded buffer, and
the capacitors of each bit were set apart. The trim bench at tt gives steps of
41.8 to 45.3 ps.

Slow edges at the hot corners
-----------------------------

The last trim node drove the predriver directly and the top-gate edges reached 59
to 71 ps at ss_hot (LO chain bench). A taper stage now precedes the predriver.

Op-amp input pair in triode at ff_hot
-------------------------------------

At ff_hot with the baseband at 0.15 V, the lvt PMOS threshold falls to about 0.4 V
while the NMOS mirror stays near 0.5 V, and the input pair left saturation
(stability bench, ff_hot). The pair's well is tied to VDD, its length is 0.6 um,
the mirror runs at low overdrive and the output device has minimum length.

Op-amp offset over its share of the carrier budget
--------------------------------------------------

The carrier budget gives each quarter 1.2 mV sigma for its op-amp and degeneration
together. The op-amp alone reads 1.61 mV sigma over 100 instances (tt_mm, fixed
seeds), because pfet_01v8_lvt matching is 10.9 mV um, and a larger pair adds
capacitance on the tail node that costs 10 to 13 degrees of phase margin. This is
not fixed. The carrier_mismatch row is the judge; a trim, more op-amp current or a
different split of the budget are the remaining options.

Coupled gates still moving in the window
----------------------------------------

With 25 to 30 kohm gate-bias resistors, the coupled LO gates relaxed with 8 to 9 ns
time constants, and the modulator post failed its settling check (the master-LO
gates moved 11.7 mV across the window at tt). The bias resistors are now 10 kohm,
3.5 to 4 ns with the gate load, and the master-LO bias has 1 pF of decoupling on a
low-impedance chain.

Whole-modulator run too slow
----------------------------

With reltol 1e-4 and a 4 ps maximum step, one modulator run took 4.6 CPU minutes
at tt against the 2 minute budget. With the default reltol and a 10 ps maximum
step it takes about 2 minutes, and pout, counter-IM3, carrier and power moved by
under 0.1 dB or 0.1 % (image rejection sits at the numerical floor above 75 dBc in
both).

Master-LO source too low at slow-cold
-------------------------------------

With the master-LO bias a fixed drop under VDD and 0.32 V of gate swing, the
master-LO source dipped to 0.51 V at the LO crossing at ss_cold and put the gm
device 57 mV into triode (modulator bench, ss_cold). The bias now follows 0.8 of VDD
plus a replica switch's gate-source voltage, and the gate swing is 0.21 to 0.24 V a
side, which gives the gm device 17.8 mV of margin there and 135 mV at tt.

Start-up post read LO ripple as motion
--------------------------------------

The sources of the gm devices carry about 5 mV of LO ripple, more than the 1 %
settling band, so the start-up post reported that they never settled (startup
bench, tt). The post now averages each source over one output-LO period.

Skew capacitors on the gate nets also cut the swing
---------------------------------------------------

The trim bench emulates divider skew with kit capacitors on the LOI gate nets.
They add about 4 ps of delay but also divide down the LOI swing, so the I and Q
pairs steer unequally and the in-window image rejection of the skewed die reads
about 42 dBc against 67 dBc on the clean die (trim bench, tt). The window edges
are still clear (33 and 23 dBc at codes 0 and 7). A skew placed ahead of the
coupling capacitor would need a node inside odel_div2, which the bench does not
reach.

Unused PMOS bias line
---------------------

The bias block made a PMOS mirror line for the op-amps, but the op-amp makes its
own PMOS bias from the NMOS line, because a device on the shared line needed 0.36 to
0.4 V to stay saturated and the gm gate could not reach 1.3 V at 1.62 V (stability
bench, ss_cold). The shared line drew 50 uA for nothing and was removed, with its
port (currents bench, tt: the bias block falls from 0.17 to 0.13 mA).

Trim sweep could not start its runs
-----------------------------------

Tcl refuses to open a pipe for reading when the command's output is redirected, so
the trim command failed before any simulation (trim bench, tt). Each run is now
started through a shell that writes ngspice's output to the run's log and returns
only the exit status.

Edge time of an edge cut by the window
--------------------------------------

The 20-80 % edge time paired crossings by plain distance, so an edge that the
window's start cut in two was paired across the whole window and raised the mean
by about 2 ps (caught by the post's known-answer test with 50 ps ramps). The
distance is now counted around the window, which is one period.

Skew capacitors inside the divider set too much skew
----------------------------------------------------

Moved ahead of the coupling capacitors, onto the predriver outputs of the
divider's I drive, the trim bench's 4.2 um square MIM capacitors delayed the I
phase by 24 ps instead of about 10 ps (trim bench, tt, schematic), because the
predriver drives only the driver's gates there. They are now 2.7 um square, which
gives about 11 ps.

Device probes in the modulator deck
-----------------------------------

The headroom figure read seven core devices through @m probes, which fail once
the core is extracted and renumbered. The modulator deck now carries 28 shadow
devices of the bench's own, each fed its core device's terminal voltages by
unity-gain sources, so the saturation voltages come from the same BSIM model on
the labelled nets of the schematic or the extracted core (modulator bench, tt:
the same 135, 99 and 114 mV as the device probes gave). A command bench that
simulated the schematic core in place of the netlist that signoff hands it was
refused by signoff, which is right, because its figures would not be those of
the circuit under test.

Vias on the drawn devices
-------------------------

The device generator's contact strips are 0.23 um wide, narrower than a via1,
and Magic reported 2,960 metal1 overlap errors. Metal1 is widened to
0.26 by 0.5 um around each via. Magic's cell box is also 0.11 um wider than the
GDS box, so a finger pitch taken from it put vias beside the strips; the pitch
is now the box width less 1.67 um over the finger count.

Unequal coupling in the drawn core
----------------------------------

With full-height LO lines side by side, LOQ_N coupled 70 fF into LO2_P, and OUT_P
sat two tracks from LOQ_N where OUT_N sat three. The extracted core read -42 dBc
of carrier in the core bench against -84 dBc on the schematic. A VSS shield now
stands beside every LO pair and on both sides of each output, which gave
-59.6 dBc. The TB track then sat beside CS while TA sat beside a shield (22.5
against 6.1 fF to CS), so the I and Q quarters, which commutate on opposite
master-LO edges, saw different delays; CS now lies between TA and TB, and the
modulator on the extracted core went from 49.1 to 61.4 dBc of image rejection
(modulator bench, tt).

LO wiring divided down the gate swings
--------------------------------------

Each LO net ran a full-height metal3 track in all ten columns and a full-width
metal4 bus, about 262 fF, against 30 fF in the estimate. The MIM dividers then
left the master-LO gates 0.165 V peak to peak instead of 0.41 V and the top gates
0.29 V instead of 0.81 V (modulator bench on the extracted core, tt). Each LO net
now drives its single row of gates through the gate bars, joined across the
quarters' columns on metal2 and strapped in every column, which is about 51 fF.
The metal4 buses moved below the LO rows, because a bus parallel to an LO line
coupled into it unequally from one quarter to the next (1.3 fF between LOI_P and
LOI_N at one TA node, image rejection 51.5 dBc). With both, the extracted
modulator reads 58 dBc at tt.

Tank detuned by the drawn outputs
---------------------------------

The drawn core carries about 290 fF on each output against the estimate of
40 fF, and the tank peaked near 830 MHz (tank bench on the extracted core, tt,
-15.8 dBm at 915.2 MHz). The inductor halves are now 14.4 nH with the series
loss scaled for Q 8, and the tuning capacitors 2 um square. The tank bench reads
-14.78 dBm at 915.2 MHz against the new hand value of -14.7 dBm.

Master-LO duty error from the amplifier stages
----------------------------------------------

In the 16-sample mismatch run of the LO-chain bench (schematic, tt) the master-LO
high time spread from -7.9 to +7.1 ps. Most of it came from the preamplifier,
limiter and replica latch, up to 24 ps at the replica before the self-biased
converter cut it about three times; the CMOS chain after it added up to 8 ps and
the core's master-LO pair under 1 ps. A duty-cycle loop now senses both driver
outputs through two-pole RC filters and trims the positive converter's bias, so
only the loop amplifier's own offset remains (0.01 to 2.9 ps over the same
samples, LO-chain bench on the extracted core).

Duty loop oscillated and rectified its ripple
---------------------------------------------

Driving the converter input through 100 kohm and 0.1 pF put a pole near 20 MHz
inside the loop, and the duty read 13.5 ps while the loop rang (LO-chain bench,
tt). A first 5 kohm and 40 fF sense filter left 295 mV of ripple at the amplifier,
which it rectified into an offset. The correction now enters through 10 kohm, the
first filter section has 160 fF (about 20 mV of ripple), and the loop capacitor
is 1 pF, because 0.5 pF left 15.8 degrees of phase margin at ss_cold (duty-loop
bench).

One-sided correction network added image
----------------------------------------

A 10 kohm correction resistor on the positive converter input alone made that
side lead by about 8 ps, and image rejection at tt fell to 48.5 dBc with the gate
duty at 0.28 ps (modulator bench, schematic). Both converters, and those of the
divider drives, now have the same input network (58.4 dBc in the same run).

Skew of the two master-LO gates
-------------------------------

With the duty loop closed, the remaining image in mismatch followed the skew
between LO2_P and LO2_N, which moves the rising and falling commutations apart
(one sample at -11.5 ps of skew and 38.1 dBc, modulator bench, schematic).
Weak cross-coupled inverters on the last two stages of every drive chain hold the
two sides together, which cut the skew sigma from 6 to 1.5 ps. With both sides
held at the same rail in power-down the keepers fought and drew 5.5 mA; the
negative sides are now held low and the positive sides high.

Power-down drew 0.78 mA
-----------------------

With EN low the self-biased converters sat at their trip points, each 100 kohm
self-bias resistor carried VDD/100 kohm once one end was held, and the replica
latch stayed on (power-down bench, tt, 778 uA). Every converter now has a header
and a footer, the replica is cut, the op-amps hold their PMOS bias line at VDD
and their outputs low. The power-down bench reads 0.07 uA at tt and 42 uA of
leakage at ff_hot (extracted core).

Stack out of saturation at the hot corners
------------------------------------------

The gm device was 62 mV into triode at ss_hot and the top pairs 35 mV at ff_hot
(modulator bench, schematic, 28 shadow devices). The gm devices are now 120/0.25
(saturation voltage 0.151 V at ss_hot against 0.226 V), the master-LO pairs
50/0.15 with a slightly lower bias, and the top-gate bias has a clamp of four
diode-connected low-Vt devices that pulls the top gates about 110 mV under VDD
when the supply is high and the threshold low. On the extracted core the smallest
margin is 33 mV (master-LO pair, ss_hot) over the locked corners.

Top-gate bias too soft
----------------------

A 4 kohm top-gate bias with 1 pF let the common mode of the four coupled top gates
relax with 7 to 10 ns, and the modulator post's settling check failed (LOI_P moved
21 mV across the window at ss_hot). The bias source is now about 1 kohm with
0.25 pF.

Op-amp phase margin with the wider gm device
--------------------------------------------

With the gm device three times wider the stability bench read 40.9 degrees at
ff_hot, because the zero of the compensation resistor sat inside the crossover.
The Miller capacitor is now 0.31 pF and the resistor about 0.8 kohm. A longer input
pair (300/1.2 or 400/1) or a 16/2 mirror, tried for a lower offset, left the loop
unstable, so the pair stays at 300/0.8 and the offset sigma at 1.17 mV (from
1.70 mV).

Op-amp input pair in triode at a crossing
-----------------------------------------

At ff, 1.62 V, 125 C with the baseband at 0.15 V the input pair was 61 mV into
triode and counter-IM3 read -38.5 dBc (crossed modulator run, schematic). A wider
output device and mirror moved it back, -52.3 dBc at that crossing.

Master-LO swing on the drawn core
---------------------------------

The wider master-LO pairs and the drawn core's gate wiring left 0.11 V a side at
the master-LO gates (modulator bench on the extracted core, tt), so the pairs
steered only partly and their threshold mismatch moved the commutation. The
coupling capacitors are now 52 fF, which took the worst of 16 samples from
-32.9 to -34.1 dBc of carrier and from 37.9 to 38.8 dBc of image rejection (same
draws, extracted core) and left 33 mV of headroom at ss_hot.

Trim window on the skewed die
-----------------------------

Not fixed. With the skew capacitors ahead of the coupling capacitors, the skewed
die's image rejection inside the window is no longer held near 42 dBc by a cut
top-gate swing, and it rises with the top-gate delay: a master-LO drain that has
just been released still draws current through its top pair, so a top pair that
moves early in its window commutates part of that current on the divider's edge.
The window loss then compares 50 to 60 dBc codes with each other. At ss_cold the
trim step is 72 to 84 ps, so the codes either side of the frozen one sit 78 ps
away. The runs below are the trim bench on the extracted core unless marked:

- master-LO pair 50/0.15, 52 fF coupling: 5.72 dB at tt (code 4 picked), 17.9 dB
  at ss_cold, code 2 at 39.4 dBc against 57.3 dBc at code 4;
- the same with 67 fF master-LO and 99 fF top-gate coupling: 21.7 dB at ss_cold;
- master-LO pair 30/0.15, 42 fF and 99 fF (the design as built): 6.01 dB at tt
  (code 3 picked), 35.0 dB at ss_cold, where code 4 reads 76.8 dBc and code 2
  41.8 dBc; on the schematic core 6.39 dB at ss_cold.

Smaller released drains (the two halves of a quarter kept on separate inner nets
in the drawn core) and a trim step that shrinks less at ss_cold are the next
steps.

Planted duty-loop fault voided its own row
------------------------------------------

A planted fault that swaps the duty loop's sense inputs drives the loop to one
end; at ss_cold the master-LO gates then lost clean edges, the LO-chain post
stopped on them, and signoff counted the fault as not caught, because a run that
gives no value is no catch (sign-off run in a clean clone). The planted fault is
now an input pair drawn 4 and 2 um wide, which leaves the loop working with an
offset and moves the master-LO duty by 5.7 to 9.5 ps at every corner (LO-chain
bench, extracted core).

Duty-loop start-up over 20 ns at the slow corners
-------------------------------------------------

The duty-loop bench read 26.8 ns at ss_cold and 25.1 ns at ss_hot against 20 ns,
and 20.2 and 24.0 ns at the crossings ff_hot_lv and ff_hot_rhigh (extracted
core, the rest schematic). Runs of the same deck at ss_cold with more nodes
saved, on netlist copies changed by hand, showed two causes:

- The chain itself settles slowly. With the loop node held at its settled 0.760 V
  the sensed error falls from 54 mV at 3.3 ns to within 2 mV of its final value
  only after about 14 ns, as the converters' self-bias nodes and the sense filters
  settle, which leaves the loop 6 ns of the 20 ns for its own settling.
- The loop node starts far from where it settles. The loop amplifier's tail is in
  triode at ss_cold (sense nodes at 0.80 V, tail node at 0.135 V), so the
  amplifier's current, and with it its balanced output, differs between the dc
  operating point, where both sense nodes sit at the supply, and the running
  chain. The loop node starts at 0.699 V and settles at 0.760 V, and the sensed
  error peaks at 123 mV on the way.

The loop itself follows a disturbance fully: after the bench's step the two sense
nodes end within 1.2 mV of their error before it.

Attempts that did not land, each the duty-loop bench at ss_cold (start-up, phase
margin):

- loop capacitor 0.5 pF: 15.8 degrees; 0.7 pF: 26.2 ns and 61 degrees (21.9 ns at
  ss_hot); 1 pF, the design as built: 26.8 ns and 72.8 degrees;
- the negative converter's bias node tied by a matching 50 kohm to a self-biased
  replica converter, so that both networks are alike: 26.8 ns, 72.2 degrees;
- 10 kohm pull-ups on the first sense-filter nodes (through an enable switch), so
  that the amplifier's tail stays in saturation: 24.0 ns, 66.2 degrees, with
  7.8 mV of error left before the step;
- correction by a differential pair of 0.42/1 lvt devices on a 5 uA tail drawing
  from the two bias nodes, in place of the correction resistor, with its reference
  at the amplifier's mirror node and a 0.5 pF loop capacitor, with the pull-ups:
  21.9 ns, 64.5 degrees, 1.8 mV of error left before the step; with 2/0.5 pair
  devices: 25.7 ns and 35.9 degrees;
- amplifier input pair 8/0.5 in place of 4/1: 26.8 ns, 60.6 degrees, 8.1 mV of
  error left before the step;
- the loop node tied to the amplifier's mirror diode until a timer released it:
  27.9 ns, 71.9 degrees (build/h1_ss_cold). The loop node settles about 40 mV above
  the amplifier's balanced level, so the hold started it no closer;
- the negative converter's bias node tied by a matching 50 kohm to the mirror
  diode, with the same hold: 25.1 ns, 70.0 degrees (deck copy, build/x/h2_ssc). The
  chain's start-up error now died out within 10 ns, so most of it had come from
  the two converters' unlike bias networks. At ff_hot, however, the diode sits at
  1.43 V against a converter bias of 0.90 V. The operating point holds both sense
  nodes at 0 V with the amplifier off, the pull held both converters off, and the
  master-LO gates never switched (build/x/h2_ffh);
- a dummy loop node of 1 pF on a matching 50 kohm to the negative converter's bias
  node, tied to the loop node during the hold, with the amplifier inputs shorted:
  15.3 ns at ss_cold (build/x/h3_ssc), 18.0 ns at ss_hot (build/h4_ss_hot) and
  19.7 ns at ff_hot_rhigh (build/h4_ff_hot_rhigh). At the fast hot corners the
  amplifier's output must sit 0.5 V under its balanced level (0.90 against
  1.41 V at ff_hot), which costs -9.3 mV of sensed error, and the loop built that
  error up after the release. Correction resistors of 100 kohm on both bias nodes
  cut it to -6.7 mV but gave 20.8 ns and 59.5 degrees at ff_hot_rhigh
  (build/h5_ff_hot_rhigh);
- the crossed amplifiers below with the hold tying the two loop nodes but leaving
  the inputs free: 16.4 ns at ss_cold and 21.9 ns at ss_hot (build/c2_dutyloop_ss_cold,
  build/c2_dutyloop_ss_hot). During the chain's start-up the two amplifiers
  saturate in opposite directions, and their currents through the tie's few
  kohm set the two loop nodes apart.

- the crossed amplifiers below on 12.5 uA tails each: 13.1 ns at ss_cold, but
  47.1 degrees at ss_cold_rlow against 57.9 degrees for the design as built
  (build/c3_dutyloop_ss_cold_rlow, build/b_rlow). Two amplifiers at half the
  current have about 1.4 times the single amplifier's transconductance.

The loop now has two amplifiers with crossed inputs, each on an 8.3 uA tail. The
first drives the positive converter's bias node from the 1 pF loop node through
50 kohm as before, and the second drives the negative converter's bias node from a
second 1 pF node through a matching 50 kohm. Both converters see the same network,
so the chain starts up alike on both sides, and both amplifiers sit at the same
output level when the error is zero, so the loop holds no systematic error. A timer
holds the loop while the chain starts. It shorts the amplifier inputs and ties the
two loop nodes together, so that the loop starts from no correction once the chain
has settled. The timer's 0.31 pF is discharged through 7 kohm only while the two
driver outputs differ, so it runs on a running master LO whatever the start
(operating point, power-up, enable or a late LO). It releases the hold after
about 3.3 ns at ff_cold, 4.4 ns at ff_hot, 5.9 ns at tt, 8.5 ns at ss_cold_rlow
and 11.5 ns at ss_cold (build/v_dutyloop, build/c4_rlow, and deck copies
build/x/h8_ffh and build/x/h8_tt). While the inputs are shorted the bench reads
only a fraction of the chain's error at the sense nodes, so the start-up figure is
set by the periods after the release.

The duty-loop bench then reads as follows (extracted core, the rest schematic).
The figures before the change are those of the design as built, from the sign-off
run and ``make crossed`` where no run folder is named.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up before
     - Start-up after
     - Phase margin after
     - Run folder after
   * - tt
     - 19.7 ns
     - 7.1 ns
     - 66.1 deg
     - build/v_dutyloop
   * - ss_cold
     - 26.8 ns (build/base_ss_cold)
     - 13.7 ns
     - 67.5 deg
     - build/v_dutyloop
   * - ss_hot
     - 25.1 ns (build/base_ss_hot)
     - 11.5 ns
     - 65.4 deg
     - build/v_dutyloop
   * - ff_cold
     - not rerun
     - 16.4 ns
     - 71.0 deg
     - build/v_dutyloop
   * - ff_hot
     - not rerun
     - 12.6 ns
     - 72.6 deg
     - build/v_dutyloop
   * - ss_cold_hv
     - 19.1 ns
     - 11.5 ns
     - 63.8 deg
     - build/c4_hv
   * - ff_hot_lv
     - 20.2 ns
     - 14.8 ns
     - 70.5 deg
     - build/v_dutyloop_x
   * - ff_hot_rhigh
     - 24.0 ns
     - 7.1 ns
     - 61.7 deg
     - build/v_dutyloop_x
   * - ss_cold_rlow
     - 18.6 ns, 57.9 deg (build/b_rlow)
     - 18.6 ns
     - 66.3 deg
     - build/c4_rlow

At ss_cold_rlow and ff_cold the release itself disturbs the sensed error by 14 to
17 mV for about two master periods, and the loop integrates part of it, so the
error dips by 3.5 to 4.2 mV and takes 10 to 13 ns after the release to come back
within 2 mV. A gentler
release (the input short opened a little before the loop nodes) is the next step
if that margin is needed.

The planted fault of an unequal input pair now sits in one of the two amplifiers,
so it moves the master-LO duty by half as much as before, 1.9 to 3.4 ps over the
five corners (LO-chain bench on a patched copy, build/faultcopy/build/v_fault).
lo2_duty still catches it at every corner but ff_cold.

The first cut of the hold drew 75.4 uA with EN low (power-down bench, tt,
build/v_pd_startup_tt), against 0.072 uA before. In power-down the two driver
outputs sit at opposite rails, and the hold's switches joined the two sense
filters and the two loop nodes between them. The hold signal is now gated by the
enable, so that power-down opens both switches, and the bench reads 0.086 uA
(build/v2_pd_tt). With the gate in place the duty-loop bench reads 10.9 ns at
67.5 deg at ss_cold and 15.3 ns at 71.0 deg at ff_cold (build/v2_dutyloop). The
other rows of the table above were run before the gate and were not repeated.

The amplifiers' tails are still in triode at ss_cold (tail node 0.166 V at 0.80 V
of sense level, deck copy build/x/h6_ssc with 12.5 uA tails). Both amplifiers share that state, so it no longer moves the loop's
starting point, and it only lowers the loop gain there.

Model bench steps read as zero
------------------------------

The first model bench set each quarter's baseband step on a .param line ahead of
the stimulus file, which declares the same parameters as zero. ngspice keeps the
last definition of a parameter, so every quarter read a conversion of 0 ohm
(model bench at tt, run folder build/model1, first attempt). The bench's own
parameters now follow the stimulus file.

Model conversion from a one-sided step
--------------------------------------

With each quarter stepped 150 mV up from its bias and compared with the run
without baseband, the model read 37.76 dBc against 36.79 dBc on transistors, a
difference of 0.97 dB (model bench at tt, build/model1). The conversion of a
quarter bends with its current, and a one-sided step takes the bend's first-order
part into the slope, while the tone swings evenly about the bias. Each quarter is
now stepped 150 mV either side of its bias, and the difference reads 0.31 dB
(build/model2).

A 49 % source duty reaches the gates as 50 %
--------------------------------------------

The model comparison needs a stated master-LO duty well away from 50 %. A source
at 49 % read only -0.38 ps of duty error at the core's gates (LO-chain bench
copy at tt, build/duty/run49), because the duty loop corrects the source. The
model bench and the LO start record therefore also load the loop's negative sense
node with 240 kohm to ground, which holds the gates at -5.65 ps (model bench,
build/model2). 320 and 640 kohm gave -4.22 and -2.35 ps (LO-chain bench copies
at tt, build/duty/r320 and build/duty/r640).

LO start record near the numerical floor
----------------------------------------

With a 50 % master LO, the modulator deck started at the LO's crossing level and
at either extreme read 52.47, 54.02 and 51.18 dBc, a spread of 2.84 dB against the
0.5 dB that the start must stay within (``make lo-start``, build/lo-start-50).
The image there is about 0.2 ps of I/Q timing, at the simulation's floor. The same
rewrite of the LO source's repetition, which leaves the waveform unchanged to
1e-14 V, moved the typical image rejection from 51.22 to 52.47 dBc. The record now
runs at the model bench's 49 % duty, where the image sits near 37 dBc.

Clear net balanced as a clock
-----------------------------

In the first flow run the clock-tree builder took the shift register's clear net
(CSN through a gate) for a clock and balanced it with 258 delay buffers, and
placement then failed. The flow now keeps reset nets out of the tree and
buffers the clear net itself before the tree is built (flow/cts.tcl).

Logic bench tied to the model's defaults
----------------------------------------

The logic bench checked that a code inside the trim window leaves no image, with
the model at its default terms. Once those defaults took the measured image term
of the model bench, the bench read 59 failures on a correct register (``make
logic``, build/logic). The bench now sets every term of its model instances
itself, a pure gain with no image, carrier or counter-IM3, so that any image comes
from the trim window. The model's known-answer tests set every term the same way.

Planted faults written against older files
------------------------------------------

The seventh-edge fault was cut before a comment was added to the control
register, and the short-resistor layout fault before the core script last
changed. Both still applied, the first with an offset of three lines and the
second only with fuzz, so a later edit nearby could have left a fault that no
longer applies. Both patches were cut again against the current files, and every
patch in tests/faults now passes ``git apply --check``.

Datasheet data stopped at a missed row
--------------------------------------

``signoff sim`` exits with an error when a row misses, so ``make datasheet-data``
stopped after the trim sweep at tt, whose window row is unmet. Each run's status is
now printed and the recipe goes on, and benches/datasheet_data.tcl fails on any
figure or file that a run did not write.

Released master-LO drain charged from the outputs
-------------------------------------------------

After a master-LO device turned off, its drain (TA or TB of a quarter) went on
charging through the top device that was still on, in weak inversion, and the
divider edge then moved that current from one output to the other. The trim
bench's divider skew therefore reached the image: 10.5, 7.2 and 4.7 % of the
image that the same skew gives without retiming, at codes 2, 3 and 4 at tt
(build/leak_base_tt), and 15.7, 3.6 and 3.5 % at ss_cold
(build/base_src/build/leak_base_ss and leak_base_ss34). Each figure is the
change of the complex image between paired skewed and clean runs over
pi x 915.2 MHz x the added I/Q top-gate delay, extracted core. Each TA and TB
net now has a 30/0.15 reset device from VDD. Its gate follows the opposite
master-LO gate and is coupled onto the top-gate bias with more swing than the
top gates, so the reset device, not the top pair, charges a released drain.

Reset line late on the master-LO predriver
------------------------------------------

The first reset drive was an inverter on each predriver output of the master-LO
drive, coupled through 151 fF. Codes 3 and 4 read 0.50 and 0.54 % at tt, but
code 2 read 3.6 % (build/leak_r1_tt). The reset line rose about 60 ps after the
master-LO crossing and 0.05 V above the top-gate high, so early in the window
the top device still carried a large share of the drain's charge. 250 fF gave
1.7 % at code 2 (build/varA_tt), and an inverter pair from the taper 2.3 %
(build/varC_tt). The drive now starts from the last trim stage, one stage
ahead of the master-LO drivers, so that the reset line is high when the drain
is released. With 250 fF the codes read 1.2, 1.4 and 1.0 % at tt
(build/varF_tt and build/varF_tt34). With 350 fF and 0.17 V above the top-gate
high they read 1.7, 1.6 and 0.9 % (build/leak_r2_tt), so a higher reset line
alone does not bring the figure under 1 %, and the remaining part is not yet
traced.

Reset drive delays the master LO
--------------------------------

Every tap on the master-LO drive chain moved the master-LO crossing 20 to 23 ps
later against an unchanged divider edge (the predriver, the taper and the last
trim stage alike, paired runs at tt above). The drive from the last trim stage
on the previous core, with a dummy load in place of the reset gates, moved the
top-gate edge at code 2 from 100 to 79 ps (build/base_src/build/tapload), so
the delay is the tap's load and not the core. The top-gate edges therefore sit
closer to the master-LO crossing at every code, 80 ps at code 2 at tt against
100 ps before. At ss_cold code 2 moved from 68 to 44 ps, inside the master-LO
edge itself, and its skew leakage read 10.0 % (build/varF_ss2), where the window
edge and not the drain dominates. The drive now taps the sixth stage through a
minimum inverter, three stages to the reset line against four to the master-LO
gates, and the top-gate edge at code 2 sits 95 ps after the master-LO crossing
at tt and 62 ps at ss_cold. The skew leakage at codes 2, 3 and 4 reads 1.16,
1.14 and 0.85 % at tt (build/varH_tt, build/varH_tt4) and 2.78, 0.67 and 1.24 %
at ss_cold (build/varH_ss), extracted core. The 1 % aim is not yet met at codes
2 and 3 at tt and at codes 2 and 4 at ss_cold. At ss_cold code 2 still sits
within two master-LO edge times of the crossing, so part of its figure may come
from the window edge rather than the drain. The two were not separated.

Trim step followed device strength
----------------------------------

Each trim unit was a MIM capacitor on the output of a minimum inverter, so the
step went as C VDD / I and grew from 41 to 49 ps at tt to 72 to 84 ps at ss_cold
(trim bench, extracted core). Two replacements that keep CMOS stages were tried
in scratch decks of one drive chain (schematic, build/explore):

- an inverter starved by mirrored IBIAS current, with the capacitors on its
  output: the node itself moved 33 ps a unit at tt and 45 ps at ss_cold, but the
  chain moved 43 and 64 ps, because the inverter after it answers the slower ramp
  with a delay that follows device strength;
- res_high_po between a strong inverter and the capacitors: 1.4 to 1.6 times the
  tt step at ss_cold, for the same reason.

The trim was then moved onto five current-steering stages between the latches and the
converters. Their outputs cross at their common mode, so no inverter threshold
enters the step, and the last stage carries no trim, so the converters see the
same edge at every code. With res_high_po loads the step still grew 1.3 times at
ss_cold (steps of 43.5 to 50.1 ps at tt and 44.2 to 61.2 ps at ss_cold), because
the kit's slow corner raises res_high_po by 9.5 % and the MIM capacitance by 18 %.
The loads were then n diffusion, which falls by 8 % at ss_cold. Figures are from
the LO-chain bench run once a code (extracted core, LO blocks as schematics,
build/lc_cml5_tt and build/sweep/cml5_tt, and the same at ss_cold):

.. list-table::
   :header-rows: 1

   * - corner
     - steps, codes 0 to 7 (ps)
     - codes 2, 3, 4 (ps)
     - duty error (ps)
   * - tt
     - 47.8, 43.8, 47.8, 48.6, 41.9, 36.1, 41.6
     - 130.5, 178.4, 227.0
     - 0.45
   * - ss_cold
     - 51.9, 48.0, 52.1, 53.4, 44.9, 37.9, 44.0
     - 147.0, 199.0, 252.4
     - 0.97

Not fixed. The step from code 5 to 6 reads 36.1 ps at tt, under the 40 ps of
the specification, because a stage that already carries one unit of the upper
bit gives less delay for its second unit. A 4.2 kohm load with larger capacitors
did not change that (35.9 ps, build/sweep/cml7_tt) and raised the duty error at
ss_cold to 2.3 ps. The copy in the master-LO chain runs at 1.83 GHz, where a
stage's time constant is near a quarter period, so it compresses its load more
than the divider does and code 3 lands at 178 ps at tt and 199 ps at ss_cold
instead of 143 and 150 ps. A 13 % larger copy load brought code 3 to 157 and
175 ps but left the duty loop 3.8 ps off at ss_cold (build/lc_final_ss_cold).

Each bit was then given stages of its own: one unit for the low bit, one unit on
each of two stages for the middle bit, two units and 8 % on each of two stages
for the upper bit, and an untrimmed last stage, six stages in all, with the
master-LO copy one stage longer so that code 3 moved towards the middle of the
half-period. In the whole macro at tt (trim bench, extracted core, build/t7_tt)
the steps read 42.1 to 47.3 ps and code 3 sat 121 to 132 ps after the master-LO
crossing. Two faults remained. Code 2 sat 73 to 85 ps after the crossing, where
the reset line has not yet taken the released drain's charge, and its skew
leakage read 5.3 %, so the window procedure chose code 2 on a partial
cancellation (window loss 4.52 dB). At ss_cold the seven current-steering stages
of the master-LO copy no longer carried 1.83 GHz cleanly, and the LO-chain bench
found 10 to 32 master-LO crossings in its window instead of 16
(build/lc8_ss_cold and two variants of the copy's load). There was no time to
redesign the copy, so the divider and the master-LO chain went back to the
inverter trim, and the trim-step row at ss_cold stands unmet in the pending
list with these attempts.

Reset drive outside the LO current budget
-----------------------------------------

The reset drive first sat in odel_lobuf, and the LO buffer and divider then drew
8.02 mA at tt against their 7 mA (currents bench, build/cur7_tt), of which
1.26 mA is the reset drive charging its 250 fF coupling capacitors and the reset
gates at 1.83 GHz. The drive is not part of the LO buffer's function, so it is
now a block of its own, odel_reset, with its own row of 1.5 mA at tt, inside the
supply power row. The buffer and divider keep their 7 mA row unchanged.

Bench runs held to one at a time under signoff
----------------------------------------------

The trim, model and LO start benches bound their own ngspice runs to the
machine's cores, counted by nproc. Under signoff the command benches inherit
OMP_NUM_THREADS=1, which signoff sets so that each ngspice run keeps to one
thread, and GNU nproc reports that thread count in place of the cores. The
benches' runs therefore went one after another: the model bench's eleven runs
took more than its 20 minutes at tt on an idle machine (make model, one run
with the duty at 49 %), the conversion runs taking 168 to 181 s each when run
alone, and its row gave no value, which also left the planted resistor fault
with nothing to catch in the clean-clone CI run of the reset-device design.
bench::jobs now asks nproc with the OpenMP variables removed, a test sets them
to 1 and expects the full count, and the model bench's time-out is 45 minutes.

Wider reset devices leave the leak at tt
----------------------------------------

At tt the skew leakage stays near 1.2 % at codes 2 and 3 with the reset devices,
and half the time step gives the same b1 (build/rec_half_tt), so the remainder
is real. The trim bench's code 2 decks were rerun with a second reset device
beside each of the eight (60 um in all per drain, extracted core plus the added
devices, build/rst2/a_*): the leakage fell only from 1.25 to 1.16 %, because the
doubled gate load takes swing from the reset lines. With the coupling
capacitors doubled as well (build/rst2/b_*), the larger coupled charge moved the
top-gate bias through its 10 kohm line and the top gates were still drifting by
6 mV across the window, which the modulator post refuses. Neither change was
kept; the reset devices stay at 30 um.

Duty-loop nodes drift together after the hold
---------------------------------------------

The trim record with a window 10 ns later moved the image at tt by 2.3 dB. A
clean die at code 3 run to 165 ns (extracted core, build/settle) read 52.42 to
54.31 dBc in windows starting from 25 to 95 ns, alternating by about 1 dB rather
than settling. Of the bias nodes saved, the top-gate bias, the master-LO gate
bias, the buffer input bias and the converter bias points were flat to 0.1 mV,
but the duty loop's two loop nodes rose together from 0.849 to 0.869 V with a
time constant near 50 ns while their difference stayed within 0.5 mV. The loop
controls only the difference, and after the hold releases them their common
level is set by nothing faster than the amplifiers' output resistance on 1 pF.

Fix: the loop capacitance now sits between the two loop nodes, as two 0.25 pF
capacitors turned round against each other, which gives each half of the
differential loop the same 1 pF and the common mode only the devices' own
capacitance. The same clean and skewed die at code 3 run to 165 ns (extracted
core, diagnostic decks, run folders build/diag/A before and build/diag/B after)
read, in windows starting at 25, 30, 35, 40, 45, 55, 65, 75, 85 and 95 ns:

- before, clean die 52.42 to 54.99 dBc (2.57 dB), skewed die 53.71 to 56.77 dBc
  (3.06 dB), with the wanted tone's neighbour bin 66 falling from -76.8 to
  -88.7 dBm as the drift died away;
- after, clean die 53.51 to 53.85 dBc (0.34 dB), skewed die 54.99 to 55.40 dBc
  (0.41 dB), bin 66 at -95.8 to -99.0 dBm in every window, and the loop nodes
  at 0.8712 and 0.8706 V from 26 ns on.

So the drifting common mode moved the wanted tone slowly enough to spill into
the image bin, two bins away, and that, not the image itself, was what moved
with the window. The duty-loop bench at tt reads 65.78 deg and a start-up of
6.56 ns against 66.12 deg and 7.10 ns before (build/diag/dl_after and
build/diag/dl_before, extracted core, the LO blocks as schematics). In the trim records of this version (``make
trim-records``, extracted core, build/trim-records) the window 10 ns later moves
codes 2 to 4 by 0.25 dB or less at tt and ss_cold, against 2.3 and 4.1 dB
before. At ss_cold the clean die's image is now read at its settled value, about
2 dB under the old reading, so the trim window at ss_cold reads 4.44 dB where the
moving reading gave 6.03 dB, and at tt 2.98 dB (build/trim_tt, build/trim_ss_cold).

Trim stages starved from a delay lock
-------------------------------------

To hold the step to the master-LO period, every trim stage of the divider (I1
to I7 and Q1 to Q7, both sides) and of the master-LO copy (V1 to V7) was made an
inverter between two starving sources, an lvt NMOS on VTN and a PMOS on VTP, with
a small floor device beside each on a fixed current, and a new block,
odel_trimlock, set VTN and VTP. It converts the master-LO clock
CK_P to CMOS and runs it through two replica lines of three trim stages, one
carrying a trim unit on every stage and one with its units switched off. An
xnor of the two line outputs is low for the extra delay of the loaded line on
both edges, and its filtered mean is held at 0.652 of VDD by a five-transistor
amplifier that integrates on VTN. A diode mirror of VTN gives VTP. Three unit
steps are then held at 17 % of the master-LO period on each edge, about 95 ps on
the replica, whatever the devices, resistors and capacitors do. A timer holds
VTN at 0.8 of VDD with the amplifier off until the replica lines run, and it is
discharged only through a coupling capacitor from the loaded line.

The switch devices are 2/9 um and the starving sources 4/18 um, so that a
stage at full strength in the slow corner still carries a unit step under the
57 ps of the slow-cold step row. Figures are from the LO chain on the core's gate
loads, one code a run, with the master-LO copy's units at their former size
(extracted core, LO blocks as schematics):

.. list-table::
   :header-rows: 1

   * - corner
     - VTN (V)
     - steps, codes 0 to 7 (ps)
     - code 3 (ps)
     - run
   * - tt
     - 1.04 to 1.10
     - 38.3, 33.1, 39.8, 46.3, 37.3, 38.5, 41.5
     - 155.9
     - build/lock/i6_tt_c0 to c7
   * - ss_cold
     - 1.62 (VDD)
     - 52, 54, 52, 42, 51, 54, 52
     - 189.9
     - build/lock/i6_ss_cold_c0 to c7

Not kept. At ss_cold the loop runs into VDD, so the stages there run at full
strength and the step is held under 57 ps by their size rather than by the lock.
At tt the lock sets steps of 33 to 46 ps, under the specification's 40 ps at the
second bit. The bits do not keep their ratio between a starved stage at tt and a
full-strength stage at ss_cold (the middle bit is 1.86 low-bit steps at tt and
2.04 at ss_cold), so a unit size that brings the middle bit up at tt takes it over
57 ps at ss_cold. A deeper lock at tt (0.600 of VDD) and a 40 % heavier
master-LO copy brought code 3 to 117 ps at tt and 133 ps at ss_cold, but the copy
then lost a master-LO crossing in eight periods at tt (build/lock/i7_tt_c3). The last version held the lock at 0.652 of VDD with a copy 20 % heavier, which
moves code 3 earlier, and the trim bench gave the same picture.

The trim bench's eight code runs on the skewed die read (extracted core, LO
blocks as schematics; the clean runs were not completed, so the skew leakage and
the window were not judged):

.. list-table::
   :header-rows: 1

   * - corner
     - td_loq, codes 0 to 7 (ps)
     - steps (ps)
     - code 3 irr (dBc)
     - run
   * - tt
     - 21.3, 60.2, 94.0, 132.6, 180.1, 218.5, 252.1, 292.0
     - 38.9, 33.8, 38.6, 47.5, 38.4, 33.6, 39.9
     - 48.89
     - build/lock_trim_tt
   * - ss_cold
     - 3.7, 54.5, 109.2, 160.8, 202.4, 254.9, 308.3, 360.7
     - 50.8, 54.7, 51.6, 41.5, 52.6, 53.4, 52.4
     - 51.18
     - build/lock_trim_ss_cold

At tt VTN comes within 20 mV of its final 1.055 V by 15 ns and within 3 mV by
25 ns, and at ss_cold it reaches 1.614 V by 25 ns against VDD (LO chain, code 3,
build/lock/fin_tt_c3 and fin_ss_cold_c3). The LO-chain bench reads a master-LO
duty error of 0.155 and 1.248 ps, a skew of 0.178 and 0.581 ps and code 3 at 132.8
and 159.8 ps at tt and ss_cold (build/lock_lc_tt, build/lock_lc_ss_cold).

The wider stages also raise the LO buffer and divider to 8.10 mA at tt against
their 7 mA (6.84 mA before), and odel_trimlock itself draws 1.51 mA (currents
bench, build/lock_cur_tt). Power at tt reads 29.3 mW at code 3 against the
specification's 30 mW (trim bench, build/lock_trim_tt/spec/trim/tt/code3).

The delay lock was not kept, because in the whole macro it took the smallest step
at tt under 40 ps and the LO buffer and divider over their 7 mA, and it neither
locks at ss_cold nor runs at the fast corners. The inverter trim stays. The run
folders of this attempt are in the build folder of the work tree that carried it.

Replica lines on opposite clock phases
--------------------------------------

The first replica ran its unloaded line from the CK_N converter and its loaded
line from CK_P, with a nor of the two outputs. The loaded line then passed each
edge through two NMOS and one PMOS transitions and the unloaded line through one
NMOS and two PMOS, so the difference carried the rise and fall imbalance of three
stages. Its delay stayed at 124 to 134 ps while VTN fell from 1.8 to 1.0 V
(standalone replica, schematic, tt, build/lock/t2_tt), and the loop had almost
nothing to act on. Both lines were then started on CK_P with an xnor reading both edges, so the
imbalance and the delay of the detector's own inverters cancel.

Replica converter overloaded in the slow corner
-----------------------------------------------

With the converter driving both replica lines at 1.83 GHz it swung only 0.3 to
1.2 V at ss_cold, the lines stopped and the loop starved the whole chain until
the master LO stopped (build/lock/i3_ss_cold_c3). A small inverter was put
between the converter and a line driver of 3/9 um.

Detector read stopped lines as no delay
---------------------------------------

When the replica lines stop, their outputs sit at the same level and the xnor
reads zero delay, so the loop lowers VTN further and never recovers. This locked
the loop up three ways: from an operating point where the converters sit at their
trip point and the hold timer was released at once (build/lock/i1_tt_c3), after
the amplifier pulled VTN down faster than the lines follow (build/lock/t5_tt), and
at ff_cold and ff_hot, where the locked stages are already close to the rate at
which a 1.83 GHz edge no longer completes (build/lock/t9_ff_cold, t9_ff_hot). The hold timer was then discharged only through a coupling capacitor from the loaded
line, so a stopped line always holds the loop, and the amplifier's tail is off
while held. The floor devices keep 100 uA in every stage, which is not enough at
ff_hot (build/lock/t16_ff_hot). The master-LO copy runs at 1.83 GHz on the same
bias and has the same limit. Not fixed at the ff corners.

Start level pulled down by the amplifier
----------------------------------------

The hold first tied VTN to a resistive tap at 0.8 of VDD while the amplifier was
running, and the amplifier's 100 uA pulled the 200 kohm divider, and with it the
reference, down to 0.1 V (build/lock/t11_tt). The amplifier's tail was given a
switch that opens while the loop is held.

Stacked starving sources load the stage
---------------------------------------

A starving source in series needs switch devices about twice as wide for the same
strength in the slow corner, so a stage's own capacitance is about twice its trim
unit (hand), against 0.7 times for the inverter trim. At the locked bias a stage's
own delay is then about 60 ps at tt and 90 ps at ss_cold (replica lines,
build/lock/t16_tt and t16_ss_cold), and a 1.83 GHz edge through the master-LO copy and the
replica lines has little margin at the fast corners, where the lock starves the
stages hardest. A locally regulated supply for the trim stages, with a level
restoring stage after the last, keeps the inverter's own ratio and is the next
candidate.

Pmos bias held against its diode in power-down
----------------------------------------------

A device that pulled VTP to VSS in power-down, to leave the starving PMOS on,
ran against the diode-connected PMOS of the bias leg and drew 159 uA with EN low
at tt (powerdown bench, build/lock_pd_tt). Without it VTP rises to a threshold under
VDD when disabled, and the macro read 0.084 uA (build/lock_pd2_tt).

A third of a trim unit on the divider side
------------------------------------------

With the divider edge gone, the tt sweep is a plateau at the clean die's own
image with one peak at the code whose top edges straddle the next master-LO
crossing (code 6), and the 3 dB window's centre rests on that peak. To move code
6 past the crossing at tt, and code 2 later at ss_cold where it leaks, a fixed
MIM capacitor of 1.6 by 1.6 um (about 6 fF, a third of a trim unit) was put on
the buffer stage between trim bits of each of the four divider chains, and not
copied in the master-LO chain. Every code moved about 21 ps later at tt and 39 ps
at ss_cold. Trim bench, extracted core (run folders build/exp_tt and
build/exp_ss_cold):

- tt: codes 0 to 7 read 35.6, 58.3, 55.5, 55.5, 55.1, 58.7, 49.9 and 25.8 dBc.
  Code 6 now lies past the crossing, but code 5, 20 to 30 ps before it, and
  code 1, 61 ps after the crossing before it, became the peaks; the procedure
  picked code 5 with a window loss of 3.56 dB (2.98 dB without the capacitors),
  frozen-code error 2.
- ss_cold: code 2, now 91 ps after the crossing, leaked 1.79 % (6.21 % without),
  but code 4, 12 ps before the next crossing on its I edge, leaked 3.86 % and
  read 54.77 dBc as the peak; the procedure picked code 4 with a window loss of
  5.67 dB (4.44 dB without).

So the peak moves with whichever code lands near a crossing, on either side,
and the plateau codes stay at the clean die's image; a fixed offset cannot keep
every edge-region code out of the sweep at both corners while the step differs
by 1.7 times between them. Not kept.

Trim stages on a supply of their own, a scratch study
-----------------------------------------------------

To see whether a supply for the trim stages could hold the step, one divider
drive chain was run in scratch decks (schematic, run folders
build/explore/reg): a 915.2 MHz edge through an inverter in place of the
converter, the seven trim stages with the divider's trim units on an ideal
supply VT, and the taper and predriver on VDD, codes 0 to 7 timed at the
taper's output. The scratch chain repeats the macro's spread at VDD: steps of
38.2 to 48.4 ps at tt and 69.7 to 86.5 ps at ss_cold. The low bit, middle bit
and upper bit (ps, and their ratio to the low bit) read:

.. list-table::
   :header-rows: 1

   * - corner, VT
     - low bit
     - middle bit
     - upper bit
   * - tt, 1.8 V
     - 46.0
     - 84.3 (1.83)
     - 178.7 (3.88)
   * - tt, 1.4 V
     - 83.8
     - 134.0 (1.60)
     - 280.9 (3.35)
   * - ss_cold, 1.62 V
     - 86.2
     - 156.0 (1.81)
     - 313.2 (3.63)

So a supply 0.4 V under VDD at tt and at VDD at ss_cold would hold the low bit
within 3 %, with units about half their size for a 45 ps step. Two things stand
against it. The bits lose their ratio on the lowered supply, because the first
trim stage is driven from a converter on VDD and the taper on VDD answers a
swing of VT, so the converter and a level-restoring stage would have to move
onto the same supply. And the supply needs a reference that moves 0.4 V between
tt and ss_cold. Two threshold references were tried (a diode-connected
pfet_01v8 of 2/0.5 um over an nfet_01v8 of 1/0.5 um, and a pfet_01v8_lvt of
2/0.35 um over the same nfet, each fed through res_high_po from VDD): they read
1.62 to 1.79 V at tt and 1.56 to 1.62 V at ss_cold, because the diodes' higher
threshold at ss_cold is nearly cancelled by their higher mobility at -40 C. The
spread has to come from a delay reference, which is the delay lock above with
its limits.

The same chain with the trim switches' gates at a lowered level instead hides
part of each unit: the low bit reads 28 ps at tt and 51 ps at ss_cold with the
gates at 1.0 V, and 44 ps at tt and 85 ps at ss_cold with them at 1.4 V. A gate
level of 1.4 V at tt and 1.0 V at ss_cold would give 44 and 51 ps, but the
step moves by about 150 ps per volt of gate level at ss_cold, and the upper bit
does not follow: from code 3 to code 4 the step reads 66.7 ps at tt and 115.8 ps
at ss_cold with the gates at 1.0 V, where the other steps read 28 to 30 and 44
to 61 ps. Neither was built, and the trim-step row at ss_cold stays unmet.

Power-down leakage of the CMOS chains at 125 C
----------------------------------------------

With EN low at ff_hot the macro drew 50.9 uA (powerdown bench, extracted
core, build/pd_ffh). An operating point of the same deck with every MOSFET's
current listed (build/pd_ffh/spec/powerdown/ff_hot/op.sp) put all of it in the
CMOS chains of the divider, the master-LO drive and the reset drive: every
stage rests with one device off, and a minimum-length pfet_01v8 that is off
leaks about 0.18 uA per um at ff, 1.98 V and 125 C, against about 2e-11 A per
um for nfet_01v8 and 1e-10 A per um for pfet_01v8_hvt (single devices of 10 um,
scratch deck build/explore/reg/lk.sp). The 26 um drivers alone leaked 4.6 uA
each.

Fix: each pair of chains (LOI, LOQ, LO2) and its keepers, and the two reset
chains, pull down through an nfet_01v8 footer of 200 um that opens in
power-down. Nfet leakage is four orders under the pfet's, so with the footer
open no stage has a path to VSS, and the chains' nodes float up to the supply.
Both sides of a pair then rest in the same state, so the negative side's
converter output is now held high like the positive side's (it was held low
so that the keepers agreed), and the hold device moved into the chain
subcircuit. Holding it low left the duty loop's second amplifier conducting
from its load through its input pair and the 100 kohm path into the held node,
13.4 uA of the 17.6 uA left at ff_hot (build/pdg_ffh2). The reset block gained the ENB port for its
footer.

Subcircuit port named GND
-------------------------

The first footer version named the chain subcircuits' ground port GND, and
the macro still drew 45.7 uA at ff_hot (powerdown bench, extracted core, the
other blocks as schematics, build/pdg_ffh): ngspice takes a node
called gnd for the ground node 0, in a subcircuit too, so every stage was tied
to VSS and the footer carried 4.5 pA. The port is now VSSG.

Footers moved the divider edge against the master LO
----------------------------------------------------

With footers of 200 um on every pair, the power-down current at ff_hot fell to
2.40 uA (powerdown bench, extracted core, build/pdg_ffh3), but the top-gate edges came 2.1 ps earlier against
the master-LO crossings at tt and 2.8 ps at ss_cold (LO-chain bench, td_loi
129.94 and 132.87 ps against 132.03 and 135.68 ps, extracted core with the LO
blocks as schematics, build/g_lc_tt and build/g_lc_ss_cold), and the largest trim step at tt grew to 49.92 ps against
its 50 ps (trim bench, extracted core, build/g_trim_tt). The master-LO copy
runs at 1.83 GHz, so its footer carries twice the edges of a divider pair's
and its ground moved more; and code 2 at ss_cold, 3 ps nearer the crossing,
leaked 8.05 % (build/g_trim_ss_cold). The divider's footers are now 400 um,
the copy's 800 um and the reset drive's 600 um. td_loi then reads 131.95 ps at
tt and 136.28 ps at ss_cold (build/h_lc_tt, build/h_lc_ss_cold), the steps at
tt 41.42 to 49.49 ps, and code 2's leakage at ss_cold 6.21 % as before the
footers (build/h_trim_tt, build/h_trim_ss_cold). The power-down current at
ff_hot is 2.43 uA (build/h_pd_ffh).

The negative side's converter output, now held high like the positive side's,
sees the same hold device as the positive side in operation, where it saw an
nfet before. With that and the footers, the clean die's image at tt rose from
53.84 to 56.01 dBc (modulator bench, extracted core, build/g_mod_tt, 200 um
footers; the two changes were not run apart) and the skewed die at code 4 at
ss_cold from 51.19 to 55.24 dBc, while code 2 there read 46.12 against 46.75
dBc, so the trim window at ss_cold now reads 9.12 dB against 4.44 dB: the same
leak at code 2 against a higher best code.

The trim in the CML domain: one chain first
-------------------------------------------

The trim units now sit on current-steering stages between each latch and its
converters, where a step is the load resistor times the switched MIM
capacitance. Before the macro was changed, the LO half alone was run in a
scratch deck: odel_lo with the core as gate load, the LO-chain deck once for
each code, through the start-up file that ``signoff sim`` writes (extracted core, the LO blocks as schematics,
run folders build/explore/cml/out/vN in the working tree of the change). Each
try is listed with what it showed.

- Six stages of 150 uA on 2 kohm of n diffusion, units of 3.3 um, the copy
  holding code 3 with whole units on single stages (v1): steps of 26.8 to
  44.1 ps at tt. The copy's stages reached 89 % of the divider's swing.
- Units 1.4 times larger (v2): 33.1 to 49.3 ps at tt, but at ss_hot the copy's
  loaded stage reached 57 % of the divider's swing and moved code 3 from 143.6
  to 188.4 ps, at ss_cold the master-LO duty error read 8 to 9 ps, and the LO
  buffer and divider drew 8.12 mA (currents bench, build/explore/cml/out/cur_v2).
  Whole units on single stages do not settle at 1.83 GHz, and 18 stages of
  150 uA break the 7 mA.
- Five stages of 100 uA on 2.5 kohm, the low bit on the first, the middle bit
  on the second and the upper bit on the third and fourth, and the copy's
  three units and the four units that code 3 leaves off spread in quarters over
  the copy's four trimmed stages (v3): 6.94 mA, but the untrimmed last stage
  gave the converters 0.2 V and the master-LO gates did not cross their mean
  twice a period at ss_cold and ss_hot.
- The last stage at 150 uA on 3 kohm (v4): steps of 43.1 to 47.5 ps at tt, but
  the duty loop's phase margin fell to -6 deg at ss_cold (duty-loop bench,
  build/explore/cml/out/dl_v4_ss_cold), because the converter's input, 0.28 V
  against 0.44 V from the latch in the inverter-trim design, made the loop's
  gain 3 to 4 times that at tt. A last stage with an 8 um pair at 200 uA on
  3 kohm gives the converter 0.39 V at ss_cold and 70.6 deg there (v7,
  build/explore/cml/out/dl_v7_ss_cold). The latches, which now drive gates only,
  run at 0.2 mA on 2.25 kohm for the same 0.45 V, which pays for the stronger
  last stage.
- The upper step at ss_cold grew 1.13 times where the other bits grew 1.07
  times (58.9 ps at code 3 to 4 in v4). Spreading the upper bit over three
  stages did not change that (v9) and was not kept; its units were set for
  41.5 ps at tt, which gives 54.7 ps at ss_cold (v10).

The figures of the final chain at every corner are in the records (One chain
with the current-steering trim).

Reset tap on a converter output
-------------------------------

With the reset drive tapping the copy's converter output through a minimum
inverter, the skew leakage at tt read 0.71 % and the trim window 2.81 dB (trim
bench, extracted core, build/t10_tt), but at ss_cold every run of the trim
bench failed its settling check, the top gates moving 10 mV across the window
(build/t10_ss_cold). The converter output swings 0.2 to 1.31 V at ss_cold
(build/explore/vbt/o5), which the minimum inverter does not follow at
1.83 GHz, so the reset lines stood still after the start and only the duty
loop's release put a step on them, which reached the top gates through the
shared top-gate bias. The drive now taps the inverter after the converter,
two stages to the reset line against three to the master-LO gates, and that
inverter is taper-sized, because at minimum size it swung only 0.44 to 1.6 V
at ss_hot with the tap beside the taper (build/explore/vbt/o7, o8). Each
divider inverter carries a dummy of the same stage.

Reset lines' start-up step on the top-gate bias
-----------------------------------------------

At ss_hot the modulator bench still failed its settling check with the top
gates moving 20 mV across the window (build/pf runs before this change). The
tap's duty follows the converter's bias, which the duty loop moves after its
hold, and the reset driver's mean went from 0.1 V to 1.2 V between 10 and 20
ns; the reset lines, biased through 10 kohm to the top-gate bias, carried that
step into the top gates. The reset lines now have a bias of their own in
odel_bias, a copy of the top-gate bias with its resistor and diode stack, so
they sit at the same level at every corner, and their bias resistors are
3.3 kohm, so they settle the step in 1.6 ns. The top gates then move 3.4 mV at
ss_hot and 2 mV at ss_cold from 25 to 55 ns (scratch probe of the LO half,
build/explore/vbt/o10_ss_hot and o10_ss_cold).

Duty loop margin at ss_hot
--------------------------

With the trim on current-steering stages the duty loop's phase margin read
-20 deg at ss_hot (duty-loop bench, build/pf runs before this change), 35 deg
once the inverter after the converter was taper-sized, against 69.5 deg at tt,
because the last stage's edges slow with R and C at the hot slow corner. The
loop now injects its correction through 75 kohm in place of 50 kohm, which
gives 63.4 to 69.0 deg and start-ups of 7.1 to 10.4 ns at the five corners
(build/pf/dl); a last stage of 250 uA instead gave 38.3 deg and 7.11 mA
(duty-loop bench and currents bench in a scratch copy of the design, not kept). These
margins are read from the overshoot in the bench's 20 ns after the step, which
at the slow corners ends before the loop settles; run to 150 ns the loop reads
45.9 deg at ss_hot (see the records, Duty-loop step response).

Reset-line skew sets the image of the worst mismatch samples
------------------------------------------------------------

A released master-LO drain is charged by its reset device, but the top device
that carried the quarter's current goes on conducting from the output until the
reset line is high enough to take the drain's charge. The reset line's rising
edge therefore ends the top pair's conduction as a master-LO edge does. RST_A
serves the TA drains of all four quarters and RST_B the TB drains, so a
difference between the two lines acts like a master-LO duty error. The two
reset chains have no edge alignment of their own, and they tap the master-LO
drive chains at the sixth stage, ahead of the keepers at the taper and predriver
and outside the reach of the duty loop. Mismatch in the early stages of the
master-LO chains thus reaches the reset lines while the master-LO gates stay
aligned.

This trace was run on the inverter-trim design, before the current-steering
trim, in a separate working tree of that version. All figures below are from
the modulator deck on the extracted core (capacitance only), the other blocks as schematics, with the start-up file that ``signoff
sim`` writes, at tt unless they name ff_cold. Run folders are under build/dr38.
The nominal die reads 56.03 dBc with its image at 1398 + j734 ppm (``signoff sim``,
build/dr38/mc16). The scratch decks are the run.sp and cells.spice of that run
with the seed of a chosen sample. In the kit's device subcircuits the ``mult``
parameter enters only the mismatch term, so ``mult=1e12`` on an instance removes
that device's mismatch and leaves every other draw in place. Sample 12 of the
16-sample draw was rerun with the mismatch kept in one group at a time
(build/dr38/runs/s12_*). The unmodified deck gave 34.16 dBc, as the irr_mismatch row reads,
and the group shifts add up to the whole within 1 %.

.. list-table:: Sample 12, image shift from the nominal die with mismatch in one group only
   :header-rows: 1

   * - mismatch kept in
     - image rejection (dBc)
     - image shift (ppm)
   * - every device
     - 34.16
     - -19793 + j6004
   * - odel_lobuf
     - 37.86
     - -13470 + j3514
   * - odel_reset
     - 45.83
     - -6042 + j1402
   * - gm devices and degeneration resistors
     - 54.61
     - -506 + j898
   * - master-LO pairs
     - 53.42
     - 399 + j414
   * - reset devices
     - 58.80
     - -352 - j261
   * - top pairs
     - 55.35
     - 13 + j228
   * - op-amps
     - 55.43
     - 119 + j14
   * - odel_div2
     - 56.71
     - -107 - j50
   * - odel_bias, odel_tank and the core's dummies
     - 56.12
     - -10 - j15

The LO buffer and the reset drive give 97 % of the shift, both at 165 to 167
degrees. The core's own devices, the op-amps and the divider stay within about
1000 ppm. Sample 63 of the 100-sample draw, run the same way, reads 32.06 dBc.
Its shift of 20789 - j12138 ppm splits into 13453 - j8022 ppm from odel_lobuf
(35.63 dBc alone), 7586 - j1977 ppm from odel_reset (40.85 dBc) and
-950 - j1853 ppm from all other devices (58.38 dBc) (build/dr38/runs/s63_*).

Probe runs of the same decks saved the reset lines, the reset taps and the
drains (build/dr38/runs/p_*). On the nominal die both reset lines rise 10.4 to 10.7 ps
before the master-LO crossing that releases their drains. In sample 12 RST_A
rises 0.4 ps and RST_B 16.7 ps before it. The LO buffer alone moves the taps'
falling edges 10.6 ps apart while the master-LO duty moves 0.27 ps. A 10 fF load
on the RS node of either reset chain of the nominal die (build/dr38/runs/t_skew_a,
runs/t_skew_b) delays that line by 15 ps and shifts the image by 13335 and
13437 ppm, in opposite directions. In those runs the top pair of quarter I
carries 10.85 fC of its released TA drain's charge with RST_A on time and
14.58 fC with RST_A 15 ps late, of about 53 fC. At about 0.3 mA this is 0.8 ps
more conduction per ps of lag, or 0.4 ps of equivalent duty error, which at the
2800 ppm per ps of the master-LO duty row gives about 1170 ppm per ps.

.. list-table:: Image shift against the change of A - B reset-line rise skew
   :header-rows: 1

   * - run
     - rise skew (ps)
     - master-LO duty (ps)
     - image shift (ppm, angle)
   * - 10 fF on RS_A, nominal die
     - 14.98
     - 0.22
     - 13335 at 153 deg
   * - 10 fF on RS_B, nominal die
     - -15.16
     - -0.17
     - 13437 at -27 deg
   * - sample 12
     - 15.93
     - -0.08
     - 20684 at 163 deg
   * - sample 12, odel_lobuf only
     - 11.51
     - -0.27
     - 13921 at 165 deg
   * - sample 12, odel_reset only
     - 4.77
     - 0.18
     - 6203 at 167 deg
   * - sample 63
     - -23.46
     - 1.56
     - 24073 at -30 deg
   * - sample 63, odel_lobuf only
     - -17.82
     - 1.67
     - 15663 at -31 deg
   * - sample 63, odel_reset only
     - -5.42
     - -0.16
     - 7840 at -15 deg

A least-squares fit over these eight runs gives 1021 ppm per ps of rise skew at
155 degrees and leaves 2936 ppm rms of 15430 ppm rms, which holds the other
groups and the 1.6 ps master-LO duty change that the LO buffer makes in sample
63. The 7628 ppm one-sigma spread along the axis of the 100-sample run (not
rerun here) thus corresponds to about 7.5 ps one sigma of A - B reset skew, of
which the LO buffer's part is 2.4 and 3.3 times the reset drive's in samples 12
and 63.

Counter-IM3 at ff_cold
~~~~~~~~~~~~~~~~~~~~~~

The counter-IM3 at ff_cold is set by the reset lines' high level, not by the
reset device's current while its master-LO device conducts, nor by the tank or
the headroom. The nominal die reads -49.76 dBc (``signoff sim``,
build/dr38/ffc_nominal). The probe decks add shadow devices for the reset and
stack currents, which move the figures by up to 0.05 dB, so they are compared
among themselves (build/dr38/runs/f_*, extracted core).

.. list-table:: ff_cold, nominal die
   :header-rows: 1

   * - run
     - counter-IM3 (dBc)
     - RST high over LOI high (V)
     - TA_I before turn-on (V)
     - charge not reaching the top pair (fC of a window)
     - headroom (mV)
   * - as drawn
     - -49.74
     - 0.153
     - 1.841
     - 50.0 of 227.6
     - 153.7
   * - reset gates at VSS
     - -69.39
     - none
     - 1.676
     - 30.6 of 230.3
     - 127.9
   * - reset lines 109 mV lower
     - -61.98
     - 0.074
     - 1.751
     - 38.7 of 229.0
     - 159.6
   * - reset lines 216 mV lower
     - -75.97
     - -0.003
     - 1.674
     - 29.4 of 229.9
     - 201.6
   * - reset lines 13 ps later
     - -49.85
     - 0.157
     - 1.846
     - 49.0 of 227.4
     - 134.6

The lower lines were made with a 10 or 20 uA sink on each reset line, which also
pulls the top-gate bias down by 17 or 35 mV. The reset device carries no charge
while MA_I conducts (0.00 fC a window), because RST_A is already falling at the
turn-on crossing and stays within a threshold of the falling drain. The load
power is the same with the reset gates at VSS (-11.78 against -11.79 dBm), and
the stack headroom is larger with the reset devices. What changes is the level
at which the drain starts each window. The reset device charges it to the reset
high less a threshold, and the master-LO device must discharge it before and
while the top device takes over, which took 50 fC of the 228 fC a window against
31 fC with the reset gates grounded. That charge comes from VDD and does not
return to the output, so its part that follows the drain's on level, and with it
the signal current, is lost. Why ff_cold is hit so much harder than tt, where
the same margin of the reset high over the top-gate high (0.13 V) gives -61.95
dBc, was not separated.

Smallest change for the axis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Hold RST_A and RST_B together with cross-coupled keepers in odel_reset, as the
master-LO chain holds V8 and V9, so that the skew of the sixth-stage taps and of
the reset drive's own minimum devices is pulled out before the coupling
capacitors. At 1021 ppm per ps, bringing the axis down to the 3634 ppm across it
needs about 3.6 ps one sigma of reset skew, half of today's. The keepers were
tried in scratch decks only, placed after every other device of the deck so that
the existing draws stay in place (one spare device there left sample 12 at
34.16 dBc and its image within 5 ppm, build/dr38/runs/d_s12_all), and with their own
mismatch.

.. list-table:: Keepers a third of the stage on the reset drive, scratch decks
   :header-rows: 1

   * - keepers
     - rise skew, samples 12 and 63 (ps)
     - image rejection, samples 12 and 63 (dBc)
     - reset lines against the drawn drive
     - counter-IM3 at tt, nominal die (dBc)
   * - none (drawn)
     - 15.9, -23.5
     - 34.16, 32.06
     - as drawn
     - -61.95
   * - RS and RD nodes (build/dr38/runs/k_*)
     - 4.0, -9.9
     - 46.12, 45.73
     - 33 ps later, high level 35 mV up
     - -58.40
   * - RS nodes (build/dr38/runs/ks_*)
     - 7.9, -14.3
     - 41.16, 39.50
     - 20 ps later, high level 28 mV up
     - -59.02

With keepers on both nodes the lines rise 23 ps after the release instead of
10 ps before it. The counter-IM3 loss fits the higher reset level, since at
ff_cold a later line alone left it unchanged.
Bringing the lines back ahead of the release by tapping the fifth trim stage of the opposite chain,
which existed only in the inverter-trim design, put the
lines 19 ps ahead of the release but dropped them 27 ps before the turn-on, and
the samples read only 41.32 and 40.18 dBc (build/dr38/runs/k5_*). The keepers therefore
need their delay made up inside the reset drive, with the high level held where
it is, which was not tried. The nominal die of build/dr38/runs/k_nom carries the keepers'
own draws of seed 12.

Not run: the other 14 samples of the 16 and the 100-sample run, the trim bench's
skew leakage and the ff_cold corner with keepers, the LO-chain bench for the
duty and skew of the mismatch samples, any schematic-core comparison, and a
separation of the reset drive's stages.

KLU lost the operating point of mismatch samples
------------------------------------------------

With ``.option klu`` in the modulator and LO-chain decks, 6 of the 16 mismatch
samples of the modulator bench at tt (samples 1, 3, 5, 11, 13 and 15) and 7 of
the LO-chain bench failed every gmin and source stepping of the operating point
and fell back to a transient op, which had not ended after 8 to 11 minutes of
CPU (build/pf/mm and build/pf/lcmm, extracted core). The same deck of sample 1
with the default solver found the operating point by true gmin stepping and
ended normally (scratch copy of build/pf/mm/spec/modulator/tt_sample_1). The
two decks that run the mismatch rows therefore keep the default solver, and a
Tcl test holds the split.

Operating point lost in mismatch samples
----------------------------------------

With the current-steering trim, the operating point of 7 of the 16 mismatch
samples of the modulator bench (samples 2, 10, 11 and 13 to 16) and 6 of the
LO-chain bench (3, 10, 11 and 13 to 15) fails every gmin and source step, and
ngspice falls back to a transient op, which took up to 27 minutes of wall time
under the load of the sign-off run for the samples that ended; four modulator
samples (10 and 14 to 16) and three LO-chain samples (10, 14 and 15) outran
the benches' 30 minutes (clean-clone CI run on b3655c6), so the four mismatch
rows gave no value. The LO-chain deck of sample 3 loses its
operating point on the inverter-trim design too (scratch copy of that sample's
deck with the cells of that design), and without the core, without the reset
drive, without the divider or without the master latch's initial condition
alike, so the hard part lies in the LO buffer. More iterations, more gmin or
source steps, a larger gmin, a shunt on every node and nodesets on the replica
latch, the duty loop's nodes and its timer did not help it. A nodeset on the
divider's slave latch let samples 14 and 16 of the modulator bench converge, but
moved the failure to samples 2, 3 and 10 to 13 (build/mm3), and was not kept.
Both benches' time-outs are now 20 minutes, 60 with the run's patience, which
has not been run in CI; the cause is not found.


Model defaults left behind by the circuit
-----------------------------------------

The model's default terms had been typed in from a model record made before the
reset devices and the current-steering trim, and were never refreshed. Driven
with the single-sideband tone at tt and code 3, the model as shipped read 52.29
dBc of image rejection against 62.12 dBc on the whole modulator with the master
LO as the duty loop sets it, 9.84 dB apart (model bench, extracted core,
build/model-terms before its terms were written). The model bench did not show
it, because its 49 % comparison takes the model's terms from the same run. The
bench now also holds the shipped defaults against that run (row
model_shipped), and ``make model-terms`` writes the defaults from the bench.

Block runs at the duty loop's master LO first did not reproduce the transistors
either, because the image there sits near 62 dBc, where effects far below the
49 % case's image matter:

- One quarter stepped 150 mV at a time, each run referred to its own I
  top-gate LO: 58.09 dBc (build/m/nominal).
- Each axis stepped differentially, so that the total current stays as in the
  tone: 57.01 dBc (build/m2/nominal).
- The same runs referred to the master LO: 58.87 dBc. The top-gate LO moves
  0.033 deg between an I run and a Q run, as its gates' load follows the core's
  currents, while the master LO moves 0.0004 deg.
- Half the maximum time step, or a window 35 ns later: 59.17 and 59.09 dBc
  (scratch copies of the conversion decks).
- Steps of 75 mV in place of 150 mV: 61.44 dBc (scratch copies).

The last case showed the cause. Each axis's conversion bends with current, by
about 0.4 deg between the two step sizes, and the I and Q bends differ, so a
single step size carries the bend into the image term. The bench now steps
every axis by both sizes and fits the linear and cubic terms, which gives 62.39
dBc against 62.12 dBc (build/m3/nominal) and, at 49 %, 38.10 dBc against 37.84
dBc. The cubic term from the same fit reads -51.95 dBc of counter-IM3 against
-60.22 dBc on transistors, in place of -78.15 dBc from the transconductors'
DC cubic alone.
