Design notes
============

Each entry is a failure met while designing todtap, with its cause and the
fix. Figures are from schematic simulations at the corner named.

Unstarved share of the cell delay
---------------------------------

Failure: a chain of eight cells (tt, 1.2 V) stepped 263 ps at a mirror
ratio of 5.5 and 345 ps at half the current, a ratio of 1.3 where the plan
expects 1.9 or more. Making the switches wider made the chain slower.

Cause: the load of each node is mostly the gates of the next stage's
switches, so the switch resistance times that load is a fixed time that
sizing cannot reduce. The same chain with the starve devices fully on
stepped 92 to 135 ps per cell, about the step the plan asks for. With
sg13_lv thresholds near 0.5 V, a switch driven by a starved ramp conducts
little until its gate is past mid-swing.

Fix: the switches are kept small (NMOS 0.5 um, PMOS 1 um) and the starve
devices sit at the rails. The range-A current is set as low as range B
allows: range B must still span 10.4 ns at ff and 1.32 V with half of it.
The result is a longer range-A span (about 12 ns at tt) and a span ratio
near 1.3. The range-A step at ss misses the stretch row.

Cell delay set by its own devices
---------------------------------

Failure: the first cut's cell stepped 161 ps at tt with its starve gates
tied to the rails against 197 ps starved, so the range bit moved the step
by 24% at tt and 15% at ss, and the range-A line spanned 18.8 ns at ss.

Cause: 0.5 um starve devices in series with 0.5 and 1 um switches and
heavy nodes. The stack was slow even fully on, and the starve devices
worked in triode while the switch limited the edge.

Fix: a 10-cell chain was simulated in plain ngspice at all four corners and
both supply ends, with the range-A current fitted each time so that range B
spanned 10.9 ns at its shortest condition (ff, 1.32 V), and the spans taken
as 63 steps. The figures that set the sizes were:

- With the sizes the architecture gives for its trial (starve devices 2 and
  4 um at 0.13 um, switches 1 and 2 um) and the bias ratio of the first cut,
  the fully-on step at ss was 155 ps a cell, close to the starved step, so
  that cell could not reach a ratio of 1.3 there.
- A plain inverter pair with the same loads stepped 111 ps a cell at ss,
  the floor that no starved cell of these loads can beat.
- Starve devices of ten 0.6 um (N) and ten 1.2 um (P) fingers at 0.13 um,
  with switches of 1 um (N) and 2 um (P) at the output, gave a smallest span
  ratio of 1.342 (ss, 1.08 V), a longest range-A span of 11.7 ns (ss_cold,
  1.08 V) and a fully-on step of 126 ps at ss. More fingers (eight, twelve)
  gave ratios of 1.30 and 1.35, 0.18 um starve devices 1.33, and switches
  of 1.5 and 3 um with sixteen fingers 1.38 at 0.70 mW of chain power
  against 0.51 mW.

The chain uses the ten-finger cell. Each finger equals the bias's diode, so
the mirror ratio is ten (200 uA in range A). On the 64-cell chain,
chain_ratio gives a span ratio of 1.346 (ss, 1.08 V) to 1.563 (ff, 1.32 V),
and linearity_a a range-A span of 7.17 ns (ff, 1.32 V) to 12.0 ns (ss_cold,
1.08 V), in ``signoff sim`` runs of the schematic with estimated wires.

Rise and fall spans differed
----------------------------

Failure: at ff, -40 C and 1.32 V, the rising edge crossed 64 cells up to
270 ps faster than the falling edge, which would move the duty cycle at
code 63 by over 5%.

Cause: the inner node of each cell carried one tap-buffer load and each tap
carried a tap-buffer load and a wire. A rising edge passes an N-starved
inner node and a P-starved tap, a falling edge the reverse, so unequal
loads turn any N to P current difference into a rise-fall difference.

Fix: the inner node carries the same tap-buffer load and an equal wire stub.
The rise and fall spans then agree within 5 ps at every corner tried.

Mirror ratio and N to P balance
-------------------------------

Failure: the starve current was 77 uA where the mirror ratio promised
100 uA, and the range B to range A ratio was 0.6.

Cause: the reference diode was one narrow device and the starve device one
wide device, so narrow-width effects differed. Measured through a chain
inverter, the current was also limited by the switch.

Fix: the starve devices are folded into fingers close to the diode's width.
The bias bench measures the mirror's own output, the starve device with its
drain at vdd/2, and reports ratios of 0.51 (N) and 0.57 (P) at tt.

The P current in range A stays about 9% under the N current at tt, and
about 19% under at ss, 125 C and 1.08 V, because the NMOS branch into the
PMOS diode works at a lower drain voltage than the reference diode and
runs short of headroom at the higher current. The trim of the PMOS diode
matches N and P in range B. Duty cycle does not depend on this balance
(see above).

Operating point at ff and -40 C
-------------------------------

Failure: the operating point of bias and chain in range B at ff, -40 C and
1.32 V failed with "timestep too small" on the reference node.

Cause: the starved internal nodes have almost no conductance at -40 C, and
the solver did not find the bias rails from its default start.

Fix, first: every bench that holds the bias had a .nodeset on vbn and vbp.
That start was later found to fail at ss_cold and on mismatch samples (see
below) and was removed.

Bias settling
-------------

Failure: the first bias bench, with 400 ns between range changes, showed
vbp still moving by 13 mV at the end of a segment.

Cause: vbp carries the gates of every PMOS starve device (about 5 pF with
the decoupling), and the PMOS diode's transconductance at 20 uA gives a time
constant near 70 ns.

Fix: none in the circuit. The bench segments are 600 ns long, and the
settling time is the wait the datasheet gives before cal_start after a
range change. It was about 0.53 us at tt in the first cut. With the
lighter starve devices of the resized chain it is at most 127 ns (ss) in
the clean-clone CI run of commit 4f9cd55.

Arbiter decision sampled too early
----------------------------------

Failure: with the data edge 20 ps ahead of the reference edge, the arbiter
reported the reference first.

Cause: the decision flip-flop was clocked through four plain inverters
after the reference edge, sooner than the grant passed the mutex, its
filter and the buffer.

Fix: the capture delay uses four long-channel inverters. The arbiter core
then decides correctly for 1 ps of lead either way at tt, ss, ff and
ss_cold.

CPU time from ngspice
---------------------

Failure: ``rusage totaltime`` printed nothing in the sign-off runs.

Cause: with a ``save`` list in the deck, ngspice 45 did not print that
line, while ``rusage all`` did.

Fix: every deck ends with ``rusage all``, and a script reads the analysis
time from the log.

Operating point at ss and -40 C
-------------------------------

Failure: every bench with the bias and the chain failed its operating point
at ss_cold, after gmin and source stepping, with "trouble with node
iref_pin". The .nodeset on the bias rails, right at tt and ff, pointed the
solver away from the ss_cold solution (vbn 0.81 V, vbp 0.20 V).

Cause: at -40 C the starved nodes and the latches of launch, arbiter and the
load flip-flop have almost no conductance to either rail.

Fix: the simulation options add a shunt from every node to ground, first
100 GOhm (rshunt=1e11). With it, linearity_a at ff with mismatch still
failed its operating point on sample 2 while the .nodeset was in the
benches, and on samples 3 and 8 once it was removed. At 10 GOhm
(rshunt=1e10, about 130 pA per node at 1.32 V, under 1e-5 of the 20 uA
reference) and with no .nodeset, the operating point converged, by gmin or
source stepping, in operating-point-only copies of the decks of every
bench at every corner it runs at, and of ten mismatch samples of each
linearity bench at ff.

FSM outputs stuck after reset
-----------------------------

Failure: in the first function run every code gave the same delay, and the
edge-order check still passed on a 0.1 ps difference.

Cause: the benches held rst_n low at the operating point and released it
before the first clock edge. Icarus sees the value at time zero as an
initial value, not a falling edge, so the asynchronous reset never acted
and the FSM's registers stayed unknown; the select outputs then stuck.

Fix: the benches start with rst_n high and give it a low pulse after time
zero, which the FSM sees as a reset. The function script now takes a least
step per code (``-min_step_ps``), so a tree that stays on one tap fails it.

Calibration at ss reads edges left in the chain
-----------------------------------------------

Failure: calib_a at ss returned code 56 against an ideal of 16, and one
output edge went missing after cal_busy fell.

Cause: three things, read from the ss waveforms of calib_a.

- The FSM reads early on the falling clk edge 1.5 periods after the clk
  edge that launches the trial. At ss the launch edge leaves 0.73 ns after
  clk, and the reference reaches the arbiter 6.88 ns after the launch edge
  (one period plus 1.88 ns through the replica head and replica tree), 40 ps
  before that falling edge, so the FSM reads the arbiter before it has
  decided. At tt the reference arrives 0.94 ns before the falling edge,
  which is enough there.
- The range-A line spans 3.8 clock periods at ss, not the one period the
  plan assumed. The first trial (code 32, 9.6 ns from tap 0) sees a clock
  edge launched before calibration began, still in the chain.
- With one launch every two periods, a tap whose delay is over two periods
  sees the previous trial's edge first.

