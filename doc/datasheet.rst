todtap datasheet
================

todtap is a 6-bit tapped delay line hard macro on IHP SG13G2 for the fine
edge of a motor-control PWM timer. You give it a clock and a code, and it
returns the clock's edge delayed by that many taps of a 64-cell
current-starved chain. A calibration reports how many taps fit in one clock
period, so that your timer can turn a fraction of a period into a code.

The clock enters the launch block and runs down the chain. A balanced tree
of transmission gates passes the selected tap to an output buffer, and
every tap reaches edge_out through an identical path. A mirror bias sets
the starve current of every cell from the reference current iref, less a
share that rises with vdd, so that the line's delay holds over the supply
range. The range bit halves that current, so that range B covers one 100 MHz period
where range A covers one 200 MHz period. For calibration a SystemVerilog
FSM launches single edges into the quiet line and binary-searches, with an
arbiter, for the last tap that is no later than one period after tap 0.

Supply and temperature: 1.08 to 1.32 V and -40 to 125 C, sg13_lv devices.
The drawn delay chain, with its dummies and the arbiter's replica head, is
346.2 by 17.6 um (6,093 um²).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one supply for every block
   * - clk
     - input
     - timer clock, 200 MHz in range A and 100 MHz in range B, duty 45 to
       55 %
   * - iref
     - input
     - reference current, 20 uA into the pin. Every figure is for 20 uA
       with 1 Mohm in parallel at the pin
   * - sel[5:0]
     - input
     - tap select
   * - range_b
     - input
     - 0 selects range A, 1 selects range B
   * - cal_start
     - input
     - a one-cycle pulse, synchronous to clk, starts a calibration
   * - rst_n
     - input
     - asynchronous active-low reset of the FSM, released synchronously
   * - edge_out
     - output
     - the delayed clock edge, not valid while cal_busy is high
   * - taps[5:0]
     - output
     - the last tap whose delay from tap 0 is at most one period
   * - cal_busy
     - output
     - high from cal_start until taps is valid

Normal operation
----------------

With cal_busy low, edge_out follows clk delayed by a fixed insertion delay
plus sel steps. Rising and falling edges are delayed alike, so edge_out
keeps the clock's duty within the duty rows below at every code.

A step is one end-point LSB: the delay of tap 63 minus that of tap 0,
divided by 63. The step depends on process, supply and temperature, which
is why the macro reports taps per period. To place an edge at a fraction f
of the period, use about f × taps, rounded, after a calibration at the
present range and conditions.

Supply sensitivity
~~~~~~~~~~~~~~~~~~

The supply bench times tap 63 from the clock's rising edge at 1.08 and
1.32 V in both ranges at tt (launch block and extracted chain, loaded by
the schematic tree). Supply ripple moves the edge by the shift per mV
below, and the last column gives what 10 mV of ripple does in LSB, with
the step taken as the tap-0 to tap-63 span over 63. iref is 20 uA with
1 Mohm in parallel at the pin. A stiffer source gives a larger change over
supply.

.. list-table::
   :header-rows: 1

   * - Range
     - Tap 63 at 1.08 V
     - Tap 63 at 1.32 V
     - Change
     - Shift per mV
     - 10 mV of ripple
   * - A
     - 10.872 ns
     - 10.102 ns
     - 7.34 %
     - 3.21 ps earlier
     - 0.21 LSB
   * - B
     - 15.413 ns
     - 15.477 ns
     - 0.42 %
     - 0.27 ps later
     - 0.012 LSB

Figures from ``signoff sim signoff/todtap.toml supply --corner tt`` on
commit f693a3c, and the same to the digits given in the clean-clone CI
run of 4dbe5cb; the bias, launch, tree and output
buffer are schematics. In range A the line still gets faster as vdd
rises, because the fixed part of each cell's delay falls with vdd faster
than the shunt slows the starved part. In range B, at half the current,
the two nearly cancel.

Select changes
~~~~~~~~~~~~~~

A change of sel can put a runt on edge_out or drop or add one edge, and
no phase of the clock is safe for every pair of codes. A change is free of
runts only if it reaches the tree while the old and the new tap are at the
same level. For adjacent codes that fails for one step twice per period,
and for codes far apart for their delay difference, taken modulo the
period. Treat edge_out as invalid for one period after sel changes, and
gate your timer's use of it for that period.

