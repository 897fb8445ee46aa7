Odel datasheet
==============

Odel is a 915 MHz quadrature upconverter macro for a sub-GHz IoT transmitter on
SKY130 (sky130A, 1.8 V devices). It converts a differential I/Q baseband into a
single sideband at the LO on a tank that drives a 100 ohm differential load, and
holds at least 30 dBc of image rejection from -40 to 125 C and 1.62 to 1.98 V
after one production trim.

Each baseband current passes a pair driven by the 1830.4 MHz master LO and then
one of two pairs driven by a divide-by-two. A divider-driven pair changes state
only while the master-LO device below it is off, so every output edge is a
master-LO edge and the divider's skew and jitter do not reach the output. The I
quarters commutate on the master LO's rising edges and the Q quarters on its
falling edges, so quadrature rests on the master LO's duty cycle, which a duty
loop in the LO buffer holds. The divider only has to place its edges inside a
window, which a three-bit trim code sets once at typical.

Block diagram
-------------

::

                +------------------------- odel_rf --------------------------+
     BB_IP..QN -+-> odel_opamp x4 --gate--> odel_core --OUT_P/N--> odel_tank -+-> RF_P/RF_N
                |        ^ source sense <--  gm + res_high_po, master-LO pair,  |
                |                            two divider-driven pairs a quarter |
                +----------------------------------^----------^-----------------+
                                       LO2_P/LO2_N |          | LOI, LOQ
                +------------------------- odel_lo ----------------------------+
     LO_P/LO_N -+-> odel_lobuf (RC-CR split, --CK--> odel_div2 (CML latches,    |
                |   duty loop, drivers)              trim chains, drivers) <----+- TRIM[2:0]
     IBIAS, EN -+-> odel_bias --> mirror line, gate biases                      |
                +---------------------------------------------------------------+

     SCLK, SDI, CSN, RST_N --> odel_ctrl --> EN, TRIM[2:0], attenuator bits

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - BB_IP, BB_IN, BB_QP, BB_QN
     - input
     - baseband, 0.30 V common mode, 150 mV peak a side, DC-coupled
   * - LO_P, LO_N
     - input
     - master LO at 1830.4 MHz, 300 mV peak a side, AC-coupled inside
   * - IBIAS
     - input
     - 50 uA into the pin
   * - EN
     - input
     - CMOS, high is on
   * - TRIM[2:0]
     - input
     - static CMOS trim code, frozen at 3
   * - RF_P, RF_N
     - output
     - load side of the tap, no DC, for a 100 ohm differential load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Master LO frequency
     -
     - 1830.4
     -
     - MHz
   * - Master LO level, a side, from 50 ohm
     -
     - 300
     -
     - mV peak
   * - Baseband level, a side
     -
     - 150
     -
     - mV peak
   * - Bias current
     -
     - 50
     -
     - uA
   * - Load, differential
     -
     - 100
     -
     - ohm
   * - SCLK
     -
     -
     - 10
     - MHz

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
125 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 125 C), with the kit's
resistor and capacitor corner high at the slow corners and low at the fast ones.

Electrical characteristics
--------------------------

The master LO runs at 1830.4 MHz, the baseband is a 14.3 MHz single-sideband
tone at 150 mV peak a side, the load is 100 ohm differential and the trim code
is 3. Min and max are taken over the five corners, typ at tt. Every figure comes
from transistors in ngspice with the extracted core (capacitance only) and the
other blocks as schematics with junction areas and estimated wire loads, on
the design before the current-steering trim (the inverter trim, with reset
devices on the master-LO drains, duty-loop hold and loop capacitance between
the loop nodes) unless a row says otherwise; ``make datasheet-data`` has not
been rerun on the current-steering trim, whose figures are in the README and
the records. The figures
over the corners are from the modulator command of ``make datasheet-data`` (run
folder build/datasheet/corners), the block figures from the sign-off run in CI on
commit bc8fbdf. The mismatch rows come from ``make yield`` (build/yield) on the
design before the reset devices and have not been recorded again (see
Mismatch). The supply power exceeds 30 mW at ff_hot; the specification sets it
at typical only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - Output power at 915.2 + 14.3 MHz
     - -16.76 (ss_hot)
     - -13.96
     - -11.79 (ff_cold)
     - at least -18
     - dBm
   * - Image rejection
     - 49.03 (ss_hot)
     - 53.84
     - 59.92 (ff_cold)
     - at least 30
     - dBc
   * - Image rejection, worst of 100 mismatch samples at tt
     -
     - 47.77 (mean)
     -
     - at least 30
     - dBc
   * - Carrier, nominal
     - -63.30 (ff_hot)
     - -62.20
     - -62.20 (tt)
     -
     - dBc
   * - Carrier, worst of 100 mismatch samples at tt, untrimmed
     -
     - -39.40 (mean)
     - -30.66
     - at most -30
     - dBc
   * - Counter-IM3 at 915.2 - 42.9 MHz
     -
     - -61.86
     - -49.69 (ff_cold)
     - at most -35
     - dBc
   * - Supply power
     - 19.57 (ss_cold)
     - 24.34
     - 31.02 (ff_hot)
     - at most 30 at tt
     - mW
   * - LO buffer and divider current
     -
     - 6.83
     -
     - at most 7 at tt
     - mA
   * - Supply current with EN low, LO running
     -
     - -0.005
     - 2.43 (ff_hot)
     - at most 10
     - uA
   * - Master-LO duty error at the core's gates
     -
     -
     - 0.43 (ff_hot)
     - at most 2
     - ps
   * - Start-up of the bias and LO chain, bias current flowing into IBIAS
       before the supply rises
     -
     -
     - 24.2 (ss_hot)
     - at most 100
     - ns