Fix: each trial now lasts three clock periods. The launch divider is a
ring of three flip-flops that launches one rising edge at the start of a
trial and holds launch low for the next two periods, and launch_ref rises
one period after launch from an equal stage. The FSM reads early on the
rising clk edge two periods after the launch edge, which leaves the
reference time to pass the replica head and tree at ss and does not move
with the clock's duty (a falling-edge read does). The launch block retimes
cal_mode itself, to the phase where clk and launch are both low, because
rst_n clears cal_mode at any phase. calib_a prints ``read_margin_ns``, the
time from the reference's arrival at the arbiter to the read.

Path offset read from the wrong edge
------------------------------------

Failure: in the runs of calib_a made with ``signoff sim`` at each corner,
the data-minus-reference path offset read -516 ps at ss and -720 ps at
ss_cold, over the 0.4 LSB budget, and -75 ps at tt.

Cause: the script took the tree delay from the first trial, tap 32 to the
next mux_out rise. When tap 32's edge arrives late, the FSM has already
moved the select on, and the mux_out rise belongs to another tap or a
select glitch.

Fix: the script takes the tree delay after cal_busy falls, when the tree
has held the calibrated code for four cycles, from that tap's edge to the
mux_out rise that follows it. On the same tt and ss waveforms the offset is
then 1.2 ps and 7.0 ps, and in the clean-clone CI run with the KLU solver
1.1 ps (tt), 6.9 ps (ss), 1.0 ps (ff) and 5.4 ps (ss_cold).

CPU time undercounted after a reset
-----------------------------------

Failure: in the first clean-clone CI run, linearity_b at ff, sample 1,
printed a CPU time of 145 s for a run whose ngspice process took 303 s,
and supply at tt 107 s for 181 s.

Cause: both decks run two transients with ``reset`` between them, which
starts ngspice's analysis time again, and the script took the last printed
time only.

Fix: these decks print the analysis time before the reset as well, and the
script adds the printed times.

Sign-off over 60 minutes
------------------------

Failure: the first CI run of this state took 3832 s on 8 cores; the
calibration benches, which start last among the long ones, ended the run.

Cause: ngspice's time goes mostly into loading the PSP matrix, and 8
parallel runs slow each other (the tree bench at tt took 249 s in CI
against 169 s with at most five other runs beside it).

Fix: the simulation options select the KLU solver. In ngspice runs of the
CI decks at tt, made side by side with either solver, it cut the
analysis time of linearity_a from 116 s to 99 s, of duty from 564 s to
463 s and of the tree bench from 169 s to 151 s, with the same span, DNL,
INL and duty figures to four digits. No step or tolerance was changed.
The next CI run on a clean clone, with the KLU solver, took 3394 s, of
which the sign-off of the specification rows took 2961 s and the planted
fault 410 s.

Power figure missing in CI
--------------------------

Failure: the first CI run of the power bench gave no figure: "the measure
edge_late found nothing".

Cause: the deck took the supply for its edge threshold from v(vdd), which
its save list left out, so the threshold was not a number.

Fix: the deck saves v(vdd). The clean-clone CI run then gave 0.619 mW.

Supply figure lost at the reset
-------------------------------

Failure: the first supply run at tt gave no tap-63 change figure.

Cause: ``reset`` before the second supply starts a new plot, so the
first run's measure was gone when the change was computed.

Fix: the deck keeps the first delay as a string variable before the
reset. The clean-clone CI run then gave 16.15 ns at 1.08 V and 11.74 ns
at 1.32 V at tt, a change of 31.6 %.

Goals on bench figures
----------------------

Failure: the goals that hold exit_errors at 0 failed with "this run
measured no figure calib_a.exit_errors".

Cause: in a configuration of kind models the goals see the rows' figures
(spec.ROW), not the benches' own.

Fix: the goals bound spec.exit_a and spec.exit_b, the project's rows on
the same figures.

PMOS ratio at the bound
-----------------------

At ss the first cut's bias bench gave a PMOS range-B over range-A ratio of
0.698 against the project's bound of 0.7. With the bias devices at the
starve devices' length and near their finger width, the ratio is 0.55 at
tt and ss and 0.53 at ss_cold (``signoff sim`` runs of the bias bench), so
it keeps margin to both bounds of 0.4 and 0.7.

N and P starve currents
-----------------------

Failure: the N and P starve currents, each read from a starve device with
its drain at vdd/2, differ by more than the 3% that the bias aims at. In
the clean-clone CI run (commit 4f9cd55, mirror ratio 8.57, extracted chain
as the load) the P current was, against the N current, +1.3% in range A
and +9.2% in range B at tt, -5.5% and +1.6% at ss, +9.9% and +19.2% at ff,
and -13.9% and -10.1% at ss_cold.

Cause: every mirror device is 0.13 um long, where the drain voltage moves
the current strongly. The NMOS branch into the PMOS diode sits at
vdd minus the PMOS diode's gate voltage (0.40 V at ss_cold), while the
NMOS diode sits at its own gate voltage (0.73 V), and both differ from the
vdd/2 of the starve devices. At 1.08 V the two diodes leave no room for a
cascode.

Fix: none that meets 3%. The chain passes every edge through one
N-starved and one P-starved transition, so the imbalance moves neither the
duty cycle nor the linearity, and the span rows hold at every corner with
it. The design review's test for the range switch (R1) asks for 3%, so the
balance stands in signoff/pending as not met, with these attempts:

1. Starve devices folded into fingers close to the diode's width, every
   mirror device at the starve devices' length (see Mirror ratio and N to
   P balance): 9% at tt, 19% at ss in the first build.
2. The present bias, all devices 0.13 um, PMOS diode twice the NMOS
   diode: +18.7% worst (ff, range B) and -14.1% (ss_cold, range A).
3. PMOS diode at half the current density (branch twice and PMOS diode
   four times as wide), which raises the branch's drain voltage at
   ss_cold. An operating-point study in plain ngspice (the bias with the
   bias bench's two starve devices at vdd/2, no chain, at tt, ss, ff,
   ss_cold and at ss with 1.32 V and ff with 1.08 V) gave a P-to-N ratio
   spread of 1.40 (largest over smallest of the twelve cases) against
   1.38 for the present bias: no gain, because the branch's drain voltage
   moves with the PMOS diode's gate voltage at every density.

The spread comes from the topology: the branch's drain sits at vdd minus
the PMOS diode's gate voltage, the NMOS diode at its own gate voltage, and
the starve devices near vdd/2, and the three move apart over the corners.
Holding a replica starve pair's middle node at vdd/2 with an amplifier
driving vbp would remove it, but at 1.08 V and -40 C a differential pair
with its input at 0.54 V has no room for a tail device. That circuit was
not built or simulated.

Launch divider state at power-up
--------------------------------

Failure: the first run of the new launch bench gave four edge errors in
its first period. The operating point left all three divider flip-flops
high and the retiming latch at 0.62 V, so launch gave a 1.5 ns pulse and
launch_ref was high before the first clock edge.

Cause: nothing sets the divider's state before the first clock edges.

Fix: the ring cannot hold its launch rail high, so it clears itself within
two periods. Edges from the launch block are valid from the third clk edge
after power-up, and the launch bench checks from there. The calibration
benches sample cal_start later than that.

Launch bench run time
---------------------

Failure: the launch bench took 175 CPU-s for 266 ns with a 2 ps largest
time step.

Cause: the step was far below what the edges need.

Fix: the bench runs with a 10 ps largest step, about 60 CPU-s. A 2 ps rerun
at ss and ss_cold gave launch_ref offsets within 0.05 ps of the 10 ps
figures and duty skews within 0.17 ps.

cal_mode near a rising clk edge
-------------------------------

The retiming latch closes shortly after clk rises. A sweep at tt only,
outside the bench, cleared cal_mode from 400 ps before to 100 ps after the
source edge that would launch. No runt appeared, but the launch edge came
up to about 0.12 ns late. The bench keeps its cal_mode changes at least
0.5 ns from rising edges, so this window is not tested in CI.


Range B short on the extracted chain
------------------------------------

Failure: with the chain drawn and extracted, linearity_b at ff and 1.32 V
spanned 9.77 ns against the row's 10.4 ns, where the schematic with
estimated wires had given 11.28 ns. Range A at tt fell from 8.54 to
7.95 ns.

Cause: the drawn nodes are lighter than the estimate. Every tap carries
3.55 fF in extraction, wire and coupling together, and the shared
diffusion of the folded devices is smaller than the kit's default areas
in the schematic.

Fix: the bias's reference diode, its second range unit and the branch went
from 0.6 to 0.7 um, and the PMOS diode from 1.2 to 1.4 um, so the mirror
ratio is 8.57 (171 uA per starve device in range A). On the extracted
chain range B then spans 10.93 ns at ff and 1.32 V, and range A 12.35 ns
at ss_cold and 1.08 V, inside the project's row of 13 ns but 0.35 ns over
the 12 ns design target.

Extracted chain too slow to simulate
------------------------------------

Failure: once every bench held the extracted chain, linearity_a at tt took
224 CPU-s against 61 s on the schematic, and the bias bench at ss_cold
355 s against 70 s.

Cause: Magic extracts each finger of the ten-finger starve devices as a
transistor of its own, 3,278 transistors against 722 in the schematic.

