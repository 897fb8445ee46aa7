Operating point
===============

The stack must keep every device saturated at 1.62 V, ss, -40 C. The table below
replaces the architecture's hand estimates with the transient of the modulator bench at
ss_cold (schematic, frozen code 3, 300 mV peak differential baseband). Levels are
read over the 69.93 ns window, after 25 ns of settling. A transient is used and
not an operating point, because a failed operating point leaves the divider's
latches metastable.

.. list-table::
   :header-rows: 1

   * - Node, at 1.62 V, ss, -40 C
     - Transient range
     - Note
   * - OUT_P
     - 1.316 to 1.898 V
     - 0.58 V peak to peak, wanted tone plus common-mode ripple at four times the
       output LO
   * - Top-pair gate (LOI_P)
     - 1.259 to 2.042 V
     - biased at VDD through 10 kohm, 0.39 V peak a side
   * - Top-pair source (TA_I)
     - 0.950 V while conducting, up to 1.302 V
     -
   * - Master-LO gate (LO2_P)
     - 1.274 to 1.695 V
     - 0.21 V peak a side around the ratio-and-replica bias
   * - Master-LO source (CS_I)
     - 0.599 V at the LO crossing, up to 0.823 V
     -
   * - gm source (SRC_IP)
     - 0.151 to 0.459 V
     - the baseband peak, forced by the op-amp

The margin of each device is its drain-source voltage less its saturation
voltage (BSIM4 vdsat), taken at the worst sample of the window while the device
carries more than a fifth of its peak current. At ss_cold the gm device has
17.8 mV, the master-LO switches 92 mV and the top switches 234 mV (row headroom,
met). At tt the three are 135, 99 and 114 mV.

The figures come from ``signoff sim signoff/odel.toml modulator --corner ss_cold``
and ``--corner tt`` (schematic), whose decks print the ``stack`` and ``node`` lines.

Edges at the gates
------------------

The modulator post reads the 20-80 % time of the differential edges over the
window. At tt the master-LO crossing takes 27.3 ps and the slower top-gate edge
31.1 ps; at ss_cold they take 31.9 ps and 35.3 ps (rows edge_lo2 and edge_top, at
most 50 ps at ss_cold). The top-gate crossing sits 141 to 142 ps after the
master-LO crossing that opens its half-period at tt and 141.7 to 142.0 ps at
ss_cold, at code 3 (td_loi_ps and td_loq_ps of the same runs, ``signoff run`` in
CI, schematic).
