Operating point
===============

The stack must keep every device saturated at 1.62 V, ss, -40 C, and the project
holds all 28 devices of the four quarters saturated at every corner. The margin of
a device is its drain-source voltage less its saturation voltage (BSIM4 vdsat),
taken at the worst sample of the 69.93 ns window while the device carries more
than a fifth of its peak current. The modulator bench reads it on shadow
devices: each is a copy of a core device fed that device's terminal voltages from
the labelled nets by unity-gain sources, so the same figure comes from the
schematic and from the extracted core. A transient is used and not an operating
point, because a failed operating point leaves the divider's latches metastable.

The table gives the smallest margin of each kind of device over the four quarters
(modulator bench on the extracted core, frozen code 3, 300 mV peak differential
baseband, ``signoff sim signoff/odel.toml modulator --corner`` at each corner,
run folder build/all2 of the final design).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm device
     - master-LO pair
     - top pairs
     - headroom row
   * - tt
     - 233 mV
     - 173 mV
     - 175 mV
     - 173 mV
   * - ss_cold
     - 72 mV
     - 158 mV
     - 302 mV
     - 72 mV
   * - ss_hot
     - 60 mV
     - 68 mV
     - 199 mV
     - 60 mV
   * - ff_cold
     - 399 mV
     - 259 mV
     - 126 mV
     - 126 mV
   * - ff_hot
     - 371 mV
     - 97 mV
     - 104 mV
     - 97 mV

The gate levels follow from the biases and the coupling capacitors. At tt the
master-LO gates swing from 1.42 to 1.73 V and the top gates from 1.45 to 2.17 V;
at ss_cold from 1.29 to 1.60 V and from 1.28 to 1.99 V (same runs). The top-gate
bias sits at VDD except where the supply is high and the threshold low, where a
clamp of four diode-connected low-Vt devices holds it about 110 mV under VDD, so
that the top pairs keep their margin at ff_hot.

The reset lines are coupled onto the top-gate bias with more swing than the top
gates, so their high level follows the top-gate high over the corners. They
swing from 1.20 to 2.33 V at tt and from 1.04 to 2.13 V at ss_cold, 0.14 and
0.13 V above the top-gate high (trim-bench copies at code 3 on the extracted
core, run folders build/varH_tt and build/varH_ss). The reset gates reach further
above VSS than the top gates, which makes theirs the largest gate-to-body voltage
in the core, while gate to source and gate to drain stay well under 1.98 V.

Edges at the gates
------------------

The modulator post reads the 20-80 % time of the differential edges over the
window. At tt the master-LO crossing takes 25.4 ps and the slower top-gate edge
33.3 ps; at ss_cold they take 31.4 ps and 40.9 ps (rows edge_lo2 and edge_top, at
most 50 ps at ss_cold, same runs). The top-gate crossing sits 140 to 151 ps after
the master-LO crossing that opens its half-period over the five corners at
code 3.
