# todtap

todtap is a 6-bit tapped delay line hard macro on IHP SG13G2 (sg13_lv MOS,
1.08 to 1.32 V, -40 to 125 C) for the fine edge of a motor-control PWM timer.
It places a clock edge after one of 64 taps of a current-starved delay chain
and reports how many taps fit in one clock period. The line and its
transmission-gate tree are designed and judged as a converter from code to
time: every tap reaches the output through an identical path, and the delay
rises monotonically with the code.

```
            range_b  iref
               |      |
             [bias] --+-- vbn, vbp ---------------------+
                                                        |
 clk --> [launch] --> start dummies --> cell 0 ... cell 63 --> end dummy     [delay_chain]
            ^   |                          |tap0 ... |tap63
   cal_mode |   | launch_ref               v         v
            |   |                  [tap_tree: 64 tap buffers, 6-level TG tree] <-- sel_tree[5:0]
            |   |                          |mux_out
            |   |                  +-------+--------+
            |   |                  v                v
            |   |            [out_buffer]      [arbiter: replica head, replica tree, mutex]
            |   +-------------------------------->  |
            |                      |                | early
            |                   edge_out            v
            +--------------------------------- [todtap_cal FSM] <-- clk, rst_n, cal_start, sel[5:0]
                                                    --> sel_tree[5:0], cal_mode, taps[5:0], cal_busy
```

A mirror bias sets the starve current of every cell from the reference
current. The range bit halves the mirror ratio, so range B covers one
100 MHz period where range A covers one 200 MHz period. For calibration
the FSM runs six trials of three clock periods each, one launch edge per
trial into a quiet line, and binary-searches for the last tap whose delay
from tap 0 is at most one period. An arbiter compares the selected tap,
through the tree, with the next clock edge passed through a replica of the
chain head and one path of the tree, so the static delay of the tree
cancels. The replica head is drawn in the chain's row and extracted with
it.

## Results

Every figure below is from the schematic: the hand-written transistor
netlists with estimated wire capacitors, nothing drawn or extracted. They
come from one run of `signoff run signoff/todtap.toml`, made by `.ci/run`
on a clean clone on 2026-12-23, which simulates each bench at every corner
(tt; ss at 1.08 V and 125 C; ff at 1.32 V and -40 C; ss_cold at 1.08 V and
-40 C) unless its row names one, and gives the worst. The specification's
limits are in signoff/todtap.limits.toml; rows not met, or not built yet,
are listed in signoff/pending.

| Row | Bench | Limit | Figure (where worst) | Status |
|---|---|---|---|---|
| function_tt, function: output edges missing or out of code order | function | 0 | 0 at every corner | met |
| span_a, range A tap 0 to tap 63, both supply ends | linearity_a | at least 5.2 ns | 9.36 ns (ff, 1.32 V) | met |
| span_b, range B tap 0 to tap 63, both supply ends | linearity_b | at least 10.4 ns | 13.10 ns (ff, 1.32 V) | met |
| dnl_a, DNL at the tap nodes | linearity_a | at most 0.5 LSB | 0.005 LSB (ff) | met |
| dnl_b, DNL at the tap nodes | linearity_b | at most 0.5 LSB | 0.002 LSB (ff) | met |
| inl_a, INL, end-point fit, ten mismatch samples | linearity_a | at most 1.5 LSB | 0.23 LSB (ff, sample 1) | met at the tap nodes |
| inl_b, INL, end-point fit, ten mismatch samples | linearity_b | at most 1.5 LSB | 0.22 LSB (ff, sample 1) | met at the tap nodes |
| duty_c0, duty_c32, duty_c63 | duty | 46 to 54 % | 48.3 % (code 63, ss_cold) to 50.4 % (code 0, ss) | met |
| cal_a, range A calibration error | calib_a | within 1 tap | 0 at tt and ff; +40 at ss, +39 at ss_cold | not met at ss, ss_cold |
| cal_b, range B calibration error | calib_b | within 1 tap, tt | 0 (code 39) | met |
| power, range A, 200 MHz, code 32 | power | at most 1.0 mW | 0.619 mW (tt) | met |
| step_a_slow, range-A step (stretch) | linearity_a | at most 120 ps | 299 ps (ss) | stretch, missed |
| supply_tap63, tap-63 delay change over supply (stretch) | supply | at most 12 % | 31.6 % (tt) | stretch, missed |

