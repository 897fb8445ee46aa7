Records
=======

These runs are too long for CI or stand outside it. Each is a make target, and
each figure names the run that made it. Every run here is on the extracted core,
with the other blocks as schematics, frozen code 3.

One chain with the current-steering trim
----------------------------------------

The LO half alone, odel_lo with the core as gate load and no baseband, run with
the LO-chain deck once for each code (extracted core, the LO blocks as
schematics, scratch decks in build/explore/cml of the working tree of this
change, folders out/fin/CORNER/cN). Steps and positions are those of the Q-phase
top-gate crossing against the master-LO crossing, on a die without skew. The
copy's swing is the differential peak of the copy's second loaded stage, against
that of the divider's last trimmed stage at code 3.

.. list-table::
   :header-rows: 1

   * - corner
     - steps, codes 0 to 7 (ps)
     - code 3 after the crossing (ps)
     - copy's stage, divider's stage (V)
     - master-LO duty error (ps)
   * - tt
     - 43.0, 43.0, 45.7, 42.0, 42.1, 46.6, 44.7
     - 148.0
     - 0.187, 0.235
     - 0.24
   * - ss_cold
     - 46.1, 46.0, 48.8, 55.5, 45.1, 50.0, 47.8
     - 152.9
     - 0.170, 0.219
     - 0.01
   * - ss_hot
     - 58.8, 50.1, 63.9, 49.5, 58.3, 52.0, 61.9
     - 170.4
     - 0.150, 0.251
     - 0.28
   * - ff_cold
     - 31.9, 34.0, 33.1, 30.1, 31.2, 37.0, 32.5
     - 133.7
     - 0.199, 0.216
     - 0.18
   * - ff_hot
     - 42.2, 39.2, 44.9, 31.8, 41.9, 41.7, 43.8
     - 148.3
     - 0.199, 0.252
     - 0.45

The frozen code sits within 5 ps of its tt position at ss_cold and more than
100 ps from either crossing at every corner. At ss_hot the copy's loaded stages
settle less within the 273 ps half period of the master LO than the divider's
do within theirs, so the copy lags less and the frozen code moves 22 ps later.
The LO buffer and divider draw 6.92 mA at tt (currents bench, build/pf/cur).

Trim bench on the current-steering trim
---------------------------------------

The trim units now sit on current-steering stages after each latch, and the
master-LO copy repeats those stages with the three units of code 3. Figures
from ``signoff sim signoff/odel.toml trim`` on the extracted core, frozen code
3 (run folders build/t14_tt and build/t14_ss_cold). Positions are those of the
skewed die's top-gate crossings, after the master-LO crossing that opens their
half period and before the one that closes it; the I phase carries the bench's
skew.

.. list-table::
   :header-rows: 1

   * - corner
     - steps (ps)
     - codes 0 to 7, skewed die (dBc)
     - code 2 / 3 / 4, Q phase after, I phase before (ps)
     - clean die, codes 2 / 3 / 4 (dBc)
     - leakage, codes 2 / 3 / 4
     - window, pick
   * - tt
     - 41.39 to 46.87
     - 38.82, 72.14, 69.11, 64.70, 64.64, 64.33, 49.75, 32.03
     - 102.5 / 147.9 / 190.3 after, 160.0 / 114.5 / 72.0 before
     - 62.72 / 62.12 / 61.97
     - 1.29 / 0.82 / 0.92 %
     - 7.50 dB, code 1
   * - ss_cold
     - 44.56 to 56.04
     - 28.61, 48.53, 66.66, 70.59, 63.71, 49.99, 38.45, 18.64
     - 103.8 / 152.3 / 208.3 after, 149.9 / 101.5 / 44.7 before
     - 59.06 / 60.78 / 66.22
     - 1.75 / 1.13 / 0.95 %
     - 6.88 dB, code 3

The largest step at ss_cold holds the 57 ps of its row, and the steps at tt lie
within 40 to 50 ps. The window still fails at both corners, because a code next
to it reads a cancellation peak (code 1 at tt, 59 ps after the crossing, and
code 3 at ss_cold). The earlier sweeps of this change, each in the design notes:

