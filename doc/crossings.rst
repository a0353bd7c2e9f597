Range crossings
===============

The specification's three corners hold process, supply and temperature together. Each block's
shortest bench was also run once at four crossings that its ranges allow, outside CI, with
``make crossings`` on commit 897a05a. Every figure below is from the schematic of every block.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives (res, cap)
     - Supply
     - Temperature
   * - ss_cold_high
     - ss
     - wcs
     - 1.32 V
     - -20 C
   * - ff_hot_low
     - ff
     - bcs
     - 0.9 V
     - 110 C
   * - ss_res_bcs
     - ss
     - bcs
     - 0.9 V
     - -20 C
   * - ff_res_wcs
     - ff
     - wcs
     - 1.32 V
     - 110 C

The configuration is ``benches/crossings.toml``, which CI does not run. The limits are those of
the rows that each bench holds at the three corners.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_res_bcs
     - ff_res_wcs
   * - ``ladder_op``, worst tap error (mV, rail-referred)
     - +-3
     - -1.99
     - -2.04
     - -1.99
     - -2.04
   * - ``mux_ron``, mux alone, on-resistance (kOhm)
     - 5
     - 0.31
     - 0.82
     - 3.47
     - 0.28
   * - ``tapmux``, latch as load, on-resistance (kOhm)
     - 5
     - 0.33
     - 0.80
     - 3.26
     - 0.29
   * - ``tapmux``, leakage into the tap pin (nA)
     - 1
     - 0.15
     - 0.24
     - 0.05
     - 0.30
   * - ``decision``, 2 mV, at the crossing's supply (ns)
     - see below
     - 1.46
     - 2.45
     - 5.75
     - 1.18
   * - ``offset``, nominal (mV)
     - +-0.5
     - 0.03
     - -0.15
     - 0.26
     - -0.09
   * - ``capture_delay``, set or clear, the larger (ns)
     - 0.5
     - 0.13
     - 0.19
     - 0.39
     - 0.10

Every block works at every crossing, and every figure that has a row meets it. The replica taps
stay within 25 uV of vref.

The decision row of the specification (5 ns at 2 mV) is set at 1.0 V. At the same two crossings
with the supply at 1.0 V (``signoff sim benches/crossings.toml decision --corner ss_res_bcs --at
vdd=1.0``) the decision takes 3.35 ns at ss_res_bcs and 3.41 ns at ss_cold_high. At 0.9 V the
decision at ss_res_bcs takes 5.75 ns, and the slow corner itself gives 6.48 ns at 0.9 V (a
schematic run before the latch was drawn). Both stay inside the 10 ns low phase of the clock, and
the droop latency row holds the whole circuit at 0.9 V.

Near-miss droops on the extracted core
--------------------------------------

The taps' compensation hangs on the ratio of the MIM capacitors to the rhigh body and wiring
capacitance, which the cap corner moves apart, so ``make crossings`` also runs the ``nearmiss``
bench at the four crossings on the core as CI reads it (``benches/crossings_core.toml``, all four
blocks extracted, the ladder's couplings under 0.05 fF split onto the rails). The figures below
are from that run on commit f2cf192, whose ladder and tap mux are those of the present design;
the ss_res_bcs run, repeated with ``signoff sim`` on commit 7120508, read the same 1.799 mV. The bench holds the rail itself, so the crossing's supply sets no level in it,
and ss_cold_high and ff_hot_low read as the slow and fast corners do.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold_high
     - ff_hot_low
     - ss_res_bcs
     - ff_res_wcs
   * - Flags of the near-miss droops
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Taps' largest error at the rail after the edge (mV)
     - 2
     - 0.555
     - 1.741
     - 1.799
     - 0.554

The bcs cap corner sets the larger errors, whatever the MOS corner. At ss_res_bcs a scratch
configuration that reads the ladder's full extraction instead of the reduced one (nominal
``signoff sim`` of the nearmiss bench on commit 7120508's netlists) reads 2.038 mV, over the
plan's 2 mV budget for the taps at the three corners, with no flag. The kit's bcs corner scales its
MIM capacitance by 0.9 and its parasitic capacitor element (``cparasitic``) by 0.9 as well, but the
extracted netlist holds the wiring as plain capacitors, which no corner scales. The same scratch
run with every capacitor of the extracted ladder scaled by 0.9 reads 1.786 mV. A larger MIM share
of each node's capacitance would make the taps less sensitive to the cap corner either way; the
present sizes were not changed for this crossing, which no row holds.
