Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it and were given only the specification, its limits and the plan. They
worked concrete cases through the plan by reading and hand calculation and
reported only faults they could show with a failing case. A second review of
the plan added the cases T1 and T2. A review of the revised plan for CI
time, the drawn tree and the four-channel version added R23 to R27. The
table gives each finding, its fix and the test or run that covers it in
this project. A finding whose part is not built yet stands in
signoff/pending.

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
       range B over range A for each (``ratio_n``, ``ratio_p``). Range B
       over range A is held by the rows bias_ratio_n and bias_ratio_p. The
       review's 3% agreement of N and P is not met (+18.7% at ff in range
       B, -14.1% at ss_cold in range A) and stands in signoff/pending.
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
     - ``chain_ratio`` prints ``span_ratio`` at every corner and both
       supply ends, held at 1.2 or more by the project's row ``span_ratio``
       (see R10).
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
     - The drawn rails are TopMetal1, 4 um wide. The hand calculation in
       the design notes (Rail drop along the chain) gives 0.11 mV on each
       rail at the middle.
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

A review of the first whole circuit (R10 to R16 and R22) and a review of
the revised plan (R17 to R21) followed. Their findings are in the second
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - The first cut's cell stepped 161 ps fully on against 197 ps starved
       at tt, so the range bit moved the step by 15% at ss and range A
       spanned 18.8 ns (3.8 periods) there.
     - blocking
     - Starve devices of ten 0.6 um (N) and 1.2 um (P) fingers at 0.13 um
       at the rails, 1 and 2 um switches at the output, light nodes, and a
       mirror ratio of ten (design notes, Cell delay set by its own
       devices).
     - Rows ``span_ratio`` (``chain_ratio``, at least 1.2) and
       ``span_a_max`` (``linearity_a``, at most 13 ns) at every corner and
       both supply ends. ``chain_ratio`` prints the fully-on step.
   * - R11
     - calib_a returned 56 against 16 at ss: the FSM read early 40 ps
       before the reference arrived, and the trials saw edges left in the
       3.8-period line.
     - blocking
     - One launch per three-period trial into a quiet line, and the read on
       the rising clk edge two periods after launch.
     - ``cal_a`` and ``exit_a`` at every corner, and the project's row
       ``read_margin`` on ``calib_a.read_margin_ns`` (at least 1 ns).
   * - R12
     - CI took 51 to 57 minutes before layout, model and flow.
     - serious
     - One range per linearity bench, shorter function bursts, a
       capacitance-only extraction with the fingers of each device merged,
       calib_b started first.
     - The README gives every bench's CPU time and the wall time of the
       clean-clone CI run.
   * - R13
     - The bias's PMOS branch ran short of headroom at ss, and bias_ratio_p
       reached 0.698 against 0.7.
     - serious
     - The bias devices share the starve devices' length and finger width.
       The ratio now has margin. The N and P currents still differ by up
       to 17% at ss_cold (design notes, N and P starve currents).
     - ``bias_ratio_n`` and ``bias_ratio_p`` at every corner. The bias bench
       prints ``np_a_pct`` and ``np_b_pct``.
   * - R14
     - INL at the tap nodes leaves out the tree paths.
     - serious
     - INL at mux_out from per-code tree delays of the same sample.
     - ``make mux-linearity`` runs every code through the tree in one run
       per sample, ten samples at ff in each range, outside CI. Five of
       the twenty have run (worst INL at mux_out 0.145 LSB in range A and
       0.415 LSB in range B), so the item stays in signoff/pending.
       In CI the row ``tree_spread_mismatch`` holds the spread of the 64
       tree paths over three mismatch samples at tt.
   * - R15
     - ``make sim`` ran six benches one after another.
     - minor
     - ``make sim`` runs them side by side, one run folder each.
     - ``make sim`` runs them side by side. On commit 4ab1da0 it took
       1,322 s of wall time on 8 cores, set by calib_a.
   * - R16
     - A select change can put a runt on edge_out.
     - minor
     - The datasheet states that edge_out is invalid for one period after
       sel changes, because no clock phase is free of runts for every pair
       of codes.
     - ``make sel-change`` changes sel at eight phases between codes far
       apart and adjacent, outside CI, and counts runts: 2 to 7 at tt, ss
       and ff.
   * - R17
     - Four-period trials would push CI far past its target.
     - serious
     - Three-period trials, cal_start in the first cycle after reset,
       calib_b started first.
     - Each bench's CPU time and the run's critical path in the README.
   * - R18
     - An inner node lighter than its tap splits the rising and falling
       spans.
     - serious
     - The inner node carries a tap-buffer load and a drawn Metal2 stub of
       the tap wire's length (0.165 fF over its tap in extraction).
     - ``linearity_a``, ``linearity_b`` and ``chain_ratio`` print the
       rise-minus-fall span or step at every corner.
   * - R19
     - The range-A target contradicted range B's.
     - serious
     - Range A follows from range B (10.9 ns at its shortest condition).
     - Rows ``span_ratio`` and ``span_a_max``.
   * - R20
     - The replica head stayed schematic while the chain head was
       extracted.
     - serious
     - The replica head's four cells are part of the delay_chain block,
       drawn in the chain's row and extracted with it.
     - ``calib_a`` prints ``path_offset_ps`` at every corner with the
       extracted chain.
   * - R21
     - rst_n during calibration switched the launch mux at any phase.
     - minor
     - The launch block retimes cal_mode to the phase where clk and the
       divider output are low.
     - The launch bench's mode-change cases clear cal_mode at each phase
       and count runts and lost edges (``launch_edges``).
   * - R22
     - A 45% duty clock moved the FSM's falling-edge read before the
       arbiter's capture.
     - serious
     - The FSM reads early on a rising clk edge, which does not move with
       the duty.
     - ``read_margin`` at every corner with a 50% clock. The FSM testbench
       fails a read on any edge but R(4+3n). calib_a at ss_cold with the
       extracted chain and a 45% and a 55% clock (two ``signoff sim`` runs,
       the commands that ``make calib-duty`` now gives, once outside CI on
       commit 0e92691 with the duty parameter added): code 25
       of ideal 25, 0 exit errors, read_margin 2.737 ns at 45% and
       2.736 ns at 55%.
   * - R23
     - The CPU budget was a share, not a sum of measured runs. The single
       channel was held to 15,000 CPU-s, while the calibration windows are
       fixed by the FSM (calib_b alone took 1,821 s) and the planned levers
       leave about 22,000.
     - serious
     - The budget is rebuilt from the measured runs: 22,000 CPU-s for the
       single channel, 1,500 for the drawn tree and 8,000 for the
       four-channel version, with no cap on one run. A 2-core machine
       cannot land CI.
     - ``.ci/run`` prints the CPU time of every tool it starts, and the
       README's CPU table, from the clean-clone run of b94dad1, lists each
       bench's runs and printed cpu_s, the planted faults, a Total and the
       wall time. The printed cpu_s are elapsed analysis times (design
       notes, Bench CPU figures are elapsed time). The Total was 24,121
       CPU-s in the run of 190de64, 19,550 in that of 4dbe5cb and 26,327
       in that of b94dad1, with benches of the same cost, so it stands in
       signoff/pending.
   * - R24
     - The function bench cannot also carry the duty rows. Its two-cycle
       bursts give two rises of edge_out per code where the duty script
       needs three, and with a running clock its delays wrap modulo the
       period, because the line spans more than one period.
     - serious
     - The duty rows stay on the duty bench and the power row on the power
       bench.
     - The locked rows duty_c0, duty_c32, duty_c63 and power, each on its
       own bench.
   * - R25
     - The replica path was planned at the left end of the row, 325 um of
       wire from ref_tap, which adds 33 to 65 fF to the replica head's
       output and calibrates 1 to 4 taps high.
     - serious
     - The reference buffer sits under ref_tap with a tap's drop, the
       replica path is drawn at the right end with the tree's segment
       lengths, and the tree block draws the same stub on every inner
       node.
     - Not built yet: the rows for the replica offset (10 ps) and the
       calibration's path offset (40 ps) with the extracted tree come
       with the tree's layout.
   * - R26
     - The crosstalk bench put its resistance between the bias and each
       channel, where the current-mode bias makes it harmless, so it would
       read no crosstalk.
     - minor
     - The supply source sits at the macro's pins, vdd and vss are modelled
       along the planned floorplan, and the bench prints the victim's
       supply change.
     - Not built yet: the crosstalk bench of the four-channel version, with
       a run at twice the rail resistance whose shift must grow.
   * - R27
     - The supply row's lever had the wrong sign. The line is faster at
       high supply, so a starve current that grows with vdd makes the
       change larger and shortens range B at ff.
     - minor
     - The lever is a larger starved share of the step or a current that
       falls as vdd rises.
     - The short chain at tt at both supply ends, with no share, with a
       share rising with vdd (a 60 um resistor from vdd into vbn) and with
       the adopted shunt, which takes a share falling with vdd, is
       recorded in the design notes (Tap-63 delay over supply, Design
       review R27): the rising share made the range-A change larger
       (23.5 % against 19.3 %) and shortened range B at ff and 1.32 V
       under its target. With the shunt, supply_tap63 read 7.34 % in the
       clean-clone CI run of 4dbe5cb.