.. list-table::
   :header-rows: 1

   * - run
     - copy, reset tap
     - window tt / ss_cold (dB)
     - pick at tt
     - leakage tt / ss_cold
     - largest step at ss_cold (ps)
   * - build/t10_*
     - 2.35 units, converter output
     - 2.81 / not measured
     - code 3
     - 0.71 % / not measured
     - not measured
   * - build/t11_*
     - 2.35 units, inverter
     - 3.97 / 1.42
     - code 2
     - 1.44 / 3.44 %
     - 53.08
   * - build/t12_*
     - 3 units, inverter
     - 4.00 / 6.05
     - code 5
     - 1.22 / 1.48 %
     - 52.95
   * - build/t13_*
     - 2.65 units, inverter, tails of 94 uA
     - 12.09 / 5.41
     - code 5
     - 1.30 / 1.59 %
     - 54.58
   * - build/pf/trim_*
     - 3 units, inverter, reset-line bias of its own, 75 kohm loop injection
     - 8.11 / 7.95
     - code 1
     - 1.35 / 1.92 %
     - 57.24
   * - build/t14_*
     - as build/pf, units 1.5 % smaller
     - 7.50 / 6.88
     - code 1
     - 1.29 / 1.75 %
     - 56.04

At ss_cold in build/t10 every run failed the settling check of the post (the
top gates moved 10 mV across the window), so no figure was measured there.
The sections below are records of the inverter-trim design, whose trim units
sat on CMOS stages.

Trim sweep over the corners
---------------------------