Fix: make extracts the chain with Magic itself and merges parallel fingers
into one device of the full width and ten fingers (scripts/merge_fingers.tcl),
and the configurations simulate that netlist. The same run took 66 CPU-s
and gave spans 0.2 to 0.9% longer than signoff's own extraction, because
the kit's models spread the fringe capacitance over fingers differently
for one ten-finger device than for ten devices. The extraction marks every
transistor with pre_layout=0, as signoff's own does, so that the models add
no estimate of their own on top of the extracted capacitance. Without it
the spans came out 23% long.

Short-chain bench without its supply
------------------------------------

Failure: the first chain_ratio runs printed no figure: "vsupply equals
what?".

Cause: the deck's save list left out v(vdd), from which it takes the
threshold, and it instantiated the tree's tap buffer, which signoff does
not supply to a deck that holds no tap_tree.

Fix: the deck saves v(vdd), and the tap loads are written as the tap
buffer's first-stage devices.

Crossed corners
---------------

``make crossings`` ran each block's shortest bench once at three crossed
corners, with the extracted chain: ff_hot (ff, 1.08 V, 125 C, bcs
wiring), ss_bcs (ss, 1.08 V, 125 C, bcs wiring) and ff_wcs (ff, 1.32 V,
-40 C, wcs wiring). power holds out_buffer and the arbiter. The arbiter's
own bench, calib_a, was not run there because one run costs 700 to
1,200 CPU-s. Every row held:

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot
     - ss_bcs
     - ff_wcs
   * - span_ratio (chain_ratio)
     - 1.381
     - 1.359
     - 1.534
   * - fully-on step, ps (chain_ratio)
     - 78.0
     - 123.7
     - 51.5
   * - tree_select, errors
     - 0
     - 0
     - 0
   * - bias_ratio_n
     - 0.528
     - 0.515
     - 0.522
   * - bias_ratio_p
     - 0.579
     - 0.555
     - 0.569
   * - P over N current, range A and B, %
     - +7.7, +18.0
     - -5.2, +2.3
     - +10.4, +20.2
   * - bias_settle, ns
     - 132
     - 141
     - 110
   * - launch_offset, ps
     - -0.46
     - -0.85
     - -0.50
   * - launch_edges
     - 0
     - 0
     - 0
   * - power, mW (row held at tt only)
     - 0.629
     - 0.595
     - 0.912

No block stopped working, so no crossing became a row of its own. The
power at ff_wcs, 0.91 mW, is the highest seen and stays under the 1.0 mW
that the specification holds at tt. The N and P currents differ most at
ff, as at the CI corners (see N and P starve currents).

Drawn chain's bench without an operating point at ss_cold
---------------------------------------------------------

Failure: in the first clean-clone CI run, the chain bench at ss_cold gave
no figure: "Transient op failed, timestep too small". It then held two
fixtures, one per range, each with its own bias, launch block, chain and
tree, in one transient.

Cause: at -40 C the solver finds no operating point for either deck by
gmin or source stepping, and ngspice falls back to a transient operating
point. The linearity benches, with one fixture each, reach it, while the
deck with two fixtures did not.

Fix: the bench holds one fixture and runs range B, then range A after
``alterparam`` and ``reset`` on the same sample. It then converged at tt
and ss_cold.

Supply bench lost its edge
--------------------------

Failure: in the clean-clone CI run of commit 4f9cd55 the supply bench gave
no tap-63 change: its measure found no rise of tap 63 after the single
clock edge at 1 ns.

Cause: the bench launched one clock edge right after the operating point.
The new launch divider can start in a wrong state and clears it over the
first two periods, so that first edge is not passed to the chain (see
Launch divider state at power-up).

Fix: the bench gives three clock edges 5 ns apart and measures from the
third to the last rise of tap 63.

Sign-off over 35 minutes with the chain drawn
---------------------------------------------

Failure: the clean-clone CI run of commit 4f9cd55 took 3,223 s on 8 cores
against the aim of 35 minutes, with 19,727 CPU-s of ngspice.

Cause: the calibration benches set the end of the run. calib_b took
1,568 CPU-s and started about 22 minutes in, after the benches whose rows
come first in the limits file, because signoff did not start the benches
in the order of signoff/todtap.toml. calib_a took 756 to 1,347 CPU-s per
corner.

Fix: not made yet. The levers left are one bench in place of tree and
tree_delay (1,612 CPU-s together) and a shorter tail after cal_busy in
calib_b. No tolerance or sample count was changed.

The clean-clone CI run of commit 2fb1902, with the same circuits, took
3,584 s with 23,599 CPU-s: calib_b started 1,610 s into the todtap
sign-off and ran 1,626 s, and the planted fault's four tree runs came
after it (300 s). At 23,599 CPU-s the run cannot end under 49 minutes on
8 cores even with the benches packed perfectly, so the aim needs less
simulation, not only a better order.

Layout rule lost from the Makefile
----------------------------------

Failure: the first clean-clone CI run stopped at once: "No rule to make
target 'build/delay_chain.gds'".

Cause: the edit that made ``make sim`` run its benches side by side
replaced the text up to the next target and took the chain's layout rule
with it. The working tree still held a GDS from earlier, so no local make
showed it.

Fix: the rule is back, and a clone in a scratch folder built the GDS and
the extraction before CI was started again.

Mismatch samples at tt, ss and ss_cold
--------------------------------------

Failure: in the first record of ten fixed-seed samples of linearity_a and
linearity_b at tt, ss and ss_cold (commit 064af39), nine of the sixty
runs gave no figure. On commit 63f2f83, five runs found no operating point
("Transient op failed, timestep too small"): linearity_b at tt (sample 3),
linearity_a at ss_cold (samples 2, 3 and 5) and linearity_b at ss_cold
(sample 4). Range-B samples 5, 7, 8 and 9 at ss_cold converged, but their
last taps fell after the 37 ns stop, so the script found no falling edge.

Cause: the solver, not the circuit. A script that flattens the deck
(4,413 devices, 767 nodes) found no node touched only by gates and
capacitors, and every node reaches a rail through a channel, a resistor or
a source. At the operating point of tt sample 3 the only nodes with no
channel on are 16 inner nodes of series stacks in the launch block and the
load flip-flop. A dc sweep of vdd from 0 to 1.08 V at ss_cold (range-A
sample 2) shows no jump in the bias or the chain, and a supply ramp from
0 V with ``uic`` at tt (sample 3) settles to the rails of ``op`` within
0.1 mV, with only the launch divider's latches in their other stable
state, which the divider clears. With KLU, a gmin step near 1e-5 S leaves
the matrix singular and fills it with NaN ("KLU Matrix is SINGULAR"), and
the transient fallback starts from that state, which is where the NaN at
iref_pin and vbp came from. Without ``klu`` all five decks reached the
transient's operating point by gmin stepping, with the same vbn and vbp as
``op``. Range B at ss_cold with mismatch spans up to 21.5 ns, longer than
the 37 ns stop allowed.

Fix: none in the circuit. The record outside CI runs from
datasheet/mismatch.toml, the sign-off options without ``klu``
(``make mismatch``), and linearity_b's stop bound is 45 ns, which its
runs reach only if an edge is missing. On a sample that converged with
KLU (linearity_a, ss_cold, sample 1) the default solver gave the same
figures to the last digit and took about 20% longer. CI keeps KLU, with
which the ten samples at ff converge. The record on commit 5708c52, with
the extracted chain and the other blocks' schematics, converged in all
sixty runs (6,694 CPU-s):

.. list-table::
   :header-rows: 1

   * - Corner
     - linearity_a INL, LSB
     - linearity_b INL, LSB
     - linearity_a span, ns
     - linearity_b span, ns
   * - tt
     - 0.281 (sample 8)
     - 0.340 (sample 8)
     - 7.81 to 9.63
     - 12.25 to 14.79
   * - ss
     - 0.233 (sample 8)
     - 0.290 (sample 8)
     - 10.53 to 12.00
     - 14.71 to 17.08
   * - ss_cold
     - 0.247 (sample 8)
     - 0.332 (sample 9)
     - 11.18 to 13.89
     - 16.96 to 21.53
   * - ff (the same decks with KLU, see CPU time cut of the benches)
     - 0.318 (sample 8)
     - 0.375 (sample 8)
     -
     -

ff gives the largest INL in both ranges, where the INL rows are held. DNL
was at most 0.065 LSB (range A, ss_cold) and 0.089 LSB (range B, tt).

Range-A span over 13 ns with mismatch
-------------------------------------

Failure: in the same record, range A at ss_cold spanned 13.89 ns on
sample 4, and 13.51 and 13.52 ns on samples 8 and 6, over the 13 ns
(2.6 periods) that the project's row span_a_max holds without mismatch.

Cause: mismatch of the starve devices moves the span by about 0.8 ns
(one sigma) at ss_cold, while the row is judged on the nominal circuit,
12.38 ns at ss_cold and 1.08 V.

Fix: none yet. The design review's hand check found that a trial of
three periods clears a line of up to 13.3 ns, so such a sample could read
an edge left from the previous launch. With the supply shunt (Tap-63
delay over supply) the nominal span fell to 11.65 ns and sample 4 to
13.14 ns, the only sample still over 13 ns. calib_a has not been run
with mismatch at ss_cold. The case stands in signoff/pending.

Model's arbiter unknown after reset
-----------------------------------

