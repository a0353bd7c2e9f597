Design review
=============

The plan was reviewed against the specification before design work began. Each finding
below was shown with a failing case worked by hand. The fixes went into the plan, no limit
was eased, and every finding is now covered by a bench or a record in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow corner, code 0, a 5 ns rail edge from 100 mV above to 10 mV below the trip
       point. With the ladder's own capacitance and about 88 kOhm of Thevenin resistance
       at wcs and -20 C, an uncompensated tap lags the rail by 7 to 18 ns and the flag
       comes 2.2 to 3.2 cycles after the edge.
     - serious
     - Compensated divider: MIM capacitors from every tap to vdd and to vss in the ratio
       k to 1 - k, so the tap follows the rail at once.
     - ``latency`` bench at every corner, which also prints the tap crossing time
       after the edge (``tap_cross_ns``)
   * - R2
     - Typical and fast corners, code 7, vref from 5 kOhm with 1 pF. A replica that
       returns the kick charge through vref leaves vref 2 to 10 mV low at the next
       decision, a trip shift of -19 to -37 mV.
     - serious
     - The replica ladder carries the main ladder's capacitance per tap (to vss), so the
       kick is common mode and closes locally.
     - ``kick_residual`` row of the trip bench (at most 0.6 mV rail-referred, every
       corner), and the trip rows with the bench's 5 kOhm vref
   * - R3
     - Code 7, 30 samples. The reference latch sizes give about 2.9 mV offset sigma,
       so mean + 3 sigma of the trip error reaches 45 to 52 mV.
     - serious
     - Cross-coupled devices 2 to 3 times the reference area, offset budget 2.5 mV,
       trip budget 40 mV with the sampling scatter, latch current budget 10 uA.
     - ``offset`` bench (30 samples), trip rows at every corner, ``current`` bench
   * - R4
     - A test run ends at code 3, test_en falls and later rises again. With en behind the
       gated clock the mux stays on code 3 in normal mode, and the second run resumes
       from the old state.
     - serious
     - en is selected combinationally by test_en, and the sequencer is cleared
       asynchronously while test_en is low, so every entry restarts at code 0.
     - ``testmode`` bench: between codes 3 and 4 the test runs, exits, runs part way,
       exits again and runs once more, with sel held at 1 so that the flag after each exit
       must follow sel again; the logic's Icarus bench has both cases too
   * - R5
     - Trip rows with 30 samples at 3 corners, 8 codes, 2 directions, 11 steps and
       3 cycles: about 528 cycles a run, 30 to 90 minutes on 8 cores.
     - serious
     - One approach direction, one settling cycle and 2 decisions a step, codes 1 to 7
       searched within 8 mV of code 0 scaled by the ratio (67 steps, about 200 cycles).
     - Seconds per cycle of each bench and the CI time, recorded in the README
   * - R6
     - Latency bench with clock phases 5 ns apart. The worst case is a falling edge just
       before the tap crosses, so the bench can read up to 0.25 cycle low.
     - minor
     - Crossing time found first, then falling edges every 0.5 ns over the 3 ns before
       it and every 2 ns over the rest of the cycle.
     - ``latency`` bench
   * - R7
     - Current at the typical corner in normal mode. Flops on the free clock add about
       2.7 uA.
     - minor
     - Every flop sits behind the clock gate, logic budget 0.7 uA.
     - ``current`` bench (whole circuit with its logic)

A second reading of the plan added the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The top connects en[7:0] to the mux in reverse order. The core benches drive en
       directly, the supply bench sees the same flag at every code, and in test mode
       the direct sweep and the sequencer agree, because both use the reversed bus.
       The thresholds ship reversed.
     - serious
     - The testmode bench also holds every flag of the direct sweep against the flag
       that the held rail and that code's nominal threshold give, and counts each
       difference as one code of error.
     - ``testmode`` bench: ``code_err`` in the specification's row, and the project's
       ``sweep_thresholds`` row, which allows no sweep flag against its nominal threshold.
       A schematic run with the bus reversed in a scratch copy of the top, at tt and with the
       rail between codes 1 and 2, gave four such flags and a code error of 4.