INL is taken at the tap nodes; the spread of the 64 tree paths is not
added to it yet (see signoff/pending).

Rows of the project's own configuration, for the design review:

| Row | Bench | Limit | Figure (where worst) | Status |
|---|---|---|---|---|
| exit_a, edges missing or extra after cal_busy falls | calib_a | 0 | 0 at tt and ff; 1 at ss and ss_cold | not met at ss, ss_cold |
| exit_b | calib_b | 0 | 0 (tt) | met |
| bias_ratio_n, NMOS current, range B over A | bias | 0.45 to 0.55 | 0.511 to 0.522 | met |
| bias_ratio_p, PMOS current, range B over A | bias | 0.4 to 0.7 | 0.543 to 0.698 | met |
| bias_settle, rails within 0.5 mV after a range change | bias | at most 1000 ns | 525 ns (tt) | met |
| launch_offset, launch_ref one period after launch | launch | within 5 ps | -1.05 ps (ss_cold) | met |
| launch_edges, runts or lost edges at mode changes | launch | 0 | 0 | met |
| tree_select, all 64 codes through the tree alone | tree | 0 | 0 | met |
| tree_spread, spread of the 64 tap-to-mux_out delays | tree_delay | at most 10 ps | 1.35 ps (tt) | met |

After a range change, wait 0.53 us (the bias settling time above, rounded
up) before pulsing cal_start. Range-A calibration is not yet correct at
the slow corners, where the line spans 3.8 clock periods: see
doc/design_notes.rst.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | timer clock, 50% duty, 200 MHz in range A, 100 MHz in range B |
| iref | input | reference current, 20 uA into the pin |
| sel[5:0] | input | tap select |
| range_b | input | 0 selects range A, 1 selects range B |
| cal_start | input | one-cycle pulse, synchronous to clk, starts a calibration |
| rst_n | input | asynchronous active-low reset of the FSM, released synchronously |
| edge_out | output | the delayed clock edge, not valid while cal_busy is high |
| taps[5:0] | output | the last tap whose delay from tap 0 is at most one period |
| cal_busy | output | high from cal_start until taps is valid |

After a change of range_b, wait for the bias to settle (see the bias figure
in the results) before you pulse cal_start. A change of sel can glitch
edge_out for one period. If the whole line is shorter than one period, the
calibration returns 63. edge_out is valid from the third clk edge after
power-up, because the launch divider clears itself over the first two
periods. A calibration takes 23 clock cycles from the edge that samples
cal_start to the fall of cal_busy. rst_n during a calibration returns the
FSM to idle, and the launch block returns to passing clk only while clk and
launch are low, so no runt is launched. Edges already in the line then
leave it within one line span (at most 13 ns in range A).

## Using the project

| Command | What it does |
|---|---|
| `make` | builds everything from source: the FSM for ngspice's d_cosim and the chain's layout |
| `make sim` | runs the main benches at tt side by side, one run folder each under build/sim, and prints the results table and the wall time |
| `make test` | runs the script and logic tests, then `signoff run` on each configuration in signoff/ |

The project needs `signoff`, the sign-off tool installed on the machine,
with ngspice 45, Icarus Verilog 13, Tcl 8.6 with tcllib, and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that what failed is on the
pending list in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and todtap.sp, which wires them |
| layout/ | the Magic script that draws the delay chain, and the script for its image |
| rtl/ | the calibration FSM in SystemVerilog |
| benches/ | ngspice testbenches, and the FSM's d_cosim include |
| scripts/ | Tcl scripts that compute the figures from the benches' waveforms |
| tests/ | tests of the scripts and of the FSM, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the design notes and the delay chain's layout |