Failure: the first run of the logic bench's reset test counted 28 unknown
outputs. early stayed unknown for 14 cycles after rst_n was released.

Cause: before reset the FSM drives cal_mode unknown. The model's launch
divider tested ``!mode``, which is not true for an unknown mode, so the
divider ran, launch_ref rose and the arbiter copied the unknown mux_out
into early. Nothing cleared early until the first calibration's reference
edge.

Fix: the model clears its divider unless cal_mode is known to be high,
which is what the circuit does while cal_mode is low. The reset test then
counts no unknown output. The FSM was not changed.

Planted tree fault ran the tree's timing
----------------------------------------

Failure: in the clean-clone CI run of 2fb1902 the planted fault
swap_tree_taps took 855 CPU-s and 300 s of wall time after the last bench,
because its row, tree_select, came from a bench that also ran the tree's
timing transients.

Fix: the tree bench is now the DC selection sweep alone (43 CPU-s at tt),
and the transients are the bench tree_timing, with the tree and its
drivers in one include that both decks read. At tt, tree_timing printed
the same delays, skew, edge and power as the old bench to the last digit
(159 CPU-s).

Waveform times printed to nine digits
-------------------------------------

Failure: the first tree run of the model bench wrote two time steps near
100 ns with the same printed time, and the waveform reader rejected the
file.

Cause: ngspice prints nine significant digits by default, 1 fs at 100 ns,
and a step near an edge can be shorter.

Fix: every deck that writes a waveform past 100 ns sets ``numdgt=12``
(model decks, calib_a, calib_b, function and duty). duty and function at
tt gave the same figures as before within 0.005 % of duty.

Linearity at mux_out
--------------------

Failure: the first mux_linearity bench held a fixed schedule of select
changes, so that several codes whose tap edges fall at different phases
pass the tree within one period. With mismatch the range-A span moved by
up to 13 % from sample to sample, and the schedule broke. A later version
changed the select 0.45 ns before each tap edge, and mux_out was still at
up to 0.49 V when the tap rose, so six range-A samples of that version do
not count at mux_out.

Cause: mux_out falls slowly after a select change, about 0.7 ns at ff, and
the tap phases of each sample differ.

Fix: each run first measures tap 0 and tap 63 in a short transient, then
builds that sample's schedule and runs it after ``alterparam`` and
``reset``. The select changes 0.9 ns before each tap edge, and the script
fails a code whose mux_out is above 10 % of the supply when its tap rises.
A run costs 800 to 1,060 CPU-s, not the 300 aimed at, so only two samples
per range have run.

Failure: in the record of all twenty samples, range-B samples 3 and 7 at
ff gave no figure: "mux_out does not rise after tap55 at 50.94 ns before
the select changes" (sample 3) and the same for tap 0 at 91.83 ns
(sample 7).

Cause: the launch edges between the groups also run down the line. On
sample 3, whose range-B span is 10.51 ns, the edge launched at 41 ns
reached tap 55 0.25 ns before the select moved on to the next group,
too late for mux_out to rise in the select window. On sample 7, span
13.08 ns, tap 0 rose from the 91 ns launch inside the few picoseconds
where the select bits, changing from 58 to 4, all read low. The script
took every tap edge inside a select window for a passage, and failed the
run on the first that did not reach mux_out; code 55 and code 0 had
passed the tree earlier with their own groups.

Fix: the script no longer takes such a cut edge for a passage, and fails
a code only if it has no other passage, with the same message
(tests linearity-7.15 and 7.16). It prints the count of cut edges as
tree_cut_edges: 7 on range-B sample 3, the first at tap 55, 1 on sample
7 and 0 on the other eighteen runs, whose figures are the same with
either script. The select schedule is unchanged.

The record of all twenty samples at ff (range A on commit eb03421, range
B on commit 9b1d120, the same circuits and decks, range-B samples 3 and
7 read with the fixed script; 20,200 CPU-s in all, 860 to 1,140 a run):
INL at mux_out at most 0.399 LSB in range A and 0.415 LSB in range B
(sample 8 in both), DNL at mux_out at most 0.191 and 0.157 LSB, against
1.5 and 0.5 LSB. The datasheet (Linearity at the output) has each sample.

Runts at a select change
------------------------

Failure: the sel_change bench counted runts, partial swings and lost or
extra edges at every corner (tt, ss and ff), at different clock phases for
each pair of codes.

Cause: the tree switches from one tap to another at once. Unless both taps
are at the same level when the select reaches the tree, mux_out follows
the new tap's level mid-period.

Fix: none in the circuit. The datasheet tells you to treat edge_out as
invalid for one period after sel changes.

Planted buffer fault stopped the model bench
--------------------------------------------

Failure: in the clean-clone CI run of 3dca9d5 the planted fault
out_buffer_pmos_width was not caught. At tt and ff the model bench printed
its figures (duty_min_pct 43.59 at tt), but at ss and ss_cold it stopped:
"no edge_out rise at code 0 between the third clk rise and 13.5 ns".

Cause: the whole-circuit run switched to code 63 2.5 ns after the third
clk rise. With the weak output PMOS, the code-0 edge at ss came later than
that, and a run that stops is no catch.

Fix: the switch comes 4 ns after the third clk rise, still more than 2 ns
before tap 63 carries that edge at ff. With the fault, the bench then gave
duty_min_pct 40.03 at ss and 39.36 at ss_cold. Without it, at tt it gave
the same figures as before (span error 0.094 % against 0.098 %).

Model bench over its CPU budget
-------------------------------

Failure: the model bench took 630 to 1,090 CPU-s per corner in the
clean-clone CI run of 3dca9d5, against 600 set for it, and its planted
fault runs it again at every corner.

Cause: the two tree runs step all 64 codes (140 to 250 CPU-s each), and
the whole-circuit run must reach the third clk edge, because edge_out is
valid only from then (150 to 240 CPU-s). Shorter tree windows saved
little, since the cost is the number of steps.

Fix: the tree runs hold ten codes, not 64. Code 0 and the six codes with
a single select bit set give each level's delay on both sides, and a
code's tree delay is code 0's plus what each of its set bits adds. Codes
42, 63 and 21 are run as checks and must lie within 5 ps of their sums on
both edges, or the bench fails. A check code takes the first window,
because the first tap edge after the operating point comes 0.4 ps early
and in code 0 that offset would enter every sum six times. Before and
after at tt, with ``signoff sim`` of the model bench on the same circuit:

.. list-table::
   :header-rows: 1

   * - Figure
     - 64 codes
     - 10 codes
     - Tenth of the margin
   * - span_a_error_pct
     - 0.0939
     - 0.0915
     - 0.277 (0.23 % against 3 %)
   * - duty_min_pct
     - 49.610
     - 49.610
     - 0.248 (48.48 % against 46 %)
   * - duty_max_pct
     - 50.339
     - 50.339
     - 0.338 (50.62 % against 54 %)
   * - taps_a, taps_b
     - 36, 48
     - 36, 48
     -
   * - cpu_s
     - 673.6
     - 328.2
     -

The codes run lay within 0.97 ps of their sums at tt and 0.38 ps at
ss_cold. At ss_cold the bench took 443.9 CPU-s (1,088 in the CI run of
3dca9d5) and gave 48.476 and 50.618 % of duty, as before to the second
decimal.

Density markers on the FSM's block
----------------------------------

Failure: the kit's KLayout deck gave 15 markers on the routed FSM, one
per layer over the whole block, all density or coverage rules.

Cause: those rules hold for a filled chip. The stock flow fills no Activ
or GatPoly, and its metal fill cleared only the two TopMetal markers.

Fix: none in the block. flow.violations counts the router's report and
every other rule, the bench prints the density markers apart, and they
stand in signoff/pending as flow_density.

CPU time cut of the benches
---------------------------

The plain ngspice benches other than the model, calibration and mux benches
were shortened with the levers of the CI budget: runs that end at the last
measured edge, a larger time step where the print step held it under
20 ps, and fewer saved nodes. Every record below was made with ``signoff
sim`` on the extracted chain, one run at a time per command, for example::

   signoff sim signoff/todtap.toml linearity_a --corner ss --at vdd=1.08 --samples 0 -j 1 --out FOLDER

The before runs used the decks of commit 63f2f83 from a copy of the tree,
and no circuit changed between them and the after runs. A change is kept
when every figure with a row moved by less than a tenth of its margin in
the last CI run (README, results), so the tenths are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row, CI figure
     - Tenth of the margin
   * - linearity_a.span_ns
     - span_a_max, 12.38 ns against 13 ns
     - 62 ps
   * - linearity_a.step_ps
     - step_a_slow (stretch, missed), 177.8 ps against 120 ps
     - 5.8 ps
   * - linearity_a.dnl_max_lsb, inl_max_lsb
     - dnl_a 0.005, inl_a 0.31 LSB
     - 0.0495, 0.119 LSB
   * - linearity_b.span_ns
     - span_b, 11.23 ns against 10.4 ns
     - 83 ps
   * - linearity_b.dnl_max_lsb, inl_max_lsb
     - dnl_b 0.004, inl_b 0.36 LSB
     - 0.0496, 0.114 LSB
   * - chain.dnl_max_lsb
     - chain_dnl, 0.006 LSB
     - 0.0494 LSB
   * - chain_ratio.span_ratio
     - span_ratio, 1.370 against 1.2
     - 0.017
   * - duty.c0_pct, c32_pct, c63_pct
     - duty_c63, 48.2 % against 46 %
     - 0.22 %
   * - launch.ref_offset_ps, edge_errors
     - launch_offset -1.72 ps, launch_edges 0
     - 0.33 ps, none
   * - supply.tap63_change_pct
     - supply_tap63 (stretch, missed), 21.96 % against 12 %
     - 1.0 %
   * - tree_delay.delay_rise_spread_ps
     - tree_spread, 1.35 ps against 10 ps
     - 0.87 ps