After EN rises, or where the bias current starts with the supply, the IBIAS
current first charges the mirror line, so the output reaches its level later
than the start-up figure.

The worst of the 100 mismatch samples of the earlier design reads 38.93 dBc of
image rejection; on this design the worst of CI's 16 samples reads 36.76 dBc and
its worst carrier -28.42 dBc (sign-off run in CI on commit bc8fbdf). The image
rejection at typical sits close to the simulation's numerical floor, so its
value moves by one to three dB with the solver's breakpoints (see Model below,
where the comparison runs at a 49 % master LO for that reason). The LO buffer
current, the power-down current, the duty error and the start-up are from the
sign-off run in CI on commit bc8fbdf (extracted core, the other blocks as
schematics). The LO buffer current and the power-down current are
from the sign-off run in CI on commit 1ba6ea8, with the drive chains' footers,
which open in power-down; the power-down current at tt reads -0.005 uA, within
the bench's resolution of some tens of nA, and 2.43 uA at ff_hot, where it read
50.9 uA of leakage before the footers. The other figures of this table and the
plots are from the version before the footers.

.. image:: spectrum_tt.png

.. image:: corners.png

Trim
----

The trim code delays both divider phases together. Its units are MIM capacitors
switched onto current-steering stages with n-diffusion loads after each divider
latch, so a step is a resistance times a capacitance: 41.39 to 46.87 ps at tt
and 44.56 to 56.04 ps at ss_cold (trim bench, extracted core, run folders
build/t14_tt and build/t14_ss_cold). The master-LO path carries a copy of the
stages at the frozen code, so the frozen code sits 148 ps after the master-LO
crossing at tt and 153 ps at ss_cold (LO-chain deck once a code, the records). A
die with I/Q skew between the divider phases loses image rejection when a
divider edge leaves its window. The production procedure sweeps the eight codes
on the tester, reads image rejection per code, and passes the log to ``tclsh
trim/window.tcl``. The procedure finds where the rejection falls 3 dB below its
best on each side, interpolating between codes, and picks the centre code. A
window that runs off the code range is reported as clipped, and a truncated or
garbled log fails. The code is then frozen at 3.

On a die with about 11 ps of divider I/Q skew at tt and 20 ps at ss_cold, codes
2 to 5 at tt read 64.3 to 69.1 dBc and codes 2 to 4 at ss_cold 63.7 to 70.6
dBc, against 62.0 to 62.7 and 59.1 to 66.2 dBc on the clean die (same runs).
The specification asks for image rejection within 3 dB of its best at the
frozen code and its two neighbours at tt and ss_cold. The loss reads 7.50 dB at
tt and 6.88 dB at ss_cold, unmet, because code 1 at tt and code 3 at ss_cold
land where the skew's residue cancels the clean die's image (72.1 and 70.6 dBc),
and the procedure picks code 1 at tt and code 3 at ss_cold. Every code from 1 to
5 at tt and from 2 to 4 at ss_cold keeps the image rejection above 48 dBc. The
plot below is of the inverter-trim design before this one (``make
datasheet-data`` was not rerun).

.. image:: trim_sweep.png

Mismatch
--------

``make yield`` runs 100 fixed-seed mismatch samples at tt and 16 at ss_cold
(extracted core, frozen code 3). The table and plot are from the design before
the reset devices and the duty-loop hold (build/yield); ``make yield`` has not
been run on this design. On this design CI's 16 samples at tt read a worst
carrier above the -30 dBc limit in one sample (signoff/pending,
carrier_mismatch).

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
     - 38.93 dBc
     - 47.77 dBc
     - 6.65 dB
     - -30.66 dBc
     - -39.40 dBc
     - 5.61 dB
   * - ss_cold, 16 samples
     - 31.86 dBc
     - 42.07 dBc
     - 6.49 dB
     - -30.77 dBc
     - -37.06 dBc
     - 3.91 dB