``make trim-corners`` runs the trim bench (eight codes on a die with about 11 ps
of divider I/Q skew, added on the predriver outputs of the divider's I drive) at
each locked corner. Image rejection in dBc by code, from ``signoff sim
signoff/odel.toml trim --corner tt`` and ``--corner ss_cold`` on the design before
the reset devices and the duty-loop hold
(run folders build/s2trimtt and build/s2trim):

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 31.0
     - 43.0
     - 55.9
     - 61.1
     - 55.0
     - 55.6
     - 56.3
     - 25.0
   * - ss_cold
     - 14.8
     - 21.7
     - 41.8
     - 63.1
     - 76.8
     - 34.1
     - 14.8
     - 15.4
   * - ss_hot
     - 17.1
     - 23.3
     - 40.4
     - 56.8
     - 60.5
     - 44.4
     - 17.1
     - 15.7
   * - ff_cold
     - 57.9
     - 56.5
     - 55.6
     - 51.6
     - 50.2
     - 50.7
     - 49.8
     - 51.3
   * - ff_hot
     - 44.8
     - 52.7
     - 58.7
     - 56.6
     - 54.7
     - 52.9
     - 51.9
     - 53.5

At tt the window procedure finds the edges at codes 2.42 and 3.50 and picks code
3, the frozen code; the steps are 41.3 to 49.0 ps. At ss_cold it finds 3.78 and
4.07 and picks code 4; the steps are 72.3 to 83.5 ps. The trim_window row reads
6.01 dB at tt and 35.0 dB at ss_cold against 3 dB, unmet (see the design notes,
Trim window on the skewed die). Every code between 2 and 6 at tt and between 2 and
4 at ss_cold keeps the image rejection above 40 dBc. At ss_hot (``make trim-corners``, run
folder build/trim-corners/ss_hot) the steps are 65.1 to 87.1 ps and the procedure
would pick code 4; at ff_cold the steps are 26.0 to 30.3 ps, every code reads
49.8 dBc or more, and the window runs off the low end of the range (clipped low,
code 1). The frozen code 3 gives 56.8 dBc at ss_hot and 51.6 dBc at ff_cold. At ff_hot
(``make trim-corners``, run folder build/trim-corners/ff_hot, 4 min 41 s of wall
time with eight runs at once) the steps are 25.1 to 37.8 ps, the procedure finds
the edges at codes 1.50 and 3.48 and picks code 2 (58.7 dBc), and the frozen code 3
reads 56.6 dBc; the window loss reads 4.0 dB there. Every code from 1 to 7 keeps
the image rejection above 50 dBc at ff_hot, and the edge margin falls to 9.1 ps
at code 7. The specification holds the trim window at tt and ss_cold and the
project's step and frozen-code rows at tt; the figures at the other corners are
records.

On this version, with the reset devices, the duty-loop hold and the loop
capacitance between the loop nodes, the sweep at the five corners reads as
below (extracted core; tt and ss_cold from ``signoff sim signoff/odel.toml trim``
in build/trim_tt and build/trim_ss_cold, the other three from ``make
trim-corners``'s command for each corner in build/trim-corners/CORNER). Image
rejection in dBc by code on the skewed die:

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 27.2
     - 48.8
     - 55.6
     - 55.4
     - 55.0
     - 55.8
     - 58.0
     - 38.7
   * - ss_cold
     - 13.6
     - 17.6
     - 46.8
     - 49.7
     - 51.2
     - 42.1
     - 15.5
     - 14.2
   * - ss_hot
     - 14.6
     - 22.0
     - 47.8
     - 58.0
     - 54.8
     - 46.7
     - 18.8
     - 14.2
   * - ff_cold
     - 55.0
     - 56.8
     - 57.9
     - 61.4
     - 62.0
     - 60.6
     - 58.8
     - 62.3
   * - ff_hot
     - 50.7
     - 69.9
     - 68.9
     - 63.2
     - 61.3
     - 60.7
     - 58.9
     - 60.8

and at the frozen code and its neighbours, codes 2 / 3 / 4:

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps
     - Window, pick, loss
     - b0
     - b1
     - Leakage
   * - tt
     - 41.4 to 49.0 ps
     - 1.91 to 6.16, code 4, 2.98 dB
     - 0.65 / 0.71 / 0.71 ps
     - 0.126 / 0.129 / 0.097 ps
     - 1.15 / 1.20 / 0.90 %
   * - ss_cold
     - 72.2 to 83.6 ps
     - 2.49 to 4.33, code 3, 4.44 dB
     - 1.02 / 1.23 / 1.17 ps
     - 1.24 / 0.13 / 0.21 ps
     - 6.21 / 0.68 / 1.07 %
   * - ss_hot
     - 65.1 to 87.6 ps
     - 2.70 to 3.96, code 3, 10.14 dB
     - 0.74 / 1.23 / 1.35 ps
     - 2.00 / 0.79 / 0.73 ps
     - 10.94 / 4.43 / 4.05 %
   * - ff_cold
     - 25.8 to 30.2 ps
     - 6.13 to 7.00 (clipped high), code 7, 4.41 dB
     - 0.38 / 0.35 / 0.33 ps
     - 0.064 / 0.056 / 0.129 ps
     - 0.91 / 0.87 / 1.92 %
   * - ff_hot
     - 25.5 to 37.4 ps
     - 0.84 to 2.34, code 2, 8.65 dB
     - 0.31 / 0.38 / 0.45 ps
     - 0.185 / 0.149 / 0.167 ps
     - 2.55 / 2.09 / 2.29 %

The skew is about 11 ps at tt, 19 to 20 ps at the slow corners and 6 to 7 ps at
the fast ones, since the added capacitance follows device strength. At ss_hot
the reset devices hold the leak least: code 3 leaks 4.43 % there against 0.68 %
at ss_cold, and code 2, 64 ps after the master-LO crossing, 10.94 %. At the fast
corners every code from 1 to 7 keeps the image rejection above 55 dBc and the
curve is flat within 11 dB, so the 3 dB window rests on its one or two best codes
and the pick wanders (code 7 at ff_cold, code 2 at ff_hot). The specification
holds the trim window at tt and ss_cold only; the other corners are records.
The three corners of ``make trim-corners`` took 15, 18 and 14 minutes of wall
time (ss_hot, ff_cold, ff_hot) with eight runs at once, the datasheet's
modulator and QPSK runs beside the first two.

Trim sweep with the reset devices
---------------------------------

The trim bench now also runs a die without skew at the frozen code and its two
neighbours, and prints every code's image as a phasor against the wanted tone.
b0 is the clean die's image and b1 what the skew adds to it, each given as the
I/Q timing whose own image it equals. The skew leakage is \|b1\| over the image
that the same skew gives without retiming. Figures from ``signoff sim
signoff/odel.toml trim`` on the extracted core (run folders build/trim_tt and
build/trim_ss_cold, the design of this version, with the duty loop's capacitance
between its two loop nodes; build/v9/trim_tt and build/v9/trim_ss_cold, the
reset devices with the loop capacitance to VSS; build/trim_base_tt, the design
before the reset devices):

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Top edge after the master-LO crossing
     - Skewed die
     - Clean die
     - b0
     - b1
     - Leakage
   * - tt, before
     - 2 / 3 / 4
     - 100 / 143 / 192 ps
     - 57.60 / 61.99 / 55.34 dBc
     - 53.95 / 52.47 / 51.72 dBc
     - 0.70 / 0.83 / 0.90 ps
     - 1.14 / 0.78 / 0.51 ps
     - 10.47 / 7.21 / 4.70 %
   * - tt, loop capacitance to VSS
     - 2 / 3 / 4
     - 89 / 132 / 181 ps
     - 53.77 / 53.71 / 53.51 dBc
     - 52.97 / 52.42 / 52.51 dBc
     - 0.78 / 0.83 / 0.82 ps
     - 0.136 / 0.131 / 0.096 ps
     - 1.25 / 1.22 / 0.88 %
   * - ss_cold, loop capacitance to VSS
     - 2 / 3 / 4
     - 54 / 136 / 208 ps
     - 47.64 / 51.80 / 53.67 dBc
     - 52.63 / 51.00 / 51.25 dBc
     - 0.81 / 0.98 / 0.95 ps
     - 1.08 / 0.12 / 0.23 ps
     - 5.42 / 0.62 / 1.18 %
   * - tt, this version
     - 2 / 3 / 4
     - 89 / 132 / 181 ps
     - 55.63 / 55.40 / 55.03 dBc
     - 54.63 / 53.85 / 53.82 dBc
     - 0.65 / 0.71 / 0.71 ps
     - 0.126 / 0.129 / 0.097 ps
     - 1.15 / 1.20 / 0.90 %
   * - ss_cold, this version
     - 2 / 3 / 4
     - 53 / 135 / 208 ps
     - 46.75 / 49.66 / 51.19 dBc
     - 50.67 / 49.07 / 49.48 dBc
     - 1.02 / 1.23 / 1.17 ps
     - 1.24 / 0.13 / 0.21 ps
     - 6.21 / 0.68 / 1.07 %

The top edge is the Q edge, which carries no skew. With the loop capacitance
to VSS, the divider edge dropped out of codes 2 to 5 at tt, which read 53.5 to
54.3 dBc on the skewed die, but code 6, whose I and Q edges fall 7 ps after and
4 ps before the next master-LO crossing, read 58.8 dBc. The window procedure
took it as best and picked code 6 (window loss 5.29 dB, frozen-code error 3).
At ss_cold the steps were 72.3 to 83.4 ps, code 2 sat 54 ps after the crossing,
and the procedure picked code 3 with a window loss of 6.03 dB (31.19 dB before).

In this version the duty loop's common mode no longer drifts through the window
(design notes, Duty-loop nodes drift together after the hold). At tt codes 2 to
5 read 55.03 to 55.81 dBc and code 6 58.01 dBc, so the 3 dB window runs from
code 1.91 to 6.16 and the procedure picks code 4, with a window loss of 2.98 dB:
trim_window is met at tt, by 0.02 dB, and the frozen-code error is 1. At ss_cold
the clean die's own image is now read at its settled value, 49.07 dBc at code 3
against 51.00 dBc in a window that opened while the loop nodes still moved, and
the procedure picks code 3 with a window loss of 4.44 dB, unmet. The steps are
41.38 to 49.00 ps at tt and 72.19 to 83.55 ps at ss_cold.

Half the maximum time step
~~~~~~~~~~~~~~~~~~~~~~~~~~

The frozen code and its neighbours at tt were rerun at half the maximum time
step (trim_half_step in benches/records.toml, extracted core, run folder
build/rec_half_tt). The skewed die read 54.38, 54.16 and 54.13 dBc at codes 2, 3
and 4, which is 0.61, 0.45 and 0.62 dB above the sweep at the full step, so
codes 2 and 4 move by a little more than the 0.5 dB that the review asks for.
b1 kept its size and phase (0.137, 0.120 and 0.095 ps at -102, -135 and -149
degrees), and the leakage read 1.24, 1.09 and 0.86 %. The leakage at tt is
therefore a property of the circuit and not of the time step.

With the window started 10 ns later (trim_late_window, extracted core, run
folder build/rec_late_tt) the skewed die read 56.11, 55.89 and 55.65 dBc at codes
2, 3 and 4, 2.3 dB above the sweep, against the 0.5 dB that the review asks
for. b1 stayed at 0.134, 0.130 and 0.095 ps and the leakage at 1.22, 1.21 and
0.88 %, but b0 fell from 0.78 to 0.63 ps at code 2, so the clean die's own image
is still settling when the sweep's window opens at 25 ns, although the top gates
move by less than the modulator post allows. The phase of every image turns by
about 100 degrees, which is the later window's own reference.

At ss_cold (build/rec_half_ss_cold and build/rec_late_ss_cold, extracted core)
half the step moved codes 2, 3 and 4 by 0.64, 0.11 and 0.07 dB (48.28, 51.91
and 53.74 dBc) with leakage of 4.70, 0.69 and 1.23 %. The window 10 ns later
read 49.11, 48.39 and 49.56 dBc, 1.5 dB above and 3.4 and 4.1 dB below the
sweep. b1 again kept its size (1.09, 0.12 and 0.23 ps, leakage 5.47, 0.63 and
1.16 %), while b0 grew from 0.98 to 1.39 ps at code 3, so the clean die's image
drifts further at ss_cold than at tt.

These four records were run again on this version with ``make trim-records``
(extracted core, run folders build/trim-records/tt-trim_half_step,
tt-trim_late_window, ss_cold-trim_half_step and ss_cold-trim_late_window),
against the sweeps in build/trim_tt and build/trim_ss_cold. Skewed die, codes 2,
3 and 4, in dBc:

.. list-table::
   :header-rows: 1

   * - Run
     - Sweep
     - Half the step
     - Window 10 ns later
   * - tt
     - 55.63 / 55.40 / 55.03
     - 56.22 / 55.79 / 55.62 (+0.59 / +0.39 / +0.59)
     - 55.39 / 55.16 / 54.78 (-0.24 / -0.24 / -0.25)
   * - ss_cold
     - 46.75 / 49.66 / 51.19
     - 47.16 / 49.76 / 51.27 (+0.41 / +0.10 / +0.08)
     - 46.83 / 49.45 / 50.95 (+0.08 / -0.21 / -0.24)

The later window now moves no code by more than 0.25 dB at either corner, and
b0 keeps its size (0.66, 0.72 and 0.73 ps at tt, 1.01, 1.25 and 1.19 ps at
ss_cold). Half the step stays within 0.5 dB at ss_cold but moves codes 2 and 4
at tt by 0.59 dB, because the clean die's image itself moves by 0.42 to 0.51 dB
(b0 0.613 against 0.645 ps at code 2), while b1 and the leakage hold (1.15,
1.07 and 0.88 %). That remainder is the time step's, and it stays pending as
trim_time_step.

Crossed corners
---------------

``make crossed`` runs the short benches (modulator, LO chain, duty loop,
stability, start-up, power-down) at the crossings that the specification's ranges
allow and the locked corners leave out. Its configuration, benches/crossed.toml,
includes the sign-off configuration and adds four corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ff_hot_rhigh
     - ff
     - 1.98 V
     - 125 C
     - high
   * - ss_cold_rlow
     - ss
     - 1.62 V
     - -40 C
     - low

Before the repairs of this version the stack left saturation at three of them
(schematic, the first cut's decks rerun at the crossings): the gm device by 3 mV
at ss_cold_rlow, the master-LO pair by 24 mV at ff_hot_lv and the top pairs by
68 mV at ff_hot_rhigh. During the repairs the op-amp input pair left saturation at
ff_hot_lv (61 mV, counter-IM3 -38.5 dBc) and was mended. The design before the
reset devices and the duty-loop hold, from ``make crossed`` (run folders build/crossed, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Headroom
     - Image rejection
     - Output power
     - Counter-IM3
     - Phase margin
     - Start-up
     - Duty loop start-up, margin read in 20 ns
     - Power-down
   * - ss_cold_hv
     - 251.5 mV
     - 49.9 dBc
     - -14.8 dBm
     - -58.1 dBc
     - 58.8 deg
     - 6.3 ns
     - 19.1 ns
     - 0.08 uA
   * - ff_hot_lv
     - 79.9 mV
     - 51.0 dBc
     - -13.0 dBm
     - -60.0 dBc
     - 49.3 deg
     - 13.6 ns
     - 20.2 ns
     - 20.4 uA
   * - ff_hot_rhigh
     - 116.0 mV
     - 50.3 dBc
     - -15.7 dBm
     - -64.3 dBc
     - 60.5 deg
     - 12.5 ns
     - 24.0 ns
     - 41.8 uA
   * - ss_cold_rlow
     - 29.2 mV
     - 53.9 dBc
     - -11.6 dBm
     - -63.2 dBc
     - 60.5 deg
     - 8.2 ns
     - 18.6 ns
     - 0.01 uA

Every device of the stack stays saturated at the four crossings, and every row of
the modulator, stability, start-up and LO-chain benches holds there (edge margin
111.3 ps or more, master-LO duty 0.99 ps or less). The duty loop's start-up misses
its 20 ns at ff_hot_lv and ff_hot_rhigh, as it does at ss_cold and ss_hot. The
power-down current at the fast hot crossings is leakage, and the row holds it at
tt only.

With the duty-loop hold and the crossed loop amplifiers, the duty-loop bench alone
was rerun at the crossings (``signoff sim benches/crossed.toml dutyloop``,
extracted core, before the reset devices): start-up 11.5 ns at ss_cold_hv, 14.8 ns
at ff_hot_lv, 7.1 ns at ff_hot_rhigh and 18.6 ns at ss_cold_rlow. Read from the
overshoot in the 20 ns after the step, the step response gave 61.7 to 70.5 deg
of margin; that window ends before the loop settles at the slow corners (see
Duty-loop step response below).

``make crossed`` on this version, with the reset devices and the duty loop's
capacitance between its loop nodes (run folders build/crossed/CORNER, extracted
core; the power-down figure at ss_cold_rlow from the rerun of that bench alone,
build/crossed/ss_cold_rlow_pd, after the power-down bench declared its figure
printed in uA, which the tool had taken for a wrong unit at 0.009 uA):

.. list-table::
   :header-rows: 1

   * - Corner
     - Headroom
     - Image rejection
     - Output power
     - Counter-IM3
     - Power
     - Phase margin
     - Start-up
     - Duty loop start-up, margin read in 20 ns
     - Power-down
   * - ss_cold_hv
     - 254.0 mV
     - 45.2 dBc
     - -15.2 dBm
     - -54.0 dBc
     - 27.6 mW
     - 58.4 deg
     - 6.3 ns
     - 7.1 ns, 63.5 deg
     - 0.08 uA
   * - ff_hot_lv
     - 82.3 mV
     - 56.0 dBc
     - -13.9 dBm
     - -62.5 dBc
     - 21.7 mW
     - 49.1 deg
     - 12.8 ns
     - 6.6 ns, 69.7 deg
     - 26.2 uA
   * - ff_hot_rhigh
     - 117.4 mV
     - 51.9 dBc
     - -16.5 dBm
     - -56.9 dBc
     - 29.9 mW
     - 60.3 deg
     - 11.2 ns
     - 7.1 ns, 62.2 deg
     - 50.7 uA
   * - ss_cold_rlow
     - 26.9 mV
     - 49.1 dBc
     - -11.9 dBm
     - -58.5 dBc
     - 20.6 mW
     - 60.4 deg
     - 8.4 ns
     - 8.7 ns, 56.3 deg
     - 0.009 uA

Every row of the modulator, stability, start-up, duty-loop and LO-chain benches
holds at the four crossings (edge margin 112.8 ps or more, master-LO duty 0.40 ps
or less, skew 0.89 ps or less), and the duty loop now starts within 8.7 ns at
each. The power at ff_hot_rhigh, 29.9 mW, is within 0.1 mW of the 30 mW limit.
The power-down current at the fast hot crossings is leakage, which the stretch
row powerdown_corners misses there (pending as powerdown_corners_hot); make
crossed therefore exits 1 at ff_hot_lv and ff_hot_rhigh.

With the drive chains' footers, which open in power-down, the power-down bench
alone was rerun at the two fast hot crossings (``signoff sim benches/crossed.toml
powerdown``, extracted core, the first version of the footers at 200 um, run
folders build/g_pdx_ff_hot_lv and build/g_pdx_ff_hot_rhigh): 1.33 uA at
ff_hot_lv and 2.37 uA at ff_hot_rhigh, against 26.2 and 50.7 uA above. The other
benches of ``make crossed`` were not rerun on the footer version. In a fresh
clone of 233178f with an empty HOME, ``make powerdown`` builds the core and exits
0 with -0.005 uA at tt (extracted core).

Duty-loop step response
-----------------------

The duty-loop bench ends its run 20 ns after its 2 uA step and takes the final
value from the last periods of the run. The same deck run to 150 ns and read
with the bench's own post (scratch copies of the bench's decks with only the
stop time changed, build/dl_long_CORNER, extracted core, this design) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cut at 50 ns (the bench)
     - Run to 150 ns
   * - tt
     - 4.1 % overshoot, 65.8 deg
     - 0.1 % overshoot, 73.6 deg
   * - ss_cold
     - 1.8 % overshoot, 69.4 deg
     - 12.7 % overshoot, 55.6 deg
   * - ss_hot
     - 2.9 % overshoot, 67.6 deg
     - 22.3 % overshoot, 45.9 deg

At the slow corners the 50 ns run ends before the loop settles, so the bench's
figure there is the overshoot within 20 ns of the step, not the loop's margin.
Run to 150 ns, ss_hot reads under the project's 50 deg bar (pending as
duty_loop_window). The start-up figures do not change with the longer run.

Mismatch yield
--------------

``make yield`` runs 100 fixed-seed mismatch samples at tt and 16 at ss_cold on the
extracted core (the other blocks as schematics, frozen code 3), then
benches/yield_stats.tcl writes one row a sample to doc/data/yield_tt.csv and
doc/data/yield_ss_cold.csv (generated files, made by that script from the run
folders build/yield/tt and build/yield/ss_cold). The 100 samples at tt took 57
minutes of wall time with eight runs at once, together with the 16 at ss_cold.

.. list-table::
   :header-rows: 1

   * - Run
     - Image rejection, worst
     - mean
     - sigma
     - Carrier, worst
     - mean
     - sigma
   * - tt, 100 samples
     - 38.93 dBc (sample 42)
     - 47.77 dBc
     - 6.65 dB
     - -30.66 dBc (sample 27)
     - -39.40 dBc
     - 5.61 dB
   * - ss_cold, 16 samples
     - 31.86 dBc (sample 4)
     - 42.07 dBc
     - 6.49 dB
     - -30.77 dBc (sample 1)
     - -37.06 dBc
     - 3.91 dB

Every sample meets the specification's limits (image rejection at least 30 dBc,
carrier at most -30 dBc), the worst by 8.9 dB and 0.66 dB at tt and by 1.86 dB and
0.77 dB at ss_cold. The aims of this version, 40 dBc and -36 dBc at the worst of
16, are missed: 6 of the 100 tt samples read below 40 dBc, all between 38.9 and
39.6 dBc, and 29 read above -36 dBc. Samples 1 to 16 of these read the same worst
figures as the 16-sample run of CI (39.0 dBc, sample 14, and -32.0 dBc, sample 1). The nominal runs in the same
folders read 51.22 dBc and -70.6 dBc at tt, 54.7 dBc and -71.2 dBc at ss_cold.

Model records
-------------

``make model-records`` runs the model bench at tt on the extracted core in three
more ways (run folders under build/model-records), and ``make model-terms`` runs
it with the master LO as the duty loop sets it (build/model-terms). Image
rejection of the whole modulator on transistors and of the model with its terms
from the same bench's block runs, at a 49 % master LO unless the run says
otherwise:

.. list-table::
   :header-rows: 1

   * - Run
     - Master-LO duty error
     - Transistors
     - Model
     - Difference
   * - model bench as CI runs it (build/model-ci/run)
     - -5.64 ps
     - 37.84 dBc
     - 38.10 dBc
     - 0.26 dB
   * - divider started in the other state (start_low)
     - -5.64 ps
     - 37.84 dBc
     - 38.10 dBc
     - 0.26 dB
   * - maximum time step halved to 5 ps (half_step)
     - -5.61 ps
     - 37.68 dBc
     - 37.94 dBc
     - 0.26 dB
   * - master LO as the duty loop sets it (build/model-terms)
     - -0.22 ps
     - 62.12 dBc
     - 62.39 dBc
     - 0.27 dB

The runs were made in the working tree with the current block runs (each axis
stepped differentially by 150 and 75 mV a side). The other start state gives
the same figures to the printed digit. Halving the maximum time step moves the transistors' image
rejection by 0.16 dB at 49 % and by 0.61 dB with the master LO as the duty loop
sets it (62.73 dBc), where the shipped default terms still read 0.34 dB from
the transistors. The terms of the run with the
master LO as the duty loop sets it are the model's default parameters.

LO start
--------

``make lo-start`` runs the modulator deck at tt on the extracted core with the
master-LO source starting at its crossing level, at +300 mV and at -300 mV, with
the master LO held at 49 % as in the model bench (run folder build/lo-start). It
reads 36.82, 36.95 and 36.72 dBc, a spread of 0.23 dB against the 0.5 dB allowed,
and every coupled gate passes the post's settling check. At a 50 % master LO the
same three starts read 52.47, 54.02 and 51.18 dBc (build/lo-start-50), where the
image is at the simulation's floor (see the design notes, LO start record near
the numerical floor).

Commands in a fresh clone
-------------------------

The README's commands were run one after another in a fresh clone of commit
51bcc8f, without a build folder: ``make typical`` (512 s), ``make stability``,
``make logic``, ``make qpsk``, ``make core-png``, ``make datasheet``, ``make
currents``, ``make powerdown`` and ``make startup`` (559 s) each ended with exit
status 0 and built the drawn core first where they simulate it. ``make model``
was run in the working tree after the change to the bench launcher (12 minutes,
run folder build/model, extracted core: model image rejection 35.80 dBc against
35.71 dBc on transistors). The long
commands (corners, mismatch, trim, core, crossed, yield, trim-corners,
trim-records, model-records, lo-start, flow, datasheet-data and test) were not
run in the fresh clone; ``make test`` runs in the clean-clone CI.

On this version, a fresh clone of commit f2da398 with an empty HOME and a bare
environment ran ``make typical`` (408 s, image rejection 53.84 dBc, the same as
CI) and ``make stability`` (31 s, 59.28 deg at tt), each with exit status 0; the
other commands were not rerun there. ``make crossed`` and the commands of ``make
trim-corners`` and ``make trim-records`` ran in the working tree (see above).