The sel_change bench changed sel at eight phases of the clock between
codes 8 and 55 and between codes 31 and 32, and once from 8 to 31, with
the whole circuit in range A (``make sel-change``, run outside CI). Pulses
under 1 ns or swings that miss the 10 % and 90 % bands were counted as
runts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runts
     - Partial swings
     - Extra, missing edges
     - Narrowest pulse
   * - tt (commit 6314bc8)
     - 7
     - 2
     - 2, 1
     - 0.15 ns
   * - ss (commit 010341b)
     - 5
     - 1
     - 2, 2
     - 0.49 ns
   * - ff (commit 010341b)
     - 2
     - 1
     - 1, 0
     - 0.12 ns

Figures from the schematic of every block but the chain, which is its
extracted layout.

Calibration
-----------

Pulse cal_start for one clock cycle. cal_busy rises on the next rising clk
edge, and the FSM runs six trials of three periods each, one launch per
trial, deciding one bit of the code per trial from bit 5 down. taps is
written when the last bit is decided, and cal_busy falls four cycles later,
23 cycles after the edge that sampled cal_start, when the line is empty
again. The first edge on edge_out after cal_busy falls is a normal one.

While cal_busy is high, sel is not used and edge_out carries the trials'
edges, so it must not clock your timer. A cal_start while cal_busy is high
is ignored. rst_n during a calibration returns the FSM to idle, with
cal_mode low and taps cleared to 0. The launch block returns to passing
clk only while clk and its launch rail are low, so it launches no runt,
and edges already in the line leave it within one line span. The span is
longest on fast transistors at 125 C and 1.32 V, and in range A it exceeds
13 ns there. From then on edge_out follows sel.

If the whole line is shorter than one period, the search finds every tap
early and returns 63. A code of 63 therefore means that the line spans at
most one period, not that it spans exactly one. Range A spans at least
9.32 ns (ss_cold, 1.32 V) and range B at least 14.21 ns (ss_cold, 1.32 V), so at the intended
clock rates a calibration returns a code under 63 at every corner.

Range change
------------

A change of range_b moves the starve rails vbn and vbp, and delays are
valid only when they have settled. The bias bench gives a settling time of
at most 217 ns to within 0.5 mV (ss). Wait 0.3 us after range_b changes, then
calibrate. The taps of the other range are not valid.

Reset and power-up
------------------

The launch divider clears itself over the first two periods after power-up,
but edge_out is not valid until iref has charged the bias rails, and their
decoupling makes that take many clock periods. After a fast supply ramp
edge_out gives no edges until well past the third rising clk edge. This
settling time has not been measured, so wait for it before you use
edge_out or pulse cal_start. rst_n clears the FSM at once (taps 0,
cal_busy and cal_mode low, sel_tree equal to sel). The FSM
leaves reset on the second rising clk edge after rst_n rises, and a
cal_start sampled on any later rising edge starts a calibration. rst_n
does not gate edge_out: outside calibration sel reaches the tree at once,
and the function bench, which starts from its operating point with the
bias settled, released reset at 0.7 ns and lost no edge from the first
clock edge at 4 ns at any corner.

Specification rows
------------------

Every row is held by ``signoff run`` in CI at every corner unless the
corner column names one. The corners are tt (1.2 V, 27 C), ss (1.08 V,
125 C), ff (1.32 V, -40 C) and ss_cold (ss, 1.08 V, -40 C). A figure's
source is the simulated view: the delay chain with its replica head is its
drawn layout, a capacitance-only extraction made by Magic, and every other
block is its hand-written schematic. Model figures come from the timed
SystemVerilog model, with delays taken from those views at the same
corner. Unless a row says otherwise, the figures come from the clean-clone CI run of commit 4dbe5cb on 2026-12-25, and
the worst corner is given. The clean-clone run of 4cb7728, with the same
circuits, gave the same figures to the digits given here except dnl_b,
0.0094 LSB at ff.