Every sample of that run meets the limits. The carrier margin is thin, 0.66 dB at tt and
0.77 dB at ss_cold, because the op-amp offset and the degeneration resistors'
mismatch are not trimmed.

.. image:: yield.png

Crossed corners
---------------

``make crossed`` runs the short benches at four crossings that the locked corners
leave out (extracted core): ss at 1.98 V and -40 C with resistors and capacitors
high, ff at 1.62 V and 125 C with them low, ff at 1.98 V and 125 C with them high,
and ss at 1.62 V and -40 C with them low. On this design (run folders
build/crossed) every device of the stack stays saturated (26.9 mV of margin at
the worst, ss_cold_rlow), image rejection reads 45.2 to 56.0 dBc, output power
-16.5 to -11.9 dBm and counter-IM3 -54.0 dBc at the worst. The duty loop starts
within 8.7 ns. Supply power reaches 29.9 mW at
ff_hot_rhigh, and the power-down current reads 26.2 and 50.7 uA at the two fast
hot crossings, which is leakage of the 125 C devices. The figures by crossing are in the Records, under Crossed corners.

Model
-----

The real-number model (model/odel.sv, module odel_model) serves the radio's
top-level simulations. It works at complex baseband as

.. math::

   y = a x + b \bar{x} + c + d \bar{x}^3

where x is the baseband in volts differential (I plus j Q), y the envelope at
the 100 ohm load, a the gain, b the image term, c the carrier and d the
counter-IM3 term. EN low gives no output. TRIM moves each divider phase by the
trim step, and a phase whose edge leaves the master-LO window turns its
conversion by the overrun, which adds to the image term as the trim sweep does.
The die's divider skew is a parameter.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - GAIN_RE, GAIN_IM
     - -0.29341, -0.054512
     - a, V/V
   * - IMAGE_RE, IMAGE_IM
     - 1.0956e-4, 1.9847e-4
     - b, V/V
   * - CARRIER_RE, CARRIER_IM
     - -4.1020e-5, -6.4555e-5
     - c, V
   * - IM3_RE, IM3_IM
     - 2.8207e-3, 7.8879e-3
     - d, V/V\ :sup:`3`
   * - EARLY_MARGIN_PS, LATE_MARGIN_PS
     - 147.8, 125.3
     - distance of the divider edge from the window's ends at the frozen code
   * - TRIM_FROZEN, TRIM_STEP_PS
     - 3, 45.0
     - frozen code, step a code in ps
   * - DIE_SKEW_PS
     - 0
     - divider I/Q skew of the die

The defaults are the terms of the model bench at tt on the extracted core with
the master LO as the duty loop sets it. ``make model-terms`` runs that bench
(run folder build/model-terms) and writes its terms into the marked block of
model/odel.sv with model/write_terms.tcl, so they are generated, not typed. The
trim step is the mean step of the trim bench at tt. Phases are referred to the
master LO on the I top-gate LO's cycle.

The model bench (benches/model.tcl, ``make model``) measures the terms from
block runs at the corner. The four transconductors are swept at DC with the LO
stopped and their drains held at the supply, which gives each quarter's gain.
Each axis is then stepped differentially, its two quarters either side of their
bias, by 150 mV and by 75 mV a side, with the LO chain, the commutator and the
tank running. The output phasor at the LO of each run is referred to the master
LO of the same run, because the top-gate LO moves with the core's currents. The
two step sizes give each axis's linear and cubic terms. The conversion bends by
about 0.4 deg over that range, and the bend differs between I and Q, so a single
step size would put the bend into the image term. A run with no baseband gives
the carrier. The bench then runs the model in Verilator with the
single-sideband tone of 300 mV peak and the whole modulator on transistors, in
two cases:

- With the master LO at 49 % at the core's gates, so that the image sits near
  38 dBc and a circuit fault moves a figure of the model. The duty loop would
  pull a 49 % source back to 50 %, so one sense node of the loop is loaded with
  240 kohm. The model here takes the terms of the same run (rows model_irr and
  model_image).
- With the master LO as the duty loop sets it, against which the model with its
  shipped default terms is held (row model_shipped).

The divider's start state is set by an initial condition on the master latch.

