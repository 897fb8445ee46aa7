# Odel

Odel is a 915 MHz quadrature upconverter macro for a sub-GHz IoT transmitter on
SKY130 (sky130A, 1.8 V devices, one supply of 1.62 to 1.98 V). It turns a
differential I/Q baseband into a single sideband on a tank that drives a 100 ohm
differential load, with image rejection of at least 30 dBc after one production
trim.

Odel is built on the retimed commutator. Each baseband current passes a pair
driven by the 1.83 GHz master LO and then one of two pairs driven by a
divide-by-two. A divider-driven pair changes state only while the master-LO
device below it is off, so every output edge is a master-LO edge, and divider
skew and jitter drop out. The I quarters commutate on the master LO's rising
edges and the Q quarters on its falling edges, so quadrature rests on the master
LO's duty cycle. The divider only has to land its edges inside a window, which a
three-bit trim sets once at typical.

```
            +------------------------- odel_rf --------------------------+
 BB_IP..QN -+-> odel_opamp x4 --gate--> odel_core --OUT_P/N--> odel_tank -+-> RF_P/RF_N -> 100 ohm
            |        ^ source sense <--  gm + res_high_po, master-LO pair,  |
            |                            two divider-driven pairs a quarter |
            +----------------------------------^----------^-----------------+
                                   LO2_P/LO2_N |          | LOI, LOQ (4 nets)
            +------------------------- odel_lo ----------------------------+
 LO_P/LO_N -+-> odel_lobuf (RC-CR split, --CK--> odel_div2 (CML latches,    |
            |   replica path, drivers)           trim chains, drivers) <----+- TRIM[2:0]
 IBIAS, EN -+-> odel_bias --> mirror line, master-LO gate bias              |
            |   odel_reset (from the master-LO chain) --> RST_A, RST_B      |
            +---------------------------------------------------------------+
```

## Results

The figures below come from the clean-clone `.ci/run` of commit b3655c6 (empty
HOME, idle 8-core machine, one ngspice thread a run, trim code frozen at 3):
the benches' own outputs in build/signoff/odel/spec of that clone, read while
and after its sign-off run went. That run did not pass: four of the 16
mismatch samples of the modulator bench and three of the LO-chain bench lost
their operating point and outran the 30-minute time-out, so irr_mismatch,
carrier_mismatch, lo2_duty_mismatch and lo2_skew_mismatch gave no value (see the
design notes, Operating point lost in mismatch samples). The time-outs of both
benches were then set to 20 minutes, 60 with the run's patience; no CI run has
been made on that change. The sign-off configuration ended SIGNOFF FAIL with
30 of 37 items met in 3908 s of its rows, and caught all four planted faults in
315 s; the whole `.ci/run` took 4385 s of wall time and exited 2. The core configuration
ended SIGNOFF PASS in that run (DRC, LVS, extraction, the core row and its
layout fault), with 195 Tcl tests passed. odel_core is the extracted layout
(capacitance only); the other blocks are schematics with junction areas and
estimated wire loads. The model and logic rows come from the model in
Verilator, the control register in Verilator and Icarus, and its routed
netlist in OpenROAD. The model rows and acpr are from later runs in the working
tree, with the model bench's current block runs and the default terms that
`make model-terms` wrote (`make model` at tt on the extracted core, the other
blocks as schematics, run folder build/model-ci/run; `make qpsk` on the model,
build/qpsk). The clean-clone `.ci/run` of commit 26b8aee, with these model
rows and the 60-minute bound on the mismatch samples, ended SIGNOFF OPEN and
exited 0 in 5385 s; six samples of each mismatch bench ran to that bound, so the
four mismatch rows again gave no value (signoff/pending).