.. list-table::
   :header-rows: 1
   :widths: 30 14 24 12 20

   * - Row
     - Limit
     - Figure (corner)
     - Corners
     - Source
   * - function_tt, function: output edges missing or out of code order, whole circuit, range A
     - 0
     - 0 (every corner)
     - tt; every
     - extracted chain, other blocks schematic
   * - span_a: range A, tap 0 to tap 63, both supply ends
     - at least 5.2 ns
     - 9.317 ns (ss_cold, 1.32 V)
     - every
     - extracted chain, other blocks schematic
   * - span_b: range B, tap 0 to tap 63, both supply ends
     - at least 10.4 ns
     - 14.211 ns (ss_cold, 1.32 V)
     - every
     - extracted chain, other blocks schematic
   * - dnl_a: DNL at the tap nodes, range A
     - within 0.5 LSB
     - 0.0084 LSB (ff)
     - every
     - extracted chain, other blocks schematic
   * - dnl_b: DNL at the tap nodes, range B
     - within 0.5 LSB
     - 0.0084 LSB (ff)
     - every
     - extracted chain, other blocks schematic
   * - inl_a: end-point INL, range A, ten mismatch samples
     - within 1.5 LSB
     - 0.422 LSB (sample 8)
     - ff
     - extracted chain, other blocks schematic
   * - inl_b: end-point INL, range B, ten mismatch samples
     - within 1.5 LSB
     - 0.590 LSB (sample 8)
     - ff
     - extracted chain, other blocks schematic
   * - duty_c0, duty_c32, duty_c63: duty at codes 0, 32 and 63, 50 % clock
     - 46 to 54 %
     - 48.23 % (code 63, ss_cold) to 50.77 % (code 63, ff)
     - every
     - extracted chain, other blocks schematic
   * - cal_a: range A calibration code minus the ideal code
     - within 1 tap
     - 0 (codes 33 tt, 27 ss, 30 ff, 27 ss_cold)
     - every
     - extracted chain, other blocks schematic, FSM in d_cosim
   * - cal_b: range B calibration code minus the ideal code
     - within 1 tap
     - 1 (code 44 against 43)
     - tt
     - extracted chain, other blocks schematic, FSM in d_cosim
   * - power: range A, 200 MHz, code 32, calibration idle
     - at most 1.0 mW
     - 0.730 mW
     - tt
     - extracted chain, other blocks schematic
   * - model_span_a: model against transistors, range-A span at edge_out
     - within 3 %
     - 0.42 % (ff)
     - every
     - model, and the whole circuit (extracted chain, other blocks schematic)
   * - model_duty_min, model_duty_max: duty at every code, both ranges
     - 46 to 54 %
     - 48.51 % (ss_cold) to 50.95 % (ff)
     - every
     - model
   * - logic_bench: failures of the FSM's self-checking bench around the model
     - 0
     - 0
     - once
     - model and RTL in Icarus
   * - logic_reset: unknown outputs after reset from an unknown state
     - 0
     - 0
     - once
     - model and RTL in Icarus
   * - flow_drc: routing and DRC violations of the FSM's block
     - 0
     - 0 (15 density markers not counted, see Calibration logic)
     - once
     - stock OpenROAD flow
   * - flow_setup: worst setup slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 0.196 ns
     - once
     - stock OpenROAD flow
   * - flow_hold: worst hold slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 0.096 ns
     - once
     - stock OpenROAD flow
   * - supply_tap63 (stretch): tap-63 delay change over the supply range
     - at most 12 %
     - 7.34 %, met
     - tt
     - extracted chain, other blocks schematic
   * - step_a_slow (stretch): range-A step at the slow corner
     - at most 120 ps
     - 179.8 ps, missed
     - ss
     - extracted chain, other blocks schematic

Taps per period
---------------

taps is the last tap whose delay from tap 0 is at most one period, 5 ns in
range A and 10 ns in range B. The model bench computes it at every corner
from the block runs (extracted chain, other blocks schematic), in the
clean-clone CI run of commit 4dbe5cb, and the calibration benches of that
run (range A at every corner, range B at tt) return the same codes with
the whole circuit and the FSM.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range A, 5 ns
     - Range B, 10 ns
     - Calibration, range A
   * - tt (1.2 V, 27 C)
     - 33
     - 44
     - 33 (range B: 44)
   * - ss (1.08 V, 125 C)
     - 27
     - 41
     - 27
   * - ff (1.32 V, -40 C)
     - 30
     - 37
     - 30
   * - ss_cold (1.08 V, -40 C)
     - 27
     - 38
     - 27