The other figures (worst codes, rise-minus-fall spans, steps of range B
and of the short chains) have no row and are listed for the record. The
machine was shared while the records were made, so cpu_s of the same run
varied by up to 10 % (chain at ss_cold gave 197.7 s and 199.0 s for
identical runs).

**linearity_a.** Each run now pauses at every edge of tap 63 and ends at
its second fall, the last edge that the script reads, and the print step
is 15 ps. The window cut alone gave identical waveforms up to the stop. A
20 ps step lengthened the span at ss and 1.08 V by 68.3 ps, over the
tenth of span_a_max, and was dropped. Records at ss_cold and 1.08 V (the
tightest margin), ss and tt at 1.08 V (where the step acts most) and ff:

.. list-table::
   :header-rows: 1

   * - Run
     - cpu_s
     - span_ns
     - step_ps
     - dnl_max_lsb (code)
     - inl_max_lsb (code)
     - rise_fall_span_ps
     - Result
   * - ss_cold, 1.08 V, before
     - 137.9
     - 12.3821
     - 196.541
     - 0.00122 (59)
     - 0.01539 (39)
     - 102.85
     -
   * - ss_cold, 1.08 V, window cut
     - 127.5
     - 12.3821
     - 196.541
     - 0.00122 (59)
     - 0.01539 (39)
     - 102.85
     - identical
   * - ss_cold, 1.08 V, window and 15 ps
     - 115.2
     - 12.4049
     - 196.903
     - 0.00333 (8)
     - 0.01398 (42)
     - 100.47
     - kept, span +22.8 ps
   * - ss_cold, 1.08 V, window and 20 ps
     - 101.4
     - 12.4323
     - 197.338
     - 0.00443 (9)
     - 0.01780 (40)
     - 95.86
     - not taken, span +50.2 ps
   * - ss, 1.08 V, before
     - 81.1
     - 11.2013
     - 177.799
     - 0.00098 (59)
     - 0.01256 (36)
     - 37.94
     -
   * - ss, 1.08 V, window and 15 ps
     - 59.9
     - 11.2323
     - 178.291
     - 0.00164 (10)
     - 0.01353 (37)
     - 36.85
     - kept, span +31.0 ps
   * - ss, 1.08 V, window and 20 ps
     - 41.3
     - 11.2696
     - 178.883
     - 0.00433 (11)
     - 0.01591 (38)
     - 35.06
     - dropped, span +68.3 ps
   * - tt, 1.08 V, before
     - 81.9
     - 9.84617
     - 156.288
     - 0.00182 (11)
     - 0.01873 (32)
     - 45.60
     -
   * - tt, 1.08 V, window and 15 ps
     - 61.2
     - 9.87409
     - 156.732
     - 0.00618 (12)
     - 0.02163 (32)
     - 43.09
     - kept, span +27.9 ps
   * - tt, 1.08 V, window and 20 ps
     - 53.4
     - 9.90577
     - 157.234
     - 0.00789 (11)
     - 0.02908 (30)
     - 41.39
     - not taken, span +59.6 ps
   * - ff, 1.32 V, before
     - 88.5
     - 7.15098
     - 113.508
     - 0.00518 (19)
     - 0.03722 (36)
     - -9.05
     -
   * - ff, 1.32 V, window cut
     - 77.5
     - 7.15098
     - 113.508
     - 0.00518 (19)
     - 0.03722 (36)
     - -9.05
     - identical
   * - ff, 1.32 V, window and 15 ps
     - 73.1
     - 7.17281
     - 113.854
     - 0.00981 (18)
     - 0.05140 (36)
     - -11.47
     - kept, span +21.8 ps
   * - ff, ten mismatch samples and both supply ends, before
     - 1,127.7 in 13 runs
     - 6.2478 to 8.6264
     - 99.17 to 136.93
     - 0.0629 at most
     - 0.3098 (sample 8)
     - -43.98 to 38.37
     -
   * - ff, the same 13 runs, window and 15 ps
     - 912.4 in 13 runs
     - 6.2640 to 8.6518
     - 99.43 to 137.33
     - 0.0626 at most
     - 0.3175 (sample 8)
     - -48.63 to 35.62
     - kept, INL +0.0077 LSB

**linearity_b.** The same window cut as linearity_a, and a print step of
20 ps. The largest span change, +48.1 ps, is at ff and 1.32 V, where the
margin of span_b lies:

.. list-table::
   :header-rows: 1

   * - Run
     - cpu_s
     - span_ns
     - step_ps
     - dnl_max_lsb (code)
     - inl_max_lsb (code)
     - rise_fall_span_ps
     - Result
   * - ff, 1.32 V, before
     - 139.5
     - 11.2337
     - 178.312
     - 0.00433 (3)
     - 0.04946 (36)
     - -64.39
     -
   * - ff, 1.32 V, window cut
     - 110.2
     - 11.2337
     - 178.312
     - 0.00433 (3)
     - 0.04946 (36)
     - -64.39
     - identical
   * - ff, 1.32 V, window and 20 ps
     - 84.2
     - 11.2818
     - 179.076
     - 0.00843 (3)
     - 0.05598 (37)
     - -65.41
     - kept, span +48.1 ps
   * - ss_cold, 1.08 V, before
     - 147.6
     - 18.3853
     - 291.829
     - 0.00289 (54)
     - 0.05285 (30)
     - 105.20
     -
   * - ss_cold, 1.08 V, window and 20 ps
     - 93.1
     - 18.3996
     - 292.056
     - 0.00473 (13)
     - 0.05334 (31)
     - 98.56
     - kept, span +14.3 ps
   * - ss, 1.08 V, before
     - 124.2
     - 15.3802
     - 244.131
     - 0.00180 (19)
     - 0.02682 (39)
     - -16.96
     -
   * - ss, 1.08 V, window and 20 ps
     - 79.7
     - 15.4216
     - 244.788
     - 0.00404 (16)
     - 0.02647 (37)
     - -18.51
     - kept, span +41.4 ps
   * - tt, 1.08 V, before
     - 111.4
     - 14.2476
     - 226.152
     - 0.00180 (1)
     - 0.03160 (37)
     - -3.27
     -
   * - tt, 1.08 V, window and 20 ps
     - 72.4
     - 14.2818
     - 226.695
     - 0.00333 (49)
     - 0.03212 (38)
     - -3.76
     - kept, span +34.2 ps
   * - ff, ten mismatch samples and both supply ends, before
     - 1,464.1 in 13 runs
     - 10.4856 to 13.0628
     - 166.44 to 207.35
     - 0.1042 at most
     - 0.3632 (sample 8)
     - -180.56 to 62.98
     -
   * - ff, the same 13 runs, window and 20 ps
     - 1,150.2 in 13 runs
     - 10.5296 to 13.1093
     - 167.14 to 208.08
     - 0.0993 at most
     - 0.3751 (sample 8)
     - -188.51 to 59.71
     - kept, INL +0.0119 LSB

At ss_cold and 1.08 V tap 63 of range B falls for the second time at
35.56 ns, so the 37 ns bound cut nothing there. Mismatch samples at
ss_cold span up to 21.5 ns in range B and fall after 37 ns, so the bound
was then raised to 45 ns. Runs that end at the second fall do not reach it,
so the figures above hold.

**chain (signoff/delay_chain.toml).** Each range now ends at the second
rise of tap 63, the last edge that the script reads without a fall span,
and the print step is 20 ps. Only chain_dnl is a row. The window cut
saved 18 % at ff and nothing at ss_cold, where the bounds of 27 and 23 ns
are close to the slowest line:

.. list-table::
   :header-rows: 1

   * - Run
     - cpu_s
     - dnl_max_lsb (code, range)
     - span_ns, other_span_ns
     - step_ps
     - inl_max_lsb (code, range)
     - span_ratio
     - Result
   * - ff, before
     - 180.2
     - 0.00602 (56, B)
     - 7.15229, 11.2032
     - 113.528
     - 0.0975 (36, B)
     - 0.638417
     -
   * - ff, window cut
     - 147.3
     - 0.00602 (56, B)
     - 7.15229, 11.2032
     - 113.528
     - 0.0975 (36, B)
     - 0.638417
     - identical
   * - ff, window and 20 ps
     - 139.7
     - 0.01023 (18, A)
     - 7.17737, 11.2544
     - 113.927
     - 0.1092 (37, B)
     - 0.637738
     - kept, DNL +0.0042 LSB
   * - ss_cold, before
     - 197.7
     - 0.00409 (63, B)
     - 12.3822, 18.3625
     - 196.542
     - 0.0499 (43, B)
     - 0.674317
     -
   * - ss_cold, window cut
     - 199.0
     - 0.00409 (63, B)
     - 12.3822, 18.3625
     - 196.542
     - 0.0499 (43, B)
     - 0.674317
     - identical
   * - ss_cold, window and 20 ps
     - 145.1
     - 0.00612 (8, A)
     - 12.4335, 18.3771
     - 197.358
     - 0.0493 (44, B)
     - 0.67658
     - kept, DNL +0.0020 LSB

