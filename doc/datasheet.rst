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
the starve current of every cell from the reference current iref. The
range bit halves that current, so that range B covers one 100 MHz period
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
     - reference current, 20 uA into the pin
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
of the period, use the code f × taps, rounded, after a calibration at the
present range and conditions.

@@SEL_CHANGE@@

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
cal_mode low and taps cleared to 0. The launch block returns to passing clk only while clk and its
launch rail are low, so it launches no runt, and edges already in the line
leave it within one line span (at most 13 ns in range A).

If the whole line is shorter than one period, the search finds every tap
early and returns 63. A code of 63 therefore means that the line spans at
most one period, not that it spans exactly one. Range A spans at least
7.15 ns (ff, 1.32 V) and range B at least 11.23 ns, so at the intended
clock rates a calibration returns a code under 63 at every corner.

Range change
------------

A change of range_b moves the starve rails vbn and vbp, and delays are
valid only when they have settled. The bias bench gives a settling time of
at most 127 ns to within 0.5 mV. Wait 0.2 us after range_b changes, then
calibrate. The taps of the other range are not valid.

Reset and power-up
------------------

The launch divider clears itself over the first two periods after power-up,
so edge_out is valid from the third rising clk edge. rst_n clears the FSM
at once (taps 0, cal_busy and cal_mode low, sel_tree equal to sel). The FSM
leaves reset on the second rising clk edge after rst_n rises, and a
cal_start sampled on any later rising edge starts a calibration.

@@RESULTS@@