In range B at tt the FSM returns 44 and the calibration bench's ideal
code, taken from the tap times of its own run, is 43: tap 44 reached the
tree 0.9 ps after one period, well inside the arbiter's offset, and the
row allows one tap.

Power
-----

The power row holds range A at 200 MHz with code 32 selected and
calibration idle (tt, 1.2 V, 27 C): 0.730 mW. In range B at 100 MHz,
code 32, the macro draws 0.381 mW (``make power-b``, run outside CI on
commit 4dbe5cb, extracted chain, other blocks schematic). The reference current is counted as
drawn from vdd. The FSM's own power is not included.

Jitter
------

An estimate from ngspice's small-signal noise analysis gives
20.7 ps rms of jitter at tap 63 in range A at tt (``make jitter``, run
outside CI on commit f693a3c, schematic bias and
the chain's extracted layout).
ngspice has no periodic noise analysis and its devices are silent in
transient, so this is an estimate, not a simulated jitter. The bias rails
give 20.6 ps of it: their noise, averaged over the line's flight time, is
159 uV on vbn and 300 uV on vbp, mostly flicker noise of the mirror
devices, and it moves every cell together, so it adds linearly along the
line. The 132 transitions of the line add 2.50 ps in quadrature, each
starve device's noise charge over one transition divided by its current.
The switches, the wiring and the chain's own load on the rails are left
out, the two rails are taken as fully correlated, and the noise band is
1 kHz to 100 GHz, so drift slower than about 1 ms is not included.

Linearity at the output
-----------------------

The linearity rows are held at the tap nodes. At mux_out each code
also passes its own tree path, whose mismatch adds to INL. The
mux_linearity benches (``make mux-linearity``, outside CI) run every code
through the tree in one run per mismatch sample, so each code's tree delay
comes from the same sample as its tap time. All twenty fixed-seed samples
at ff (1.32 V, -40 C) have run, one thread a run, with the extracted chain
and the other blocks' schematics: range A on commit eb03421 and range B on
commit 9b1d120, with the same circuits and decks. Range-B samples 3 and 7
are read with the measurement script that comes with this record, which
no longer takes a tap edge that the select change cuts short for a
passage (design notes, Linearity at mux_out). Both scripts were run on
the waveforms of all twenty runs, and the other eighteen read the same
with either.

.. list-table::
   :header-rows: 1

   * - Range, sample
     - INL, DNL at the taps (LSB)
     - INL, DNL at mux_out (LSB)
     - Tree path spread (ps)
   * - A, 1
     - 0.124, 0.059
     - 0.143, 0.123
     - 18.7
   * - A, 2
     - 0.124, 0.056
     - 0.144, 0.120
     - 24.8
   * - A, 3
     - 0.114, 0.048
     - 0.164, 0.191
     - 25.8
   * - A, 4
     - 0.093, 0.058
     - 0.110, 0.121
     - 32.5
   * - A, 5
     - 0.117, 0.049
     - 0.164, 0.176
     - 22.6
   * - A, 6
     - 0.145, 0.057
     - 0.187, 0.118
     - 22.6
   * - A, 7
     - 0.199, 0.051
     - 0.268, 0.184
     - 29.9
   * - A, 8
     - 0.280, 0.062
     - 0.399, 0.153
     - 28.4
   * - A, 9
     - 0.215, 0.058
     - 0.305, 0.157
     - 25.5
   * - A, 10
     - 0.269, 0.048
     - 0.297, 0.124
     - 19.6
   * - B, 1
     - 0.201, 0.085
     - 0.233, 0.131
     - 20.5
   * - B, 2
     - 0.152, 0.067
     - 0.160, 0.101
     - 27.4
   * - B, 3
     - 0.144, 0.080
     - 0.186, 0.148
     - 28.3
   * - B, 4
     - 0.112, 0.076
     - 0.120, 0.106
     - 36.0
   * - B, 5
     - 0.163, 0.080
     - 0.158, 0.126
     - 27.9
   * - B, 6
     - 0.190, 0.087
     - 0.228, 0.109
     - 26.8
   * - B, 7
     - 0.274, 0.072
     - 0.323, 0.157
     - 35.8
   * - B, 8
     - 0.330, 0.083
     - 0.415, 0.135
     - 29.3
   * - B, 9
     - 0.318, 0.097
     - 0.383, 0.133
     - 29.9
   * - B, 10
     - 0.358, 0.061
     - 0.374, 0.106
     - 23.1

At mux_out INL is at most 0.399 LSB in range A (sample 8) and 0.415 LSB
in range B (sample 8), and DNL at most 0.191 LSB (range A, sample 3) and
0.157 LSB (range B, sample 7), against the 1.5 LSB and 0.5 LSB of the
INL and DNL rows. The tree adds up to 0.12 LSB of INL to the taps' figure
of a sample, and in range-B sample 5 it takes 0.005 LSB away. In CI the
row tree_spread_mismatch holds the spread of the 64 tree paths with
mismatch (three samples at tt) to 56 ps, half of the shortest range-A
step.

Curves
------

The curves are drawn by ``make plots`` (scripts/plots.tcl with gnuplot)
from the run folders of the clean-clone CI run of commit 4dbe5cb on 2026-12-25. Each plot names that run and its source in
its title.

.. figure:: delay_a.png

   Range A, delay of each tap from tap 0 at every corner. Extracted chain,
   other blocks schematic.

.. figure:: delay_b.png

   Range B, the same.

.. figure:: linearity_a.png

   Range A, DNL and end-point INL at the tap nodes against the code, at
   every corner without mismatch. Extracted chain, other blocks schematic.

.. figure:: linearity_b.png

   Range B, the same.

.. figure:: delay_model.png

   Delay from the clk rising edge to edge_out rising for every code and
   both ranges, from the model with the block delays of each corner.

.. figure:: duty_model.png

   Duty of edge_out for a 50 % clock at every code and both ranges, from
   the model.

.. figure:: delay_chain.png

   The drawn delay chain with its dummies and the arbiter's replica head,
   346.2 by 17.6 um.

Model
-----

model/todtap.sv is a timed model of the analog macro for logic simulation.
Its ports are those of the analog macro that the FSM sees: clk, range_b,
sel_tree and cal_mode in, edge_out and early out. Each delay comes from a
table, one record per range for the launch block and the output buffer and
one per range and code for each tap and each tree path, all as rise and
fall delays in ps. Every code has its own path from the chain input
through its tree path to edge_out. The launch divider and the arbiter are
modelled from the same table: the reference reaches the arbiter one period
after the launch edge plus the delay of tap 0 through code 0's path,
because the replica head and replica tree copy those, and early is the
level of mux_out when the reference arrives.

The model bench builds the table at each corner from block runs of the
extracted chain in both ranges and of the tree and output buffer. The tree
run selects code 0 and each code with one select bit set, and a code's
tree delay is code 0's plus what each of its set bits adds. Codes 21, 42
and 63 are run as well and must lie within 5 ps of their sums. The bench
then runs the model over every code in both ranges
and compares its range-A span at edge_out, code 0 to code 63, with a short
whole-circuit transistor run. The table stays in the run folder.

Calibration logic
-----------------

The FSM (rtl/todtap_cal.sv) runs at up to 200 MHz. Its select updates
are falling-edge registers, timed as half-cycle paths. The logic bench
runs the FSM around the model in Icarus with tables of several line
lengths and periods, and a reset test from an unknown state. The stock
OpenROAD flow of the kit takes the FSM to a routed block at the slow and
fast Liberty corners with a 5 % derate.

In the flow bench of the clean-clone CI run of commit 3dca9d5, and in
its run of the same script with ``signoff sim`` on commit 5a117a8, the
FSM synthesises to 125 cells, 28 of them
flip-flops, on a 126.72 by 126.72 um block at 36 % utilisation. The
worst setup path is the half-cycle path from the falling-edge cal_mode
register to the sel_tree[5] output at the slow corner. The slacks are
read by OpenROAD from the final database and its extracted parasitics with
one Liberty corner loaded at a time, and both corners use the same wire
RC, because the flow extracts with one set of rules. The kit's DRC deck
also reports 15 density and coverage markers, one per layer over the whole
block. Those rules are written for a filled chip, and the stock flow fills
no Activ or GatPoly, so the markers are not counted as violations. They
are listed as open in signoff/pending.