**chain_ratio.** The run ends once tap 16 of range B, the slowest of the
three chains, has fallen, and the print step is 20 ps. The record is at
ss and 1.08 V, where span_ratio is smallest:

.. list-table::
   :header-rows: 1

   * - Run
     - cpu_s
     - span_ratio
     - step_a_ps, step_b_ps, step_on_ps
     - rise_fall_step_a_ps, rise_fall_step_b_ps
     - Result
   * - ss, 1.08 V, before
     - 80.3
     - 1.36957
     - 165.400, 226.527, 123.732
     - -0.240, 1.074
     -
   * - ss, 1.08 V, window cut
     - 57.1
     - 1.36957
     - 165.400, 226.527, 123.732
     - -0.240, 1.074
     - identical
   * - ss, 1.08 V, window and 20 ps
     - 33.5
     - 1.36441
     - 166.477, 227.143, 125.543
     - -0.292, 1.048
     - kept, ratio -0.0052
   * - ff, 1.32 V, before
     - 96.8
     - 1.55644
     - 104.130, 162.072, 51.518
     - 0.791, 2.239
     -
   * - ff, 1.32 V, window and 20 ps
     - 76.6
     - 1.55691
     - 104.098, 162.071, 51.491
     - 0.738, 2.252
     - kept, ratio +0.0005

The crossed corners of ``make crossings`` run this deck too, so their
chain_ratio figures move by the same amount.

**duty.** The run ends at 68.5 ns in place of 70 ns, just after the last
window of the duty script (code 63, 50 to 68 ns). Record at ss_cold, where
c63_pct is nearest its limit:

.. list-table::
   :header-rows: 1

   * - Run
     - cpu_s
     - c0_pct
     - c32_pct
     - c63_pct
     - mux_out_10_90_ps
     - Result
   * - ss_cold, before
     - 412.3
     - 50.2814
     - 49.2719
     - 48.2491
     - 941.54
     -
   * - ss_cold, ends at 68.5 ns
     - 387.6
     - 50.2814
     - 49.2719
     - 48.2491
     - 941.54
     - kept, identical

**Dropped tries.** None of these decks changed:

.. list-table::
   :header-rows: 1

   * - Bench and run
     - cpu_s
     - Figures before
     - Figures after
     - Result
   * - launch, ss_cold, maximum step 20 ps in place of 10 ps
     - 66.2 to 48.0
     - ref_offset_ps -1.72, edge_errors 0, duty_skew_ps 1.324
     - ref_offset_ps -2.32, edge_errors 0, duty_skew_ps 1.120
     - dropped, offset moved 0.60 ps
   * - supply, tt, run ended at the third rise of tap 63
     - 140.2 to 144.9
     - tap63_low_ns 10.5892, tap63_high_ns 8.49375, tap63_change_pct 21.9614
     - the same
     - dropped, see below
   * - tree_delay, tt, only vdd, mux_out and the taps saved
     - 184.5 to 187.5
     - delay_rise_spread_ps 1.35, delay_fall_spread_ps 0.856, delay_rise_min_ps 673.15, delay_rise_max_ps 674.5, tap_edge_rise_ps 284.925, tap_edge_fall_ps 235.916
     - the same
     - dropped, no gain

At 1.08 V the supply bench's first clock edge does not reach tap 63,
because the launch divider clears its power-up state first (see Supply
bench lost its edge), so tap 63 rose twice and the count never reached
three. That run went on to its 30 ns bound, and only the 1.32 V run ended
early. A count of edges cannot tell which edge the measure reads, so the
bench keeps its fixed window.

The function bench was not changed in these tries. Its print step is
already 20 ps, and with its codes rising from 0 to 63 the select may only
change once every edge of a burst has passed the next code's tap, so the
gaps could not shrink. It was later reordered (see Function bench windows). bias, tree and launch have print steps
of 200 ps, a DC sweep and 2 ps with a 10 ps maximum. The bias figure
takes the end of each segment as its final value, so its window is not a
pure cut.

Across a whole CI run the savings, taken as the measured share of each
bench's CPU-s in the clean-clone run of 3dca9d5, are about 520 CPU-s in
linearity_a (20 %), 850 in linearity_b (27 %), 370 in chain (25 %), 250
in chain_ratio (40 %) and 45 in duty (2 %), about 2,000 CPU-s in all.

A later try moved linearity_b's measured pulse from 11 to 6 ns, with the
first pulse cut to 2.5 ns, so that the run ends 5 ns sooner. At ff and
1.32 V it saved 13% (91.8 to 79.7 CPU-s) and moved the span by -26 ps, but
INL rose from 0.056 to 0.093 LSB, because the measured rise then follows
the first pulse's fall by 2.5 ns where a running range-B clock leaves
5 ns. At ss_cold and 1.08 V it saved 4%. It was dropped, since it
measures a line that the clock never gives.

Function bench windows
----------------------

Failure: the function bench ran 100 ns at every corner, with its four
codes rising from 0 to 63 and bursts 24 ns apart, although only the
code-63 burst needs the whole line to empty.

Cause: with rising codes the select may change only once every edge of a
burst has passed the next code's tap, so each gap was set by a longer line
than its own code's.

Fix: the codes now fall from 63 to 0. When a burst's last edge has left
the selected tap, every edge still in the line is past the next, lower
code's tap, so each window needs only its own code's delay. The windows
are 63 from 2 to 28 ns, 42 from 28 to 50 ns, 21 from 50 to 68 ns and 0
from 68 to 81.5 ns, and the run ends at 81.5 ns. At ss_cold, where the
line is slowest, the last edge of each burst leaves 1.5 to 1.9 ns before
its window closes. Before and after, with ``signoff sim`` of the function
bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - errors
     - delay_c0_ns
     - delay_c21_ns
     - delay_c42_ns
     - delay_c63_ns
     - cpu_s
   * - ff, before
     - 0
     - 0.9719
     - 3.3593
     - 5.7410
     - 8.1188
     - 737.8
   * - ff, after
     - 0
     - 0.9726
     - 3.3607
     - 5.7387
     - 8.1084
     - 692.3
   * - ss_cold, before
     - 0
     - 2.3147
     - 6.4484
     - 10.579
     - 14.704
     - 597.9
   * - ss_cold, after
     - 0
     - 2.3149
     - 6.4496
     - 10.577
     - 14.694
     - 508.2

Only errors has a row, with no margin to spare, and it stayed at 0. The
code-63 delay is now taken on the first clk edge, 10 ps sooner at ff than
on the fourth burst. A first try with windows of 13, 16, 22 and 26 ns
counted 2 errors at ss_cold, because the last fall of code 21 came 90 ps
after its window closed, and the windows were then widened.

Bench CPU figures are elapsed time
----------------------------------

Failure: in the clean-clone CI run of d8b3d49 the benches' cpu_s and the
planted faults' added up to 25,965 s, more than the 24,415 s of user and
system time that ``/usr/bin/time`` counted for the whole of ``make test``,
and benches that had not changed printed more than in the run of 3dca9d5
(calib_a 5,616 against 4,804, calib_b 2,146 against 1,821).

Cause: ngspice 45 here prints "Total analysis time" from the clock on
the wall, not from the process's CPU time. A plain RC ladder of 400
sections with diodes, written for this check and not kept, printed 75.7 s
for 400 ns at a 1 ps print step run alone, against 75.9 s of user and
system time under ``/usr/bin/time``; sixteen copies of a 100 ns run side
by side on the 8 cores each printed 37.5 s against 18.8 s. In CI signoff's eight runs, the
model bench's side-by-side block runs and the chain's configuration share
the 8 cores, so a run waits for a core and its figure grows. The records
of one run at a time on an otherwise quiet machine are near the CPU time;
those made beside other runs (see CPU time cut of the benches) are high
by the same cause.

Fix: not made yet. CI's total comes from ``/usr/bin/time`` and counts
every tool, and the README's table gives the benches' figures as what
they are. scripts/cpu_time.tcl says what it reads. A bench that prints
its own CPU time needs a count taken from the ngspice process itself,
for example its line of /proc at the end of the deck, in every deck.

CI over its CPU budget
----------------------

Failure: the clean-clone CI run of d8b3d49 took 24,415 CPU-s with every
tool counted (24,340 user, 75 system) and 3,430 s of wall time on 8
cores, against the architecture's budget of 22,000 CPU-s for the single
channel and the specification's aim of 30 minutes. The clean-clone run
of 190de64, with the same benches, took 24,121 CPU-s and 3,496 s. The run
of 3dca9d5 took 3,958 s; its CPU time was not counted with every tool. Between the runs of d8b3d49 and 190de64, with no circuit or bench
changed, model_span_a moved from 0.2350 to 0.2366 % and chain_dnl from
0.01275 to 0.01277 LSB; every other row moved by less than 0.01 % of its
value (duty_c63 48.2427 to 48.2454 %). The cause of that difference was
not looked into.