| row | limit | figure | where |
| --- | --- | --- | --- |
| irr_typical | at least 30 dBc | 62.11 dBc | modulator, tt |
| irr | at least 30 dBc | 50.21 dBc worst at ss_hot (50.21 to 62.11 over the corners) | modulator, every corner |
| irr_mismatch | at least 30 dBc | 40.16 dBc worst of the 12 samples that ended; 4 samples gave no value | modulator, tt samples |
| trim_window | at most 3 dB | unmet: 7.50 dB at tt, 6.88 dB at ss_cold | trim, skewed die |
| pout | at least -18 dBm | -16.92 dBm worst at ss_hot (-16.92 to -12.04 over the corners) | modulator, every corner |
| carrier_mismatch | at most -30 dBc | -32.12 dBc worst of the 12 samples that ended; 4 samples gave no value | modulator, tt samples |
| cim3 | at most -35 dBc | -50.34 dBc worst at ff_cold | modulator, every corner |
| power | at most 30 mW | 24.65 mW | modulator, tt |
| stability | at least 45 deg | 48.9 deg worst at ff_hot | stability, every corner |
| headroom (project) | at least 0 mV | 55.9 mV worst at ss_hot | modulator, every corner |
| edge_margin (project) | at least 50 ps | 102.3 ps worst at ss_hot | modulator, every corner |
| edge_top, edge_lo2 (project) | at most 50 ps | 40.97 ps and 33.76 ps | modulator, ss_cold |
| trim_step_min, trim_step_max (project) | 40 to 50 ps | 41.39 ps and 46.87 ps | trim, tt |
| trim_step_ss_cold (project) | at most 57 ps | 56.04 ps | trim, ss_cold |
| trim_frozen (project) | 0 | unmet: 2, the procedure picks code 1 | trim, tt |
| skew_leakage (project) | at most 1 % | unmet: 1.29 % at tt, 1.75 % at ss_cold (both at code 2) | trim, clean and skewed die |
| lo_current (project) | at most 7 mA | 6.97 mA | currents, tt |
| reset_current (project) | at most 1.5 mA | 1.05 mA | currents, tt |
| powerdown, powerdown_corners (project) | at most 10 uA | 0.008 uA at tt; 2.46 uA worst at ff_hot | powerdown, tt and every corner |
| lo2_duty, lo2_skew (project) | at most 2 ps | 0.45 ps and 0.36 ps worst | LO chain, every corner |
| lo2_duty_mismatch, lo2_skew_mismatch (project) | at most 3.5 ps, 5 ps | 1.16 ps and 2.18 ps worst of the 13 samples that ended; 3 samples gave no value | LO chain, tt samples |
| duty_loop_startup, duty_loop_margin (project) | at most 20 ns, at least 50 deg | 10.38 ns; 65.8 deg worst as read from the overshoot in the 20 ns after the step, which at the slow corners ends before the loop settles | duty loop, every corner |
| startup | at most 100 ns | 20.70 ns worst at ss_hot, with the bias current flowing into IBIAS before the supply rises | startup, every corner |
| model_irr, model_image | within 2 dB, at least 30 dBc | 0.26 dB, 38.10 dBc | model, tt, master LO at 49 %, terms of the same run |
| model_shipped (project) | within 2 dB | 0.27 dB: 62.39 dBc against 62.12 dBc on transistors | model, tt, shipped default terms, master LO as the duty loop sets it |
| acpr (stretch) | at most -40 dBc | -88.46 dBc | qpsk, model |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic, Verilator and Icarus |
| flow_setup, flow_hold | at least 0 ns | 45.661 ns (slow corner), 0.220 ns (fast corner) | flow, routed control register |
| flow_violations | 0 | 0 | flow |
| carrier, core configuration | at most -30 dBc | met, SIGNOFF PASS | core bench, extracted core alone |

The trim figures are the same as those of the trim bench runs before CI
(`signoff sim signoff/odel.toml trim`, run folders build/t14_tt and
build/t14_ss_cold in the working tree of the change). The planted faults of the
sign-off configuration were rebased on this design; with the duty-pair fault the
LO-chain bench reads 1.1 to 3.2 ps over the corners, and with the footer fault
the macro draws 2.2 to 5.6 mA with EN low (scratch copies with each patch
applied, run before CI). The transient decks of nominal runs solve with ngspice's
KLU solver; the modulator and LO-chain decks, which run the mismatch samples,
keep the default solver.

The drawn core is 13,294 um2 with 2,420 fF of extracted wiring, 142 by 94 um
with the reset rows (core configuration, first CI run of this design). The
core's short-resistor fault was caught by the core row in this run.

The mismatch figures over 100 samples (`make yield`) in the records were made on
the design before the reset devices and the duty-loop hold, and have not been
made again: image rejection 38.93 dBc and carrier -30.66 dBc worst at tt.

