Design review
=============

The architecture was reviewed against the specification before any circuit
existed, and a second set of cases was later worked through it by hand. Each
finding below was shown with a concrete failing case. The fix is the one built
into the design, and the last column names the test or run that covers it. The
figures in the failing cases are hand calculations on the architecture; the
measured figures of the covering runs are in the README. A run that is not built yet is marked pending, and stands in the sign-off
pending list under the same name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Only half of the current difference reaches a centre-tapped tank as
       differential voltage, so 400 ohm of load gave -18.4 dBm at tt and about
       -20 dBm at ss_hot.
     - high
     - The centre tap is counted in the budget. The load is tapped up by a series
       MIM capacitor on each side to 1.2 kohm differential, past the match, against
       2.3 kohm of loss in 50 nH at Q 8, so the core sees about 0.8 kohm. This gives
       up 1 dB of load power for 3 dB less swing, which the stack needs at 1.62 V.
     - ``tank`` bench (0.76 mA of current difference against the hand value of
       -14.3 dBm, row tank_pout), pout row at every corner.
   * - DR-2
     - With RF_P/RF_N at the core drains, a post that applies 100 ohm to the drain
       voltage reads 9 dB more power than the load receives.
     - high
     - RF_P/RF_N are the load side of the tap, the drains are the inner nets
       OUT_P/OUT_N, and the benches hang 100 ohm across RF_P/RF_N.
     - Known-answer tests of the spectrum post (a factor of 2 in pout fails them).
   * - DR-3
     - A die without skew has the same image rejection at every trim code, so a
       sweep reads numerical residue and the window procedure picks at random.
     - high
     - The trim bench adds kit capacitors on the I phase of the divider for about
       10 ps of I/Q skew. The window procedure fails on a sweep with no 3 dB edge
       and on a truncated or garbled log.
     - trim_window at tt and ss_cold, window procedure tests, edge_margin row.
   * - DR-4
     - A plain RC trim drifts by -28 % to +38 % over the corners, which moves the
       frozen code by about 150 ps, more than the whole clean window.
     - high
     - See DR-11. The quarter-period offset is made as phase, and every other delay
       of the divider path has a replica in the master-LO path.
     - trim_window at tt and ss_cold, edge_margin at every corner.
   * - DR-5
     - CML drivers with 60 ps edges on the four 0.3 pF top-gate nets need about
       5.5 mA each, and the macro reaches about 40 mW.
     - high
     - CMOS drivers through MIM coupling capacitors, whose swing is set by the
       capacitive divider with the gate load. Their delay sits inside the
       replicated path.
     - power row at tt, trim bench (every code's edge margin).
   * - DR-6
     - The carrier budget left out the master-LO pair offset, so the 16-sample run
       would fail about 38 % of the time.
     - medium
     - 2.8 mV or less per axis, so each quarter's op-amp offset and degeneration
       mismatch get 1.2 mV sigma. The degeneration resistor is 8 um wide.
     - carrier_mismatch row and the 100-sample run (make yield).
   * - DR-7
     - About 47 whole-modulator transients at 5 minutes each on the extracted core
       do not fit CI's 30 minutes on 8 cores.
     - medium
     - At most 25 ns of settling before the window, one thread a run, trim codes
       side by side, no baseband in the start-up run.
     - CPU time of the modulator run and CI wall time, recorded in the README.
   * - DR-8
     - An LO source that starts at one extreme charges the input coupling out of
       balance and skews the duty cycle while it settles.
     - medium
     - Every bench starts the LO at its crossing level, every coupling time
       constant is 7 ns or less, and the post fails when a coupled gate's average
       moves by more than 5 mV across the window.
     - Settling check in the modulator post, startup row, and the LO start record
       (``make lo-start``), which starts the master LO at its crossing level and at
       either extreme.
   * - DR-9
     - A one-quarter model run can land the divider in the other state and swap
       wanted and image, and the symmetric circuit's image sits at the numerical
       floor.
     - medium
     - Every bench sets the divider's start state with an initial condition on the
       master latch. The model comparison runs at a master-LO duty of 49 %, held
       at the core's gates by a bench load on the duty loop's sense node. Each
       quarter's conversion phase is taken against the I top-gate LO of its own
       run.
     - model_irr and model_image rows, and the model records (``make
       model-records``) with the other start state and at half the maximum time
       step.
   * - DR-10
     - A host that raises CSN after three bits leaves a shifted word, which clears
       EN or moves TRIM.
     - medium
     - A one-byte word, applied on the CSN rise only after exactly eight SCLK
       edges.
     - logic_bench (CSN raised after 0, 3, 7, 8 and 9 edges, every word, reset
       inside a word), logic_reset, and the planted seventh-edge fault.
   * - DR-11
     - The top-gate crossing belongs 137 ps after a master-LO edge. Using the other
       latch only moves it to 137 ps before an edge, so the two paths can never be
       matched to zero, and a replica cancels only the common part. With the
       plan's RC drifts the remaining 137 ps spreads by about 90 ps against the
       25 ps allowed.
     - high
     - The master LO is filtered to a near-sine and split in an RC-CR pair, whose
       two outputs are 90 degrees apart at 1.83 GHz whatever R and C are. The
       divider is clocked from the lagging output through a limiter, the
       master-LO gates are driven from the leading one through an identical
       limiter, a replica latch, converter, trim chain at code 3 and driver. At
       code 3 the top-gate crossing sits 140 to 142 ps after its master-LO
       crossing at every corner (modulator bench, schematic, sign-off run).
     - edge_margin at every corner, trim_window at tt and ss_cold.
   * - DR-12
     - One capacitor-loaded node cannot give seven trim steps of 40 ps, because a
       single pole lags at most 273 ps at 915 MHz and its steps shrink toward code
       7. The trim_window row does not see small steps.
     - high
     - The binary trim is spread over separately buffered CMOS stages outside the
       latch loop, one unit on each of several nodes, so every step is linear in
       its load.
     - Rows trim_step_min and trim_step_max (40 to 50 ps at tt).
   * - DR-13
     - Nothing tied the frozen code to the code that the trim procedure picks, so a
       hand-picked code could pass slow-cold while production dies, trimmed by the
       procedure, fail it.
     - high
     - The trim bench compares the code chosen by the window procedure on the
       skewed die at tt with the frozen code, and every corner runs that code.
     - Row trim_frozen at tt.
   * - DR-14
     - In the 16-sample mismatch run the worst image rejection was 31.6 dBc. The
       master-LO high time was off half a period by -5.9 to +3.7 ps and explained
       about 60 % of the image power; skew between the two master-LO gates
       explained most of the rest.
     - high
     - A duty-cycle loop senses both master-LO driver outputs and trims the
       positive converter's bias; the converters of both sides and of the divider
       drives have the same input network; weak keepers hold the two sides of each
       drive chain together; the master-LO coupling is 52 fF for more steering on
       the drawn core. Worst of 16 on the extracted core: 38.8 dBc, short of the
       40 dBc aim.
     - irr_mismatch; the LO-chain bench's lo2_duty and lo2_skew rows at every
       corner and in mismatch; duty_loop_margin and duty_loop_startup; the
       swapped-sense fault; the 100-sample run (make yield).
   * - DR-15
     - The worst of 16 samples read -31.9 dBc of carrier, with the op-amp offset
       and the degeneration resistor's 0.39 % over their share.
     - high
     - Degeneration resistors of 16/18.5 um (about 0.15 %), an op-amp input pair
       of 300/0.8 with twice the tail current (offset sigma 1.17 mV from 1.70 mV),
       more master-LO swing. Worst of 16 on the extracted core: -34.1 dBc, short
       of the -36 dBc aim; the remaining carrier is shared by the op-amp offset
       and the master-LO pairs' threshold mismatch.
     - carrier_mismatch, stability at every corner, the 100-sample run.
   * - DR-16
     - With EN low the macro drew 0.78 mA at tt and 1.60 mA at ff_hot, the
       converters and inverters at their trip points and the gm gates floating.
     - high
     - Every converter has a header and a footer and rests at a rail, the
       replica latch is cut, the op-amps hold their PMOS bias at VDD and their
       outputs low.
     - Power-down bench, row powerdown (at most 10 uA at tt) and the
       powerdown_corners row at every corner, which gates since the drive
       chains' footers (2.43 uA at ff_hot, build/h_pd_ffh, extracted core);
       the planted fault footer_held_on closes the divider's footers in
       power-down and draws 2.2 to 5.6 mA.
   * - DR-17
     - The stack left saturation at ss_hot (gm device), at ff_hot (top pairs) and
       at three crossings.
     - high
     - Wider gm and master-LO devices, a master-LO bias moved down, a clamp on the
       top-gate bias that acts when the supply is high and the threshold low. All
       28 devices are read at every corner on shadow devices.
     - Row headroom at every corner on the extracted core; make crossed.
   * - DR-18
     - The modulator deck read @m probes of core devices, which fail once the core
       is extracted and renumbered.
     - high
     - Shadow devices of the bench copy each core device's terminal voltages
       from labelled nets; the core labels CS, TA and TB of every quarter.
     - Every modulator row on the extracted core in CI; the CPU time of the
       extracted run in the README.
   * - DR-19
     - Top-gate coupling into OUT_P and OUT_N must stay balanced in the drawn
       core, and extra routing divides down the coupled gate swings.
     - medium
     - Outputs shielded on both sides, every LO net crosses both outputs
       equally, LO nets drive their single gate rows without full-height tracks
       (about 51 fF each), the master-LO drains placed symmetrically about CS.
     - carrier_mismatch and pout on the extracted core, the core configuration's
       carrier row and its short-resistor fault.
   * - DR-20
     - The skew capacitors on the LOI gate nets also divided down the LOI swing.
     - medium
     - The skew sits on the predriver outputs of the divider's I drive, ahead of
       the coupling capacitors, about 11 ps at tt.
     - Trim bench at tt and ss_cold, make trim-corners.
   * - DR-21
     - The trim procedure read only the exact header code,irr_dbc.
     - low
     - The procedure finds both columns by name among any others, skips comment
       lines and names a missing column.
     - Window procedure tests with tester logs.
   * - DR-22
     - The LO-chain deck stood outside sign-off on a stand-in gate load.
     - low
     - A sign-off LO-chain bench drives the drawn core's gates and prints the
       master-LO duty error, skew and top-gate delays.
     - lo2_duty and lo2_skew at every corner and in mismatch, and the
       swapped-sense fault aimed at lo2_duty.

A second review was held once every part of the specification had been built.
Its cases were measured on copies of the trim and duty-loop decks, extracted core
and schematic blocks, one run folder a run. In these rows b0 is the complex image
(image bin over wanted bin) of a die without skew, and b1 the change that the trim
bench's divider skew adds at the same code. At 915.2 MHz, 1 ps of I/Q timing
gives an image of -50.8 dBc.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - At tt the skewed die read 57.6, 62.0 and 55.3 dBc at codes 2, 3 and 4,
       against 54.0, 52.5 and 51.7 dBc without skew. b1 (1.14, 0.78 and
       0.51 ps) lay 141 to 173 degrees from b0 (0.70, 0.83 and 0.90 ps), so code 3
       kept 35 % of b0 and the window row compared a cancellation peak with its
       neighbours. At ss_cold code 4 read 72.9 dBc, a near-exact cancellation. A
       3 dB window needs \|b1\| under about 0.17 \|b0\| at every code that can be
       best.
     - high
     - b1 is cut at its causes (DR-25, DR-26). The trim bench runs a clean die
       at the frozen code and its neighbours beside the eight skewed codes and
       prints every code's complex image, b0, b1 and the skew leakage. With the
       reset devices and the settled duty loop, codes 2 to 5 at tt sit on a
       plateau at b0 (55.0 to 55.8 dBc) and the peak has moved to code 6, which
       straddles the next master-LO crossing; the window reads 2.98 dB at tt,
       met, and 4.44 dB at ss_cold (trim bench, extracted core, build/trim_tt
       and build/trim_ss_cold). Moving every code a third of a step later moved
       the peak to code 5 (design notes).
     - trim_window at tt and ss_cold, project row skew_leakage.
   * - DR-24
     - At ss_cold a window started 10 ns later moved code 3 by 1.0 dB, because
       the duty loop was still 4 to 8 mV from its final value at 24 to 26 ns. At
       tt a half step, a tighter tolerance and a later window each moved the
       code-3 image by 13 to 18 dB less than the row can see.
     - medium
     - The duty loop settles before the window at every corner (DR-27). The
       loop nodes' common mode, which no loop sets, drifted for about 50 ns
       after the hold on 1 pF to VSS each and moved the wanted tone into the
       image bin; the loop capacitance now sits between the two nodes. The
       window 10 ns later then moves codes 2 to 4 by 0.25 dB or less at tt and
       ss_cold (2.3 and 4.1 dB before), and half the step by 0.41 dB or less
       at ss_cold. Pending: half the step moves codes 2 and 4 at tt by 0.59 dB
       (``make trim-records``, extracted core, build/trim-records, in the
       records).
     - Record of codes 2 to 4 at tt and ss_cold at half the maximum time step
       and with the window 10 ns later, each within 0.5 dB (``make
       trim-records``, in the records). Pending as trim_time_step.
   * - DR-25
     - A master-LO device that turns off leaves its drain to charge through the
       top device still on, in weak inversion, with a current near C nVt / t.
       The divider edge then commutates part of it, so 10.2, 7.0 and 4.6 % of
       the die's divider skew reached the output at codes 2, 3 and 4 at tt, and
       15 % at code 2 at ss_cold. About 86 fF of each drain's 135 to 150 fF is
       extracted wiring.
     - high
     - A reset device on every master-LO drain, from VDD, takes the released
       drain's charge. Its gate line follows the opposite master-LO phase and
       sits above the top-gate high, so the top pair carries only a small share.
     - Project row skew_leakage (at most 1 %) at tt and ss_cold, then
       trim_window.
   * - DR-26
     - Each trim unit was a MIM capacitor on a minimum inverter, so the step went
       as C VDD / I: 41 to 49 ps at tt, 72 to 84 ps at ss_cold, 26 to 30 ps at
       ff_cold. Codes 2 to 4 spanned 175 ps at ss_cold, against about 197 ps of
       usable half-period, and the early codes fell where the released-drain
       leak is largest.
     - high
     - Pending. Current-steering stages with n-diffusion loads and MIM units held
       the step at ss_cold on one chain, but in the whole macro they either
       shortened a step at tt or, with a stage per bit, stopped the master-LO
       copy from carrying 1.83 GHz at ss_cold. Trim stages starved from a
       delay lock held 50.8 to 54.7 ps at ss_cold but cut the step at tt to
       33.6 ps, raised the LO current to 8.10 mA and stopped at the fast
       corners (trim, currents and LO-chain benches, extracted core, in the
       design notes). The inverter trim stays.
     - Project row trim_step_ss_cold (largest step at ss_cold at most 57 ps),
       the step rows at tt, the sweeps of ``make trim-corners``. Pending as
       trim_step_ss_cold.
   * - DR-27
     - At ss_cold the duty loop integrated the LO chain's start-up kick and then
       unwound it: the sensed error was +119 mV at 6 ns and -4.2 mV at 26 ns, a
       start-up of 26.8 ns. The chain alone settles within 2 mV in 11.5 ns. The
       loop amplifier's tail sat in triode at the running common mode.
     - medium
     - A second amplifier with crossed inputs gives both converters the same
       bias network, so the chain's start-up no longer kicks the loop. The loop
       is held balanced while the chain starts, released by a timer of kit
       devices that counts running master LO. The amplifier tails still sit in
       triode at ss_cold, which both amplifiers now share. ``make crossed`` on
       this version reads a start-up of 8.7 ns or less at the four crossings
       (extracted core, build/crossed, in the records).
     - duty_loop_startup at every corner and at the crossings, with
       duty_loop_margin.
   * - DR-28
     - In a fresh clone ``make typical`` stopped because the drawn core had not
       been built, and so did the other targets that simulate transistors.
     - medium
     - Every target that simulates transistors builds the core first.
     - Each README command run in a fresh clone.
   * - DR-29
     - Over 100 samples at tt the worst carrier was -30.66 dBc, 29 samples lay
       above -36 dBc, and a Rayleigh fit put 0.8 % of dies over -30 dBc. The 16
       samples at ss_cold reached -30.77 dBc.
     - medium
     - Pending (production margins): the offset is to be cut at its largest
       contributors, keeping the phase margin, with the row untrimmed.
     - carrier_mismatch, ``make yield``. Pending as carrier_yield.
   * - DR-30
     - On a loaded machine CI's trim bench did not finish within its 20
       minutes, because the trim and model benches started eight to eleven runs
       each beside the benches of the sign-off run (30 to 38 runs on 8 cores).
     - high
     - The benches' own runs are held to the machine's cores, and the trim
       bench's time-out is 60 minutes. The first bound counted the cores with
       nproc, which under signoff answered the one thread that each run is
       given, so the benches' runs went one at a time and the model bench
       outran its 20 minutes in the clean-clone CI run of the reset-device
       design; the cores are now counted without that setting, and the model
       bench's time-out is 45 minutes. Pending (production margins): the runs
       of the whole sign-off run bounded together and its CPU time cut.
     - CI wall time at every landing. Pending as ci_under_load.
   * - DR-31
     - A master-LO copy without the seven trim inverters has three inversions
       from converter to driver, so the driver output is inverted against the
       converter and the duty loop, which raises the converter's bias when the
       driver averages high, runs away once its hold lets go (about 20 ps an
       edge by hand, against 2 ps of lo2_duty).
     - high
     - Each converter is followed by one untrimmed inverter, then the taper,
       predriver and driver, four inversions in the divider and in the copy.
     - lo2_duty at every corner (0.04 to 0.44 ps, LO-chain bench, build/pf/lc),
       duty_loop_startup (7.1 to 10.4 ns, build/pf/dl) and duty_loop_margin
       (63.4 to 69.0 deg, read in the bench's 20 ns window).
   * - DR-32
     - Without trim stages there is no tap from which a three-stage reset drive
       leads the master-LO drivers. A same-side tap on the converter output
       makes each reset line follow its own master-LO device, and an
       opposite-side tap has no timing lead.
     - high
     - The reset drive taps the inverter after the copy's converter, two stages
       to the reset line against three to the master-LO gates, and each divider
       inverter carries a dummy of the same stage. A tap on the converter
       output itself, tried first, did not toggle the reset drive at ss_cold,
       where that output swings 0.2 to 1.31 V (design notes).
     - skew_leakage at tt and ss_cold, pout at every corner (-16.88 dBm worst,
       ss_hot, build/pf/mod). Not built: the reset line's timing lead over the
       master-LO crossing is not printed by the LO-chain bench.
   * - DR-33
     - Current-steering delay left out of the copy would move the frozen code
       +74 to +91 ps at ss_hot and -56 to -76 ps at ff_cold (hand), because n
       diffusion gains about 16 % at 125 C and the MIM moves 18 % with the
       corner.
     - high
     - The copy repeats the divider's five current-steering stages with the
       same n-diffusion loads, the three units of code 3 and the four units it
       leaves off, spread in quarters over the four trimmed stages so they
       settle at 1.83 GHz. The frozen code then sits at 148.0 to 169.8 ps after
       the master-LO crossing over the five corners against 146.5 ps at tt
       (top-gate delay at code 3, LO-chain bench, build/pf/lc), inside the
       50 ps edge margin everywhere (102.5 ps worst, ss_hot). The copy's loaded
       stages reach about 80 % of the divider's swing at ss_hot and lag less,
       which moves the frozen code 22 ps later there.
     - edge_margin at every corner, td_loi and td_loq of the LO-chain bench,
       the five-corner trim sweep in the records.
   * - DR-34
     - At ss_cold the frozen code's lower neighbour sat 53 ps after a
       master-LO crossing in the released drain's tail, and eight codes span
       more than the half period, so some code always lies near a crossing,
       where the leak can cancel the clean die's image.
     - high
     - The steps hold at ss_cold and the frozen code's position with them
       (code 2 sits 101 to 104 ps after the crossing at tt and ss_cold, code 4
       65 to 82 ps before the next, on the Q phase). Pending: the reset line
       does not take the drain over sooner, the leakage reads 1.0 to 1.8 % at
       codes 2 to 4, and the codes next to the window still land where the
       leak cancels the clean image (70.6 dBc at code 3 at ss_cold, trim bench,
       build/t14_ss_cold), so the window compares a peak with its neighbours.
     - trim_window and skew_leakage at tt and ss_cold, with the positions
       printed by the trim bench. Pending as trim_window and skew_leakage.
   * - DR-35
     - Current-steering stages of 1.5 kohm and 0.3 mA, six a chain, would cost
       about 3.6 mA and take the LO buffer and divider to 8 to 10 mA (hand).
     - medium
     - Five stages a chain, four of 94 uA on 2.5 kohm (0.23 V) and an untrimmed
       last stage of 200 uA on 3 kohm, in three chains; the latches, which
       drive gates only, run at 0.2 mA. Six stages of 150 uA drew 8.12 mA
       (design notes). The LO buffer and divider draw 6.92 mA at tt.
     - lo_current at tt (build/pf/cur), power at tt (24.64 mW, build/pf/mod).
   * - DR-36
     - The window procedure picked code 4 at tt while the netlists held code 3.
     - high
     - Pending. On the current-steering trim the pick rests on which code
       lands on a cancellation peak near a crossing (code 1 or 5 at tt in
       three of the four sweeps of the design notes), so no copy load was
       found that makes the pick code 3 at tt; the netlists keep code 3, the
       pick at ss_cold.
     - trim_frozen at tt. Pending as trim_frozen.
   * - DR-37
     - The clean-clone CI of the inverter-trim design took 4971 s of the 7200 s
       a landing allows, with the trim bench at tt the longest path (about
       2340 s, its clean runs starting after its eight skewed ones).
     - high
     - The transient decks of nominal runs (trim, model, currents, duty
       loop, start-up, power-down, core) run on ngspice's KLU solver, which
       gave the modulator, LO-chain and trim figures to the printed digit at
       0.83 to 0.91 times the CPU time. The modulator and LO-chain decks keep
       the default solver, because under KLU the operating point of 6 of the
       16 mismatch samples failed and left them in a transient op for over 10
       minutes of CPU (design notes). The trim bench starts the runs of the
       frozen code and its neighbours first. Pending (production margins): the runs of
       the whole sign-off run bounded together.
     - CI wall time in the README. Pending as ci_under_load.
   * - DR-38
     - Sample 12 of the 16 read 34.16 dBc of image, 6.8 dB under the next
       worst, and over 100 samples the worst image was 32.06 dBc with the
       phasors spread twice as far along one axis as across it.
     - high
     - Traced on the inverter-trim design (design notes): the two reset lines'
       timing, set by the LO buffer's and the reset drive's own mismatch ahead
       of the keepers, acts as a master-LO duty error, 1021 ppm of image per ps
       of skew between them. Keepers between the two reset chains halve that
       skew in scratch decks but delay the lines 20 to 33 ps. Pending: the
       keepers with their delay made up inside the reset drive.
     - irr_mismatch, ``make yield``. Pending as mismatch_axis.
   * - DR-39
     - The model as shipped read 52.29 dBc of image against 62.12 dBc on
       transistors at tt.
     - high
     - Defaults written from the model bench, whose axes are stepped at two
       sizes.
     - model_shipped at tt.
   * - DR-40
     - Start-up assumed a charged mirror line, and the duty-loop margin came
       from a 20 ns window; run to 150 ns the loop reads 45.9 deg at ss_hot.
     - medium
     - Conditions stated in the documents. Pending as duty_loop_window.
     - startup, duty_loop_margin.