Attempts, each kept with its before-and-after record:

1. The model bench runs its tree on ten codes and builds the rest from
   its levels (Model bench over its CPU budget): cpu_s 673.6 to 328.2 s
   at tt and 1,088 to 443.9 s at ss_cold. In CI the model printed 2,533 s
   and its planted fault 1,454 s, against 3,744 s and an estimated 3,000.
2. The linearity, chain, short-chain and duty benches end at their last
   measured edge and take a 15 or 20 ps step where the figures hold (CPU
   time cut of the benches): about 2,000 CPU-s by the records.
3. The function bench runs its codes from 63 down to 0 with windows set
   by each code's own line (Function bench windows): 737.8 to 692.3 s at
   ff and 597.9 to 508.2 s at ss_cold.

Dropped: the whole model run on the second clk edge (edge_out is valid
from the third), a tolerance or maximum step on the whole-circuit decks
(no effect), the default solver in place of KLU (about 20% slower), and
linearity_b's earlier measured pulse (INL moved).

Cause of the rest: calib_a and calib_b, about 7,800 s of the printed
figures, have windows fixed by the FSM's 23 cycles and the exit check,
and already take a 20 ps step; function and duty are whole-circuit runs
over several bursts or periods. The figure stands in signoff/pending as
``ci_cpu_budget``.

The clean-clone CI run of 4dbe5cb, with the supply shunt and the longer
supply bench, took 19,550 CPU-s (19,476 user, 74 system) and 2,833 s,
under the budget. To see whether the benches had got cheaper,
linearity_a and function at tt were run side by side on one machine from
clones of 190de64 and 4dbe5cb (``signoff sim`` under ``/usr/bin/time``,
four runs at once): 815 and 448 s of user time on 190de64, 835 and 461 s
on 4dbe5cb. The benches cost the same, so the 4,571 CPU-s between the
two CI runs come from the machine or its load, which were not recorded
for the earlier run. The row stays open: the same benches held the
budget on one machine and missed it on another. The clean-clone run of
b94dad1, with no bench changed since 4cb7728 (19,856 CPU-s), took 26,327
CPU-s (26,234 user, 93 system) and 3,736 s, and every bench's printed
cpu_s rose by 12 to 47 % against the run of 4dbe5cb.

Open items not printed by CI
----------------------------

Failure: the clean-clone CI run of d8b3d49 never printed signoff/pending,
so its log did not show what is not built or not met.

Cause: neither .ci/run nor the Makefile read the file.

Fix: .ci/run prints signoff/pending before the tests, and fails if the
file is missing. The clean-clone CI run of 190de64 printed it.


Fixed and starved parts of the step
-----------------------------------

Failure: the stretch rows were missed with no analysis of the cell behind
them. The architecture estimated the fixed part of the step (t0, the
fully-on step) near 112 ps at ss and asked for about 45 ps to reach the
120 ps step row, on the assumption that the starved part (ts) hardly
moves over corners and doubles in range B.

Cause: the estimate was fitted to span ratios, not measured. chain_ratio
on the extracted chain (``signoff sim`` at each corner, commit 3e3704c)
prints the range-A, range-B and fully-on steps (starve gates at the
rails). Its taps carry the tree's gate load only, so its steps are about
7% under linearity_a's. With ts_a = step_a - t0 and ts_b = step_b - t0:

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - t0 (ps)
     - ts_a (ps)
     - ts_b (ps)
     - ts_b / ts_a
   * - tt
     - 1.08
     - 99.1
     - 46.3
     - 109.8
     - 2.37
   * - tt
     - 1.32
     - 65.2
     - 50.9
     - 111.3
     - 2.19
   * - ss
     - 1.08
     - 125.5
     - 40.9
     - 101.6
     - 2.48
   * - ss
     - 1.32
     - 84.3
     - 45.5
     - 105.2
     - 2.31
   * - ff
     - 1.08
     - 78.0
     - 48.5
     - 109.0
     - 2.25
   * - ff
     - 1.32
     - 51.5
     - 52.6
     - 110.6
     - 2.10
   * - ss_cold
     - 1.08
     - 125.5
     - 57.5
     - 144.4
     - 2.51
   * - ss_cold
     - 1.32
     - 75.1
     - 61.8
     - 138.7
     - 2.24

t0 falls by a third to two fifths from 1.08 to 1.32 V, while ts rises by
7 to 11% at a fixed current. t0 at ss and 1.08 V is 2.44 times t0 at ff and
1.32 V, and range B
doubles less than the current would suggest: ts_b is 2.1 to 2.5 times
ts_a, because the slower starved ramp also leaves the switches longer in
their linear region.

Corrected estimate: with a fixed starve current, range B's shortest step
(ff, 1.32 V) must be 173 ps for its 10.9 ns design target, so
t0(ff) + 2.10 ts_a(ff) >= 173 ps, and ts_a at ss and 1.08 V is 0.78 of
ts_a at ff and 1.32 V. The range-A step at ss is then about
64 ps + 2.07 t0(ff), which meets 120 ps only for t0 under 27 ps at ff and
66 ps at ss, half the measured 125.5 ps. The span-ratio target adds a
second floor of its own: with ts_b = 2.48 ts_a at ss, a ratio of 1.3 needs
ts_a >= 0.25 t0, so the step at ss is at least 1.25 t0(ss), 157 ps with
today's cell.

Short chain for the stretch rows
--------------------------------

Failure: every trial of the cell or the bias on the 64-cell extracted
chain costs a redraw and several hundred CPU-s a corner, too slow for the
attempts that the stretch rows need.

Cause: the chain, the tree's loads and the extraction make up the macro's
benches; a trial needs only the cell and the bias.

Fix: benches/short_chain.sp holds three 13-cell chains of the chain's
own cell and loads (range A, range B, starve gates at the rails) and
measures the mean step over eight cells, rising and falling.
scripts/short_chain.tcl runs it at the four corners of the lock and both
supply ends (``make short-chain``, about 35 s on 8 cores) and scales each
step by the macro's step over the built short chain's at the same corner,
supply end and range (benches/short_chain_macro.txt, typed from the
clean-clone CI run of 190de64 and chain_ratio on 3e3704c, and
benches/short_chain_built.txt, written by the script on 3e3704c). The
wire on each node was set by trial at tt: 0 fF gave range-A steps of 142.0
and 116.7 ps at 1.08 and 1.32 V, 3 fF gave 185.3 and 153.6 ps, and 1 fF
gave 156.5 and 129.0 ps against linearity_a's 156.7 and 126.1 ps. With
1 fF the built short chain is within 5.6% of the macro's steps at every
corner (largest at ff, 1.32 V, range B).

Tap-63 delay over supply
------------------------

Failure: the supply row (stretch) read 21.96% at tt against 12% (tap63
from clk, range A, 1.08 against 1.32 V, clean-clone CI run of 190de64).

Cause: t0 falls with vdd and ts rises with it at a fixed current (see
Fixed and starved parts of the step).

Attempts on the short chain, figures scaled to the macro (supply change
at tt, range B's shortest span, range A's longest span, lowest span
ratio, range-A step at ss):

1. Longer starve devices (0.26 um, NMOS 12 um and PMOS 24 um) with the
   bias refitted (diodes 2.1 and 4.2 um at 0.26 um), so that ts is a larger
   share: 22.93%, 10.86 ns, 12.75 ns, 1.358, 183.9 ps. ts became flat
   with vdd but t0 still fell, and two design targets failed.
2. A triode NMOS (0.3/5 um, gate at vdd) from vbn to vss that takes a
   current rising with vdd from the reference, diodes 0.37 um: 10.63%,
   10.40 ns, 1.232 lowest ratio (ss, 1.08 V). The shunt is weaker when
   hot and strong at ff, so ff at 1.32 V became the slowest condition and
   range B's span and the span ratio failed their targets.
3. A resistor-fed shunt mirror: a high-ohmic poly resistor from vdd into
   an NMOS diode, mirrored onto vbn, so the shunt follows vdd minus a
   gate voltage and the poly's negative temperature coefficient makes it
   larger when hot. Short-length mirrors with diodes of 0.37 to 0.47 um
   and 40 to 50 um of resistor gave 1.6 to 12.6%. The 2/2 um and 4/2 um
   mirror, long for matching, with diodes and resistor swept:

   .. list-table::
      :header-rows: 1

      * - Diode (um)
        - Resistor (um)
        - Supply (%)
        - B shortest (ns)
        - A longest (ns)
        - Ratio
        - Step at ss (ps)
      * - 0.31
        - 50
        - 1.93
        - 12.29
        - 11.50
        - 1.289
        - not recorded
      * - 0.40
        - 60
        - 6.62
        - 13.66
        - 11.35
        - 1.334
        - 176.4
      * - 0.40
        - 65
        - 9.38
        - 13.23
        - 11.21
        - 1.323
        - 173.6
      * - 0.42
        - 60
        - 5.85
        - 14.20
        - 11.60
        - 1.349
        - 179.8
      * - 0.42
        - 65
        - 8.60
        - 13.75
        - 11.45
        - 1.338
        - 176.8
      * - 0.44
        - 60
        - 5.14
        - 14.75
        - 11.85
        - 1.363
        - 183.3
      * - 0.45
        - 75
        - 11.39
        - 13.54
        - 11.57
        - 1.342
        - 176.9
      * - 0.50
        - 75
        - 9.82
        - 14.68
        - 12.17
        - 1.375
        - not recorded