On the design before the reset devices, one modulator run at tt on the extracted
core took 172 s of CPU on one thread on an idle machine (`signoff sim signoff/odel.toml modulator --corner tt --samples 0
-j 1` under /usr/bin/time, run folder build/cpu_tt), against a budget of 3
minutes. Headroom by device and the gate levels are in doc/operating_point.rst,
the trim sweeps, crossed corners, mismatch yield, model records and LO start in
doc/records.rst. The datasheet is doc/datasheet.rst.

## Blocks

| block | file | contents |
| --- | --- | --- |
| odel_opamp | spice/odel_opamp.spice | two-stage Miller op-amp with a 300/0.8 low-Vt PMOS input pair, one a quarter, closing the loop through the gm device; output held low and bias off in power-down |
| odel_core | spice/odel_core.spice, layout/core.tcl | four quarters: 120/0.25 gm device, 400 ohm res_high_po of 16/18.5 um, 30/0.15 master-LO pair, two 30/0.15 divider-driven pairs and a 30/0.15 reset device from VDD on each master-LO drain; drawn common-centroid in Magic |
| odel_lobuf | spice/odel_lobuf.spice | AC-coupled input, RC-CR split into two phases 90 degrees apart, limiters, replica latch, a copy of the divider's current-steering trim chain holding the three units of the frozen code 3 spread over its stages (odel_lobuf_trim), two master-LO drive chains (one subcircuit, odel_lobuf_drive, written once in the same file) with keepers and a footer that opens in power-down, duty-cycle loop on the driver outputs with two crossed amplifiers and its capacitance between the two loop nodes, held balanced by a timer while the chain starts |
| odel_reset | spice/odel_reset.spice | drivers of the two reset lines, tapped from the inverter after each converter of the master-LO copy and coupled onto the reset-line bias with more swing than the top gates, with a footer that opens in power-down |
| odel_div2 | spice/odel_div2.spice | CML master-slave divide-by-two at 0.2 mA a latch, after each latch a chain of five current-steering stages on n-diffusion loads carrying the binary cap_mim_m3_1 trim (odel_div2_trim; 1, 2 and 2 + 2 units, untrimmed last stage), and four top-gate drive chains, each a CMOS converter, one inverter, taper, predriver and driver (one subcircuit, odel_div2_drive, written once in the same file), with keepers; each pair of chains pulls down through a footer that opens in power-down |
| odel_tank | spice/odel_tank.spice | centre-tapped 43.2 nH inductor of Q 8 (the only element outside the kit), tuning and a series-capacitor tap to RF_P/RF_N |
| odel_bias | spice/odel_bias.spice | mirror line from IBIAS, master-LO gate bias, top-gate bias with a clamp at high supply and a copy of it for the reset lines, power-down on EN |
| odel_lo, odel_rf, odel | spice/odel.spice | wiring only |
| odel_model | model/odel.sv, model/write_terms.tcl | real-number model at complex baseband, y = a x + b conj(x) + c + d conj(x)^3, with EN and TRIM; its default terms are written from the model bench |
| odel_ctrl | rtl/odel_ctrl.sv, flow/ | three-wire serial register for EN and TRIM, applied on the CSN rise after exactly eight SCLK edges; stock OpenROAD flow on sky130hd |

The drawn core (layout/core.tcl, `make core-gds`) splits every device of a
quarter into two halves, placed in the column order I, Q, IB, QB, QB, IB, Q, I
between dummy columns. Each LO net and each reset line drives its one row of
gates on metal2 across the quarters, strapped in every column, and every output
track sits between VSS shields, so each of them couples equally into OUT_P and
OUT_N. The core measures 142 by 94 um. A picture is in doc/core_layout.png (`make core-png`).

## Ports

| port | direction | signal |
| --- | --- | --- |
| VDD, VSS | supply | 1.8 V nominal, 1.62 to 1.98 V |
| BB_IP, BB_IN, BB_QP, BB_QN | in | 0.30 V common mode, 150 mV peak each, DC-coupled |
| LO_P, LO_N | in | 1830.4 MHz, 300 mV peak a side, AC-coupled inside |
| IBIAS | in | 50 uA into the pin |
| TRIM[2:0] | in | static CMOS code, frozen code in trim/frozen.spice |
| EN | in | CMOS, high is on |
| RF_P, RF_N | out | load side of the tap, no DC, 100 ohm differential load |

