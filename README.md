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

Every figure below was made by `signoff run` on signoff/odel.toml and
signoff/core.toml through `.ci/run` in a clean clone of commit 1ba6ea8, with an
empty HOME, one ngspice thread a run and the trim code frozen at 3, except where
a row names another run. The run passed in 4816 s of wall time on an idle 8-core
machine (the sign-off configuration's rows 3864 s, its faults 644 s), with 187
Tcl tests passed, the core configuration at SIGNOFF PASS and the sign-off
configuration at SIGNOFF OPEN (33 of 37 items met, the other four in
signoff/pending, and all four planted faults caught). odel_core is the
extracted layout (capacitance only); the other blocks are schematics with junction areas and estimated wire loads. The
model and logic rows come from the model in Verilator, the control register in
Verilator and Icarus, and its routed netlist in OpenROAD. The core configuration
ended SIGNOFF PASS (DRC, LVS, extraction, the core row and its layout fault). In
the sign-off configuration trim_window (at ss_cold), trim_frozen, skew_leakage
and trim_step_ss_cold stand in signoff/pending as measured misses. trim_frozen
was met before the reset devices came in. carrier_mismatch, a miss on the
version before the footers (-28.42 dBc in one of 16 samples, CI on bc8fbdf), is
met in this version's draw of the same 16 seeds, whose added devices reshuffle
every sample.

| row | limit | figure | where |
| --- | --- | --- | --- |
| irr_typical | at least 30 dBc | 56.03 dBc | modulator, tt |
| irr | at least 30 dBc | 51.67 dBc worst at ss_hot (51.67 to 61.6 over the corners) | modulator, every corner |
| irr_mismatch | at least 30 dBc | 34.16 dBc worst of 16 | modulator, tt samples |
| trim_window | at most 3 dB | met at tt with 1.47 dB; unmet at ss_cold, 9.12 dB (4.44 and 2.98 dB before the footers, where code 4 at ss_cold read 4 dB lower) | trim, skewed die |
| pout | at least -18 dBm | -16.77 dBm worst at ss_hot (-16.77 to -11.79 over the corners) | modulator, every corner |
| carrier_mismatch | at most -30 dBc | -32.19 dBc worst of 16 | modulator, tt samples |
| cim3 | at most -35 dBc | -49.76 dBc worst at ff_cold | modulator, every corner |
| power | at most 30 mW | 24.33 mW | modulator, tt |
| stability | at least 45 deg | 48.9 deg worst at ff_hot | stability, every corner |
| headroom (project) | at least 0 mV | 61.4 mV worst at ss_hot | modulator, every corner |
| edge_margin (project) | at least 50 ps | 131.0 ps worst at ff_hot | modulator, every corner |
| edge_top, edge_lo2 (project) | at most 50 ps | 41.66 ps and 32.58 ps | modulator, ss_cold |
| trim_step_min, trim_step_max (project) | 40 to 50 ps | 41.42 ps and 49.49 ps | trim, tt |
| trim_step_ss_cold (project) | at most 57 ps | unmet: 84.08 ps | trim, ss_cold |
| trim_frozen (project) | 0 | unmet: 1, the procedure picks code 4 | trim, tt |
| skew_leakage (project) | at most 1 % | unmet: 1.17 % at tt (code 3), 6.21 % at ss_cold (code 2) (10.47 % at tt before the reset devices) | trim, clean and skewed die |
| tank_pout (project) | -15.7 to -13.7 dBm | -14.87 dBm | tank, tt |
| lo_current (project) | at most 7 mA | 6.83 mA | currents, tt |
| reset_current (project) | at most 1.5 mA | 1.16 mA | currents, tt |
| powerdown, powerdown_corners (project) | at most 10 uA | -0.005 uA at tt, within the bench's resolution of some tens of nA; 2.43 uA worst at ff_hot (50.9 uA before the footers) | powerdown, tt and every corner |
| lo2_duty, lo2_skew (project) | at most 2 ps | 0.45 ps and 0.38 ps worst | LO chain, every corner |
| duty_loop_startup, duty_loop_margin (project) | at most 20 ns, at least 50 deg | 16.39 ns and 65.5 deg worst | duty loop, every corner |
| model_irr, model_image | within 2 dB, at least 30 dBc | 0.08 dB, 36.23 dBc | model, tt, master LO at 49 % |
| acpr (stretch) | at most -40 dBc | -111.38 dBc | qpsk, model |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic, Verilator and Icarus |
| flow_setup, flow_hold | at least 0 ns | 45.661 ns (slow corner), 0.220 ns (fast corner) | flow, routed control register |
| flow_violations | 0 | 0 | flow |
| carrier, core configuration | at most -30 dBc | met, SIGNOFF PASS | core bench, extracted core alone |

The trim figures of the CI run are the same as those of the trim bench runs
before it at tt and ss_cold (`signoff sim signoff/odel.toml trim`, run folders
build/h_trim_tt and build/h_trim_ss_cold). The figures of the rows not in this
table (startup 24.7 ns worst, the LO chain in mismatch: duty 1.41 ps and skew
2.61 ps worst of 16) are in the sign-off report of the same run. A first
clean-clone run of the footer version, on eb42363, was stopped in its faults
after its rows had run (3941 s), because the pending list still held
carrier_mismatch, which its rows had met.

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
| odel_model | model/odel.sv | real-number model at complex baseband, y = a x + b conj(x) + c + d conj(x)^3, with EN and TRIM |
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
| `make model` | the model bench at tt: block runs for the model's terms, the model in Verilator and the whole modulator on transistors, at a 49 % master LO |
| `make model-records` | the model bench with a 50 % master LO (the model's default terms), with the other divider start state, and at half the maximum time step, outside CI |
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
the loop's sense node and reads its phase margin from the overshoot and its
start-up time.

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
