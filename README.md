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
            +---------------------------------------------------------------+
```

## Results

Every figure below is from the schematic (transistors, junction areas, estimated
wire loads, no extracted layout), made by `signoff run signoff/odel.toml` through
`.ci/run` in a clean clone of this version, one ngspice thread a run, with the
trim code frozen at 3. The run ended SIGNOFF OPEN with 19 of 25 rows met; the six
others belong to parts not built yet. The whole CI run took 1008 s of wall time on
8 cores, with the 69 Tcl tests passing.

| row | limit | figure | where |
| --- | --- | --- | --- |
| irr_typical | at least 30 dBc | 66.9 dBc | modulator, tt |
| irr | at least 30 dBc | 61.5 dBc worst at ss_cold (61.5 to 71.6 over the corners, tt 66.9) | modulator, every corner |
| irr_mismatch | at least 30 dBc | 31.6 dBc worst of 16 (31.6 to 58.7) | modulator, tt samples |
| trim_window | at most 3 dB | 2.38 dB at tt, 0.26 dB at ss_cold | trim, skewed die |
| pout | at least -18 dBm | -15.3 dBm worst at ss_hot (tt -12.7) | modulator, every corner |
| carrier_mismatch | at most -30 dBc | -31.9 dBc worst of 16 | modulator, tt samples |
| cim3 | at most -35 dBc | -44.0 dBc worst at ff_cold (tt -57.1) | modulator, every corner |
| power | at most 30 mW | 20.0 mW | modulator, tt |
| stability | at least 45 deg | 50.9 deg worst at ff_hot (tt 60.1) | stability, every corner |
| startup | at most 100 ns | 24.1 ns worst at ss_hot (0.63 to 24.1 ns over the corners) | startup, every corner |
| edge_margin (project) | at least 50 ps | 130.6 ps worst at ss_cold | modulator, every corner |
| headroom (project) | at least 0 mV | 17.8 mV (gm device) | modulator, ss_cold |
| edge_top, edge_lo2 (project) | at most 50 ps | 35.3 ps and 31.9 ps | modulator, ss_cold |
| trim_step_min, trim_step_max (project) | 40 to 50 ps | 41.8 ps and 45.3 ps | trim, tt |
| trim_frozen (project) | 0 | 0 (the procedure picks code 3 at tt and at ss_cold) | trim |
| tank_pout (project) | -15.3 to -13.3 dBm | -14.30 dBm | tank, tt |
| lo_current (project) | at most 7 mA | 6.00 mA | currents, tt |

The model, the control logic and its flow, the drawn core and the datasheet are
not built yet, so their rows and parts stand in signoff/pending. The top-gate
crossing sits 140 to 142 ps after its master-LO crossing at every corner at code 3
(modulator, td_loi_ps and td_loq_ps), against the ideal quarter master period of
137 ps.

Supply current by block at tt, 1.8 V (currents bench, schematic, 20 ns average,
`make currents`):
odel_bias 0.13 mA, odel_lobuf 3.23 mA, odel_div2 2.77 mA, the four odel_opamp
1.86 mA, odel_core through the tank 2.98 mA. One modulator run at tt took 110 s of
CPU on one thread (the deck of `make typical` rerun under /usr/bin/time,
schematic), against a budget of 2 minutes. The edge times and headroom at ss_cold
and tt are in doc/operating_point.rst.

## Blocks

| block | file | contents |
| --- | --- | --- |
| odel_opamp | spice/odel_opamp.spice | two-stage Miller op-amp with a 300/0.8 low-Vt PMOS input pair, one a quarter, closing the loop through the gm device; output held low and bias off in power-down |
| odel_core | spice/odel_core.spice, layout/core.tcl | four quarters: 120/0.25 gm device, 400 ohm res_high_po of 16/18.5 um, 30/0.15 master-LO pair and two 30/0.15 divider-driven pairs; drawn common-centroid in Magic |
| odel_lobuf | spice/odel_lobuf.spice | AC-coupled input, RC-CR split into two phases 90 degrees apart, limiters, replica latch and trim chain at the frozen code, master-LO gate drivers with keepers, duty-cycle loop on the driver outputs |
| odel_div2 | spice/odel_div2.spice | CML master-slave divide-by-two, CMOS converters, binary trim spread over buffered stages, top-gate drivers with keepers |
| odel_tank | spice/odel_tank.spice | centre-tapped 43.2 nH inductor of Q 8 (the only element outside the kit), tuning and a series-capacitor tap to RF_P/RF_N |
| odel_bias | spice/odel_bias.spice | mirror line from IBIAS, master-LO gate bias, top-gate bias with a clamp at high supply, power-down on EN |
| odel_lo, odel_rf, odel | spice/odel.spice | wiring only |

The drawn core (layout/core.tcl, `make core-gds`) splits every device of a
quarter into two halves, placed in the column order I, Q, IB, QB, QB, IB, Q, I
between dummy columns. Each LO net drives its one row of gates on metal2 across
the quarters, strapped in every column, and every output track sits between VSS
shields, so each LO net couples equally into OUT_P and OUT_N. The core measures
134 by 78 um. A picture is in doc/core_layout.png (`make core-png`).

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
| `make test` | the Tcl tests, then `signoff run` whole on every configuration in signoff/ |

The LO-chain bench (benches/lochain.sp) drives the drawn core's gates from odel_lo
and prints the master-LO duty error, the skew of the two master-LO gates and the
top-gate delays. The duty-loop bench (benches/dutyloop.sp) steps a current into
the loop's sense node and reads its phase margin from the overshoot and its
start-up time.

`make test` is the project's test command, and CI runs it through `.ci/run`.
`make model` and `make datasheet` come with the real-number model and the
datasheet, which are not built yet.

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