## Commands

| command | what it does |
| --- | --- |
| `make typical` | the modulator at tt, printing the figures and the spectrum from 56 to 72 fbb |
| `make corners` | the modulator at tt, ss_cold, ss_hot, ff_cold and ff_hot |
| `make mismatch` | the modulator at tt with 16 fixed-seed mismatch samples |
| `make trim CORNER=tt` | the trim sweep of codes 0 to 7 on a die with divider I/Q skew, then `tclsh trim/window.tcl sweep.csv` |
| `make stability`, `make startup`, `make currents`, `make powerdown` | the loop, start-up, block-current and power-down benches (CORNER=tt by default) |
| `make core` | builds the drawn core, runs `signoff run signoff/core.toml` (DRC, LVS, extraction, the core bench) and the modulator at tt on the extracted core |
| `make core-gds`, `make core-png` | the core's GDS under build/core, and its picture |
| `make crossed` | the short benches at the four crossed corners of benches/crossed.toml, outside CI |
| `make yield` | 100 fixed-seed mismatch samples at tt and 16 at ss_cold, outside CI |
| `make trim-corners` | the trim sweep at all five corners, outside CI |
| `make trim-records` | the frozen code and its neighbours at tt and ss_cold at half the maximum time step and with the window 10 ns later, outside CI |
| `make model` | the model bench at tt: block runs for the model's terms, the model in Verilator and the whole modulator on transistors at a 49 % master LO, and the model's shipped default terms against the modulator with the master LO as the duty loop sets it |
| `make model-terms` | the model bench at tt with the master LO as the duty loop sets it, then `tclsh model/write_terms.tcl` writes its terms into model/odel.sv as the model's defaults, outside CI |
| `make model-records` | the model bench with the master LO as the duty loop sets it, with the other divider start state, and at half the maximum time step, outside CI |
| `make lo-start` | the modulator at tt with the master LO starting at its crossing level and at either extreme, outside CI |
| `make qpsk` | a filtered QPSK baseband through the model, printing the adjacent-channel power |
| `make logic` | the control register's Verilator bench around the model and its Icarus reset test |
| `make flow` | the control register through the stock OpenROAD flow on sky130hd, with its slack at the slow and fast corners |
| `make datasheet` | the datasheet's plots from doc/data with gnuplot (installs gnuplot-nox if it is missing) |
| `make datasheet-data` | the runs behind the plots (corners, trim at tt and ss_cold, QPSK), written to doc/data, outside CI |
| `make test` | the Tcl tests, then `signoff run` whole on every configuration in signoff/ |

The LO-chain bench (benches/lochain.sp) drives the drawn core's gates from odel_lo
and prints the master-LO duty error, the skew of the two master-LO gates and the
top-gate delays. The duty-loop bench (benches/dutyloop.sp) steps a current into
the loop's sense node, reads the overshoot in the 20 ns after the step as a
phase margin, and reads the loop's start-up time. At the slow corners the loop
has not settled 20 ns after the step, so there the figure is the overshoot
within that window and not the loop's phase margin.

`make test` is the project's test command, and CI runs it through `.ci/run`.
The datasheet is doc/datasheet.rst. `make model datasheet` works on a fresh clone:
the model bench builds the drawn core first, and the plots are drawn from the
recorded data in doc/data.

Sign-off uses `signoff`, a tool that the project needs and does not contain. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending, which lists every row not
yet met and every part not yet built.

## Trim procedure

`tclsh trim/window.tcl FILE` reads a CSV of code and image rejection, from a tester
log or from ngspice. It finds the columns `code` and `irr_dbc` by name wherever
they stand among other columns, skips lines that start with `#`, and needs a row
for each of the codes 0 to 7. It finds where the rejection falls 3 dB below its
best on each side, interpolating between codes, and prints the window edges and
the centre code. A window that runs off the code range is reported as clipped. A
truncated or garbled log, a header without one of the two columns (the message
names it), or a sweep with no 3 dB edge on either side fails with a message.