Fix: the bias takes attempt 3 with 0.42 um diodes (PMOS diode 0.84 um)
and 60 um of resistor (120 squares). The shunt is 8.9, 10.1 and 11.3 uA
at tt and 1.08, 1.2 and 1.32 V, about half the reference. The kit's
resistor model keeps its temperature coefficient (195 kOhm at 27 C,
226 kOhm at -40 C, 155 kOhm at 125 C in an operating point at the typical
resistor corner) and makes noise: a noise analysis of the bias at tt lists
its body thermal and 1/f noise among the contributions at vbn. With the
extracted chain, ``signoff sim`` at tt gives 7.34% on the supply bench in
range A (10.87 and 10.10 ns) and 0.42% in range B, and 0.730 mW on the
power bench; chain_ratio at the four corners gives a lowest span ratio of
1.342 (ss, 1.08 V). The
bias rows hold at every corner (bias_ratio_n 0.523 to 0.545, bias_ratio_p
0.544 to 0.590, settling 169 to 217 ns), but the shunt lowers the starve
current at ff and 1.32 V, where the mirror's drain-voltage errors weigh
most: the N to P balance of the design review's R1 test moved from +18.7%
to +29.3% worst (ff, range B) and from -14.1% to -18.7% (ss_cold, range A).

The jitter estimate (``make jitter``, tt) rose from 15.1 to 20.7 ps rms,
because the starve current is now about half of the reference while the
reference diode and the shunt both add their noise. A shunt with a second
diode over its resistor's lower end (40 um, diodes 0.50 um) takes 8.2
instead of 10.1 uA at tt and gave 19.1 ps, 5.45% on the supply and a
longest range-A span of 11.75 ns on the short chain; it was not taken,
because it leaves 0.25 ns to the 12 ns target against 0.40 ns.

With the shunt, the ten mismatch samples of range A at ss_cold
(``signoff sim datasheet/mismatch.toml linearity_a --corner ss_cold
--samples 10`` on commit f693a3c, without KLU) span 10.54 to 13.14 ns
(sigma 0.78 ns) at 1.08 V, against up to 13.89 ns before: sample 4 is
still over 13 ns (Range-A span over 13 ns with mismatch). INL at ss_cold
is at most 0.194 LSB. In ``signoff sim`` at ff with KLU, as CI runs it,
inl_a rose from 0.318 to 0.422 LSB and inl_b from 0.375 to 0.590 LSB
(sample 8), inside the 1.0 LSB design target. The same KLU settings at
ss_cold, a corner that CI does not run with mismatch, found no operating
point for two samples of range A and one of range B.

The supply bench now times range B as well, for the datasheet's
shift per mV, so it runs four transients instead of two (341 against
167 CPU-s at tt), and range A's two end at 25 ns instead of 30 ns.

Design review R27, on the short chain at tt without scaling (range-A and
range-B steps at 1.08 and 1.32 V, and the change over their mean):

.. list-table::
   :header-rows: 1

   * - Share of the starve current
     - Range A (ps)
     - Change A
     - Range B (ps)
     - Change B
   * - none (bias of 3e3704c)
     - 156.5, 129.0
     - 19.25%
     - 231.0, 201.3
     - 13.7%
   * - rising with vdd (60 um resistor from vdd into vbn)
     - 149.2, 117.8
     - 23.48%
     - 214.1, 178.7
     - 18.0%
   * - falling with vdd (the adopted shunt)
     - 161.1, 155.7
     - 3.45%
     - 235.3, 244.3
     - -3.7%

The rising share made the change larger and shortened range B at ff and
1.32 V to 9.76 ns scaled to the macro (10.31 ns on the short chain
itself), under its 10.9 ns target and the row's 10.4 ns, as the review
expected.

Range-A step at ss
------------------

Failure: the step row (stretch) read 178.3 ps at ss against 120 ps.

Cause: t0 at ss is 125.5 ps, more than the row, and the span-ratio target
puts the step at no less than 1.25 t0 (see Fixed and starved parts of the
step).

Attempts on the short chain with the adopted bias, figures scaled to the
macro:

1. Lighter nodes: the tap buffer's first stage and the inner node's dummy
   load at the kit's smallest widths (0.15 and 0.3 um): t0 at ss fell from
   125.5 to 118.3 ps and the step to 169.0 ps, with every design target
   held (range B 13.21 ns shortest). Raising the current until range B
   reached 10.9 ns would give about 156 ps and a span ratio of about 1.27,
   under its target.
2. Smaller switches (NMOS 0.6 um, PMOS 1.2 um): t0 at ss rose to 139.4 ps
   and the step was 171.2 ps, with a span ratio of 1.212 (ss, 1.08 V).
3. One starved inverter a tap instead of two, so t0 halves: with the
   current lowered to bring range B back (diodes 0.76 um), 123.1 ps at ss
   with range B 11.32 ns at its shortest, range A 8.26 ns at its longest
   and a lowest ratio of 1.505. Range B at exactly 10.9 ns would give
   about 120 ps with no margin. Such a chain inverts every other tap, so
   the tree would need an inverting path for odd taps and the duty cycle
   would carry the N to P imbalance at every other code; it was not
   taken further.

Fix: none. The row is out of reach with a two-inverter cell, and only a
one-inverter tap with a different tree approaches it. The best figure of
the product stands in signoff/pending.

Rise-minus-fall span with the supply shunt
------------------------------------------

Failure: in the clean-clone CI run of 4dbe5cb the chain's rise-minus-fall
span in range B at ff reached -370 ps on mismatch sample 3 (-158 ps
without mismatch), where the CI run of 2fb1902, before the shunt, gave
181 ps on sample 2. At code 63 that moves edge_out's duty from its value
at code 0 by 3.7% of the 100 MHz period. Range A gave 132 ps (sample 2,
2.6% of the 5 ns period) and 97 ps without mismatch (ss_cold, 1.08 V).
The README had given the 181 ps as under 0.5% of duty; it is 1.8%, and
the README now gives the span over the period.

Cause: not isolated. The shunt lowers the starve current most at ff and
1.32 V, so the starve devices there run at less overdrive and their
mismatch moves the N and P halves of each cell further apart (the design
review's R1 balance moved to +29.3% at ff in range B).

Fix: none yet. The duty rows hold range A without mismatch, and the
model's duty rows, every code in both ranges, are nominal; no bench runs
duty in range B with mismatch. The figures are printed by the linearity
benches in every CI run.

Range-change wait shorter than the settling time
------------------------------------------------

Failure: the README and the datasheet told the user to wait 0.2 us after
a change of range_b, but in the clean-clone CI run of 4dbe5cb the bias
bench gave a settling time of up to 217 ns (ss), against 127 ns before
the supply shunt.

Cause: the wait was not updated with the bias. The slower settling is
most likely the lower current in the mirror's diodes (the shunt takes
about half of the reference at tt), which charge the rails' decoupling
more slowly; that was not checked on its own.

Fix: the wait is now 0.3 us, the settling time rounded up, in both
documents. The bias_settle row (at most 1000 ns) holds.

Supply bench edge count
-----------------------

Failure: none seen; found by reading the supply bench. It times tap 63 at
its last rise in each window, which is the third clock edge's only if
that edge reaches tap 63 before the window ends. A window too short for
the line would time the second edge's rise and give a delay about one
period short, with no error.

Fix: after each transient the deck counts the rises of tap 0 and tap 63
and prints no figure, so the row is not measured and fails, unless the
counts agree in all four windows. ``signoff sim signoff/todtap.toml supply
--corner tt`` gave the same figures as before (7.3423 %), and a copy with
range A's 1.08 V window cut to 18 ns, run once and not kept, printed the
error and failed the row.

Statements on power-up, line span and reference source
------------------------------------------------------

Failure: three statements in the README and the datasheet did not hold
under conditions that the specification allows, though no row is missed.
edge_out was said to be valid from the third clk edge after power-up, but
a whole-macro run at tt with vdd and iref ramped from zero in 20 ns gave
no edge_out edge by 62 ns, with vbn at 0.39 V against 0.636 V settled.
The line span was given as at most 13 ns in range A, but on fast
transistors at 125 C and 1.32 V range A spans 15.3 ns. iref was given as
20 uA alone, but every bench adds 1 Mohm at the pin, and at tt a stiff
20 uA source gave a range-A change over supply of 9.4 % against 7.7 %
with the 1 Mohm. These runs were made outside the project's benches and
are not kept.

Cause: every bench that times an edge starts from the operating point
with the bias settled, and the bias bench, which ramps vdd and iref from
zero, measures its settling only after a change of range_b, so no figure
shows the rails charging from iref after power-up. The 13 ns is the
span_a_max row at the four CI corners, where ff is cold. The supply shunt
takes a share of the reference, so the source's impedance moves every
delay.

Fix: both documents now say that edge_out is not valid until the bias
rails have charged, that this time has not been measured, that the span
exceeds 13 ns on fast transistors at 125 C and 1.32 V, and that every
figure is for 20 uA with 1 Mohm in parallel at the pin.