.. list-table::
   :header-rows: 1

   * - Run (tt, extracted core)
     - Duty error
     - Transistors
     - Model
     - Difference
   * - model bench at 49 %, terms of the same run, build/model-ci/run
     - -5.64 ps
     - 37.84 dBc
     - 38.10 dBc
     - 0.26 dB
   * - shipped default terms against the duty loop's master LO, build/model-ci/run
     - -0.22 ps (the same deck in build/model-terms)
     - 62.12 dBc
     - 62.39 dBc
     - 0.27 dB
   * - ``make model-terms``, build/model-terms
     - -0.22 ps
     - 62.12 dBc
     - 62.39 dBc
     - 0.27 dB

Records of the other divider start state and of half the maximum time step are
in the Records, under Model records.

The specification allows 2 dB between model and transistors at typical. With
its default terms the model reads -13.97 dBm of output power against -14.11 dBm
on transistors, a carrier of -61.37 dBc against -62.37 dBc, and counter-IM3 of
-51.95 dBc against -60.22 dBc (build/model-ci/run). The cubic term is the bend
of the DC steps, which the 14.3 MHz tone shows only in part, so the model
overstates counter-IM3 by about 8 dB. With the Q quarter's degeneration
resistor drawn short (the planted fault), the model reads 24.66 dBc against
24.39 dBc on transistors at 49 % (a scratch copy with the patch applied).

A filtered QPSK baseband (1 Msymbol/s, root-raised cosine with roll-off 0.35, a
PRBS9 symbol stream, peak of 300 mV) run through the model with its default
terms (model; ``make qpsk``, run folder build/qpsk) reads -88.46 dBc of
adjacent-channel power in 1 MHz at 2 MHz spacing, against a stretch limit of
-40 dBc. The counter-IM3 term sets this figure. The baseband alone reads
-114.11 dBc, which is the floor of the filter and the estimate. The plot below
was drawn from the QPSK run of ``make datasheet-data`` (run folder
build/datasheet/qpsk) with the earlier default terms, whose counter-IM3 term was
26 dB smaller, and reads -111.38 dBc; it has not been redrawn with the current
terms.

.. image:: qpsk_spectrum.png

Serial control word
-------------------

The control logic (rtl/odel_ctrl.sv, module odel_ctrl) is a three-wire serial
register that sets EN and TRIM. SDI is sampled on the SCLK rise while CSN is
low, first bit first. The word is applied on the CSN rise only when exactly
eight SCLK rises came in between, so a short or long word leaves the applied
setting unchanged. RST_N low gives EN low and the frozen trim code 3.

.. list-table::
   :header-rows: 1

   * - Bit, in order sent
     - Name
     - Reset
     - Function
   * - 1
     - EN
     - 0
     - macro on
   * - 2 to 4
     - TRIM[2:0]
     - 3
     - trim code, most significant bit first
   * - 5 to 7
     - ATTEN[2:0]
     - 0
     - reserved for the output attenuator
   * - 8
     - SPARE
     - 0
     - spare

.. list-table::
   :header-rows: 1

   * - Timing
     - Value
   * - SCLK period
     - 100 ns at least
   * - SDI setup to the SCLK rise, and hold
     - 50 ns, 0 ns
   * - CSN fall before the first SCLK rise
     - half an SCLK period
   * - CSN rise after the last SCLK rise
     - half an SCLK period
   * - CSN high between words
     - one SCLK period at least
   * - RST_N release
     - while CSN is high

The logic bench (benches/logic.tcl) runs the register around the model in
Verilator: every word, words of 0, 3, 7, 8 and 9 edges, reset inside a word,
and EN low silencing the model. In the sign-off run in CI on commit 0b8966c it
reports 0 failures, and the Icarus reset test reports 0 unknown outputs. The register goes through the kit's stock
OpenROAD flow on sky130hd (flow/, benches/flow.tcl). It is routed with no
violation, and with a 5 % derate and each corner timed on its own the worst setup
slack is 45.661 ns at the slow corner (ss, 1.60 V, -40 C) and the worst hold slack
0.220 ns at the fast corner (ff, 1.95 V, -40 C) (``make flow``, run folder
build/flow). The block has 135 cells, 46 of them taps, in 3,416 um2 of core area
on an 80 by 80 um die. The CSN rise that applies the word also starts the clear of
the shift register and the edge count, which the flow times with the clear arcs
enabled.

Layout
------

The drawn core (layout/core.tcl) splits every device of a quarter into two
halves placed in the column order I, Q, IB, QB, QB, IB, Q, I between dummy
columns. Each LO net drives its row of gates across the quarters, and every
output track runs between VSS shields. The core measures 134 by 78 um
(10,564 um2 in the core configuration) and passes DRC and LVS there, in the
sign-off run in CI on commit 0b8966c.

.. image:: core_layout.png
