Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it and were given only the specification, its limits and the plan. They
worked concrete cases through the plan by reading and hand calculation and
reported only faults they could show with a failing case. A second review of
the plan added the cases T1 and T2. The table gives each finding, its fix
and the test or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Range B at tt. A second diode unit switched into the PMOS diode as
       well halves the PMOS current twice, so range B's P transitions run at
       a quarter of range A's and the span nearly triples.
     - serious
     - The range bit switches a second, equal unit into the NMOS reference
       diode only. The PMOS diode follows through the NMOS branch.
     - The bias bench prints the N and P starve currents in both ranges and
       range B over range A for each (``ratio_n``, ``ratio_p``).
   * - R2
     - With a fixed starve current the span is shortest at low supply, which
       no corner judged.
     - blocking
     - The span rows are held at 1.08 V and 1.32 V at every corner.
     - ``span_a`` and ``span_b`` at both supply ends of every corner.
   * - R3
     - A near-minimum switch adds an unstarved delay beside the starved one,
       so range B is well short of twice range A. Charge on the node between
       starve device and switch jumps onto the output.
     - blocking
     - Starve devices at the rails, small switches, equal loads on both
       nodes of a cell, and a range-A current chosen so that range B meets
       its span at the fastest condition. The unstarved share could not be
       brought under 10% in this process (see the design notes), so the
       span ratio is about 1.3 instead of 1.9.
     - ``linearity_b`` prints ``span_ratio`` at every corner.
   * - R4
     - The arbiter compared tap k rising with tap 0 falling, so tree and
       replica carried opposite edges, and the divider's high time moved
       tap 0.
     - serious
     - The reference is launch_ref, the divider's complementary output one
       period after the launch edge, through a replica head, a reference
       buffer and a one-path replica tree into the same sharpening
       inverters and a symmetric mutex.
     - ``calib_a`` at every corner, and its ``path_offset_ps`` (data path
       minus reference path at code 0).
   * - R5
     - Leaving calibration while clk is high launches a runt or drops an
       edge, so the first edge_out after cal_busy falls is missing or late.
     - serious
     - The FSM changes cal_mode on a falling clk edge where the divider
       output is low, and holds cal_busy four more cycles.
     - ``calib_a`` and ``calib_b`` run four cycles past cal_busy with sel set
       to taps and print ``exit_errors``, held at 0 by the project's rows
       ``exit_a`` and ``exit_b`` and by goals on those rows.
   * - R6
     - The calibration benches overran the CI time.
     - blocking
     - One trial per launch period, start from the operating point, save
       only the measured nodes, minutes set per bench.
     - Every bench prints ``cpu_s``, the sum of its analysis times, and
       ``.ci/run`` prints its wall time, which is read against 60 minutes
       on 8 cores.
   * - R7
     - Six series gates at ss give an edge near 3 ns at mux_out, so a
       threshold offset costs duty cycle and calibration offset.
     - serious
     - A buffer after level 3 in every path and in the replica, and equal
       sharpening inverters before the mutex.
     - The duty bench prints ``mux_out_10_90_ps``.
   * - R8
     - A 5 mV rail gradient along the chain bends INL by about 0.3 LSB,
       which capacitance-only extraction does not show.
     - minor
     - Rails fed from both ends and sized for under 0.5 mV of drop.
     - Not built yet: the chain layout and the hand calculation come with it.
   * - R9
     - A range change settles in hundreds of ns, not 100 ns.
     - minor
     - The bias bench measures the settling time, and the datasheet gives it
       as the wait before cal_start.
     - The bias bench prints ``settle_max_ns``.
   * - T1
     - A tree with two taps swapped passes every row, because the benches
       select only a few codes and measure linearity before the tree.
     - serious
     - A bench of the tree alone selects all 64 codes.
     - The tree bench drives only the selected tap and then only the others
       for every code and prints ``errors``, held at 0 by the project's row
       ``tree_select``. The planted fault ``swap_tree_taps`` swaps taps 5
       and 6 and must fail that row.
   * - T2
     - INL is taken at the tap nodes, so the spread between the 64 tree
       paths is left out of the converter's INL.
     - serious
     - The tree bench measures each code's path delay; the linearity script
       can add per-code tree delays before the end-point fit.
     - The ``tree_delay`` bench steps through all 64 codes and prints the
       spread of the path delays, held under 10 ps by the project's row
       ``tree_spread``. INL at mux_out with the tree delays of the same
       mismatch sample is still open.
