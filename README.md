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
current, less a shunt that rises with vdd, so that the line's delay holds
over the supply range. The range bit halves the mirror ratio, so range B covers one
100 MHz period where range A covers one 200 MHz period. For calibration
the FSM runs six trials of three clock periods each, one launch edge per
trial into a quiet line, and binary-searches for the last tap whose delay
from tap 0 is at most one period. An arbiter compares the selected tap,
through the tree, with the next clock edge passed through a replica of the
chain head and one path of the tree, so the static delay of the tree
cancels. The replica head is drawn in the chain's row and extracted with
it.

The [datasheet](doc/datasheet.rst) is the user guide: ports, operation,
calibration and range changes, every row with its figure and source, and
the curves.

## Results

The figures below come from one run of `.ci/run` on a clean clone of
commit 4dbe5cb on 2026-12-25, with an empty HOME (`signoff run` of
signoff/todtap.toml and signoff/delay_chain.toml side by side). Every
gating row was met (of the two stretch rows, which gate nothing, the
supply row was met and the step row missed) and every
planted fault was caught in that run, and both configurations ended in
SIGNOFF PASS. That commit has the bias's supply shunt (design notes,
Tap-63 delay over supply), which moved the spans, the duty and the
mismatch figures from those of the clean-clone run of 190de64, the run
before it. The clean-clone run of 4cb7728 on 2026-12-25, whose only
change to a bench is the supply bench's edge count (design notes, Supply
bench edge count), was also green with both configurations in SIGNOFF
PASS and gave the same figures to the digits given here, except dnl_b at
ff, 0.009 against 0.008 LSB, with no circuit changed; it took 19,856
CPU-s (19,783 user, 73 system) and 2,858 s. The clean-clone run of
b94dad1, which changes only documents, was green with both configurations
in SIGNOFF PASS and gives the CPU table below. Its figures were not
compared with the ones here. The delay chain with its replica
head is simulated from its drawn layout: a capacitance-only extraction made
by Magic with the parallel fingers of each device merged. Every other
block is its hand-written schematic. Each bench runs at every corner (tt;
ss at 1.08 V and 125 C; ff at 1.32 V and -40 C; ss_cold at 1.08 V and
-40 C) unless its row names one, and the worst figure is given. The
specification's limits are in signoff/todtap.limits.toml; rows not met, or
not built yet, are listed in signoff/pending.

| Row | Bench | Limit | Figure (where worst) | Source | Status |
|---|---|---|---|---|---|
| function_tt, function: output edges missing or out of code order | function | 0 | 0 at every corner | extracted chain, other blocks schematic | met |
| span_a, range A tap 0 to tap 63, both supply ends | linearity_a | at least 5.2 ns | 9.32 ns (ss_cold, 1.32 V) | extracted chain, other blocks schematic | met |
| span_b, range B tap 0 to tap 63, both supply ends | linearity_b | at least 10.4 ns | 14.21 ns (ss_cold, 1.32 V) | extracted chain, other blocks schematic | met |
| dnl_a, DNL at the tap nodes | linearity_a | at most 0.5 LSB | 0.008 LSB (ff) | extracted chain, other blocks schematic | met |
| dnl_b, DNL at the tap nodes | linearity_b | at most 0.5 LSB | 0.008 LSB (ff) | extracted chain, other blocks schematic | met |
| inl_a, INL, end-point fit, ten mismatch samples | linearity_a | at most 1.5 LSB | 0.42 LSB (ff, sample 8) | extracted chain, other blocks schematic | met at the tap nodes |
| inl_b, INL, end-point fit, ten mismatch samples | linearity_b | at most 1.5 LSB | 0.59 LSB (ff, sample 8) | extracted chain, other blocks schematic | met at the tap nodes |
| duty_c0, duty_c32, duty_c63 | duty | 46 to 54 % | 48.2 % (code 63, ss_cold) to 50.8 % (code 63, ff) | extracted chain, other blocks schematic | met |
| cal_a, range A calibration error | calib_a | within 1 tap | 0 at every corner (codes 33 tt, 27 ss, 30 ff, 27 ss_cold) | extracted chain, other blocks schematic | met |
| cal_b, range B calibration error | calib_b | within 1 tap, tt | 1 (code 44 against 43, tt) | extracted chain, other blocks schematic | met |
| power, range A, 200 MHz, code 32 | power | at most 1.0 mW | 0.730 mW (tt) | extracted chain, other blocks schematic | met |
| model_span_a, model against transistors, range-A span at edge_out | model | within 3 % | 0.42 % (ff) | model, and the whole circuit (extracted chain, other blocks schematic) | met |
| model_duty_min, model_duty_max, every code, both ranges | model | 46 to 54 % | 48.51 % (ss_cold) to 50.95 % (ff) | model | met |
| logic_bench, failures of the FSM's self-checking bench around the model | logic | 0 | 0 | model and RTL in Icarus | met |
| logic_reset, unknown outputs after reset | logic | 0 | 0 | model and RTL in Icarus | met |
| flow_drc, routing and DRC violations of the FSM's block | flow | 0 | 0 (15 density markers not counted, see below) | stock OpenROAD flow | met |
| flow_setup, worst setup slack, slow and fast, 5 % derate | flow | at least 0 | 0.196 ns | stock OpenROAD flow | met |
| flow_hold, worst hold slack, slow and fast, 5 % derate | flow | at least 0 | 0.096 ns | stock OpenROAD flow | met |
| step_a_slow, range-A step (stretch) | linearity_a | at most 120 ps | 179.8 ps (ss) | extracted chain, other blocks schematic | stretch, missed |
| supply_tap63, tap-63 delay change over supply (stretch) | supply | at most 12 % | 7.34 % (tt) | extracted chain, other blocks schematic | stretch, met |

INL is taken at the tap nodes. At mux_out, where each code also passes
its own tree path, all twenty fixed-seed samples at ff have run outside
CI (`make mux-linearity`, range A on commit eb03421 and range B on
9b1d120, extracted chain and the other blocks' schematics): INL at most
0.399 LSB in range A and 0.415 LSB in range B (sample 8 in both), DNL at
most 0.191 and 0.157 LSB (see the datasheet, Linearity at the output).
In CI the row tree_spread_mismatch holds the spread of the 64 tree paths
over three mismatch samples at tt: 44 ps at most against 56 ps. The
mismatch rows run at ff. Ten samples in each range at tt, ss and ss_cold,
run outside CI on commit 5708c52 (`make mismatch`, extracted chain and
the other blocks' schematics, without KLU, with which some of them found
no operating point), converged in all sixty runs and
gave at most 0.281 LSB in range A and 0.340 LSB in range B (tt, sample 8
in both), under the ff figures (design notes, Mismatch samples at tt, ss
and ss_cold). In that record range A at ss_cold spans up to 13.89 ns.
With the supply shunt, range A's ten samples at ss_cold, run again on
commit f693a3c, span up to 13.14 ns (sample 4), still over the 13 ns that
the project's row span_a_max holds on the nominal circuit;
signoff/pending lists it.

The flow bench counts the router's DRC report and every marker of the
kit's KLayout deck except its density and coverage rules. Those give 15
markers on the FSM's block, one per layer over the whole block. They are
written for a filled chip, and the stock flow fills no Activ or GatPoly,
so they are listed as open in signoff/pending (`flow_density`) and the
bench prints them as density_violations.

Rows of the project's own configurations, for the design review:

| Row | Bench | Limit | Figure (where worst) | Source | Status |
|---|---|---|---|---|---|
| span_ratio, range-B step over range-A step, both supply ends | chain_ratio | at least 1.2 | 1.342 (ss, 1.08 V) | extracted chain, other blocks schematic | met |
| span_a_max, range A tap 0 to tap 63, both supply ends | linearity_a | at most 13 ns | 11.65 ns (ss_cold, 1.08 V) | extracted chain, other blocks schematic | met |
| read_margin, reference arrival to the FSM's read | calib_a | at least 1 ns | 2.77 ns (ss_cold) | extracted chain, other blocks schematic | met |
| exit_a, edges missing or extra after cal_busy falls | calib_a | 0 | 0 at every corner | extracted chain, other blocks schematic | met |
| exit_b | calib_b | 0 | 0 (tt) | extracted chain, other blocks schematic | met |
| bias_ratio_n, NMOS current, range B over A | bias | 0.45 to 0.55 | 0.523 to 0.545 | schematic | met |
| bias_ratio_p, PMOS current, range B over A | bias | 0.4 to 0.7 | 0.544 to 0.590 | schematic | met |
| bias_settle, rails within 0.5 mV after a range change | bias | at most 1000 ns | 217 ns (ss) | schematic | met |
| launch_offset, launch_ref one period after launch | launch | within 5 ps | -1.72 ps (ss_cold) | schematic | met |
| launch_edges, runts or lost edges at mode changes | launch | 0 | 0 at every corner | schematic | met |
| tree_select, all 64 codes through the tree alone | tree | 0 | 0 at every corner | schematic | met |
| tree_spread, spread of the 64 tap-to-mux_out delays | tree_delay | at most 10 ps | 1.35 ps (tt) | schematic | met |
| tree_spread_mismatch, the same over three mismatch samples | tree_delay | at most 56 ps | 44 ps (tt, sample 3) | schematic | met |
| chain_dnl (signoff/delay_chain.toml), DNL of the drawn chain over both ranges | chain | at most 0.5 LSB | 0.013 LSB (ff) | extracted chain, other blocks schematic | met, SIGNOFF PASS with DRC, LVS and the layout fault |

The chain prints its rise-minus-fall span, which moves the duty at code 63
from that at code 0 by the span over the period. In the clean-clone CI
run of 4dbe5cb (extracted chain) its magnitude was at most 97 ps in range
A (ss_cold, 1.08 V) and 158 ps in range B (ff, 1.32 V) without mismatch,
1.9% and 1.6% of duty, and with mismatch at ff 132 ps in range A (sample
2, 2.6%) and 370 ps in range B (sample 3, 3.7% of the 100 MHz period).
Before the supply shunt (CI run of 2fb1902) the figures were 103 and 105
ps without mismatch and 181 ps in range B on sample 2 at ff (1.8%). The
duty rows run range A without mismatch; duty in
range B with mismatch has not been run. After a range change, wait 0.3
us (the bias settling time of 217 ns, rounded up) before pulsing
cal_start.

The FSM reads the arbiter on a rising clk edge, so the read does not move
with the clock's duty: calib_a at ss_cold with the extracted chain and a
45% or a 55% clock (two `signoff sim` runs, the commands that `make
calib-duty` now gives, made once outside CI on commit 0e92691 with the duty
parameter added) found code 25, the ideal, with no
exit errors and a read margin of 2.74 ns at both.

### CPU time

The total is the user and system time of every process that `make test`
starts in `.ci/run` (the build, the script and logic tests, signoff,
ngspice, Icarus, Yosys, OpenROAD, Magic, Netgen and KLayout), counted by
`/usr/bin/time` around it. Each bench also prints cpu_s: for the ngspice
benches it is the sum of ngspice's "Total analysis time" lines, the
model bench adds up its own ngspice runs, and the logic and flow benches
give the user and system time of their child processes. ngspice 45 here takes that
figure from the clock on the wall, not from the process's CPU time:
sixteen copies of a plain RC ladder run side by side on the 8 cores each
printed 37.5 s against 18.8 s of user and system time (design notes,
Bench CPU figures are elapsed time). Under CI's load the per-bench
figures are therefore high, and they add up to more than the total.

From the clean-clone run of commit b94dad1 on 2026-12-25:

| Bench | Runs | cpu_s in all (elapsed analysis time) | Longest run, s |
|---|---|---|---|
| calib_a | 4 | 5,578 | 1,769 (ff) |
| duty | 4 | 2,802 | 970 (ff) |
| linearity_b | 22 | 2,744 | 148 (ff, 1.32 V) |
| model | 4 | 2,533 | 731 (ff) |
| function | 4 | 2,491 | 790 (ff) |
| linearity_a | 22 | 2,113 | 114 (ff, sample 2) |
| calib_b | 1 | 2,072 | 2,072 (tt) |
| tree_delay, with three mismatch samples | 7 | 1,723 | 265 (ff) |
| chain (signoff/delay_chain.toml) | 4 | 974 | 278 (ff) |
| chain_ratio | 8 | 624 | 106 (ff, 1.32 V) |
| bias | 4 | 410 | 110 (ss) |
| power | 1 | 401 | 401 (tt) |
| tree | 4 | 389 | 218 (ss_cold) |
| supply | 1 | 364 | 364 (tt) |
| launch | 4 | 293 | 76 (tt) |
| flow | 1 | 101 | 101 |
| logic | 1 | 1 | 1 |
| out_buffer_pmos_width (planted fault, model bench) | 4 | 1,743 | 491 (ff) |
| swap_tree_taps (planted fault, tree bench) | 4 | 335 | 177 (ss_cold) |
| cal_start_restart (planted fault, logic bench) | 1 | under 1 | under 1 |
| chain's layout fault (signoff/delay_chain.toml) | 1 | no cpu_s | |
| **Total**, every tool, user and system time of `make test` | | **26,327 CPU-s** (26,234 user, 93 system) | |

That run took 3,736 s (62 minutes) of wall time on 8 cores, against the
aim of 30 minutes, and its total is 4,327 CPU-s over the budget of
22,000. No bench changed after 4cb7728, whose clean-clone run took 19,856
CPU-s and 2,858 s (4dbe5cb's took 19,550 CPU-s and 2,833 s), yet the
total rose by 33 % and every bench's cpu_s by 12 to 47 % against 4dbe5cb's
table, so the rise is in the machine that ran it or its load and not in
the benches. The clean-clone run of 190de64
took 24,121 CPU-s and 3,496 s. Earlier, linearity_a and function at tt,
run side by side on one machine from clones of 190de64 and 4dbe5cb, took
815 and 448 s of user time on 190de64 against 835 and 461 s on 4dbe5cb.
signoff/pending keeps `ci_cpu_budget` open with these figures. Divided by
2 the total is 13,164 s, 219 minutes: a 2-core machine, with its 120
minutes for CI, would not land this run.

The model bench runs its block simulations side by side, so it can use
more than one core, and signoff starts the runs in the order of the
locked rows, the longest (calib_b, calib_a and the model) first. The
tree's timing transients run only in `make tree-timing`, outside CI.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | timer clock, 50% duty, 200 MHz in range A, 100 MHz in range B |
| iref | input | reference current, 20 uA into the pin. Every figure is for 20 uA with 1 Mohm in parallel at the pin |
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
calibration returns 63. The launch divider clears itself over the first
two clk periods after power-up, but edge_out is not valid until iref has
charged the bias rails, and their decoupling makes that take many clock
periods. After a fast supply ramp edge_out gives no edges until well past
the third clk edge. This settling time has not been measured, so wait for
it before you use edge_out or pulse cal_start. A calibration takes 23
clock cycles from the edge that samples cal_start to the fall of cal_busy. rst_n during a calibration returns the
FSM to idle, and the launch block returns to passing clk only while clk and
launch are low, so no runt is launched. Edges already in the line then
leave it within one line span. The span is longest on fast transistors at
125 C and 1.32 V, and in range A it exceeds 13 ns there.

## Using the project

| Command | What it does |
|---|---|
| `make` | builds everything from source: the FSM for ngspice's d_cosim and the chain's layout |
| `make sim` | runs the main benches at tt side by side, one run folder each under build/sim, and prints the results table and the wall time |
| `make test` | runs the script and logic tests, then `signoff run` on each configuration in signoff/, side by side |
| `make crossings` | runs each block's shortest bench at the crossed corners, outside CI |
| `make mismatch` | runs ten mismatch samples of the linearity benches at tt, ss and ss_cold, without KLU, outside CI (CI runs ff) |
| `make calib-duty` | runs range-A calibration at ss_cold with a 45% and a 55% clock, outside CI |
| `make mux-linearity` | runs INL and DNL at mux_out, ten mismatch samples at ff in each range, outside CI |
| `make sel-change` | counts runts on edge_out when sel changes at eight clock phases, at tt, ss and ff, outside CI |
| `make tree-timing` | runs the tree's delays, skew, edges and power at codes 0, 21, 42 and 63, at tt, ss and ff, outside CI |
| `make power-b` | runs the power bench in range B at 100 MHz, outside CI |
| `make jitter` | estimates the jitter of tap 63 from .noise, outside CI |
| `make short-chain` | runs the 13-cell trial chains of the bias and the cell at every corner and supply end, scaled to the macro, outside CI |
| `make plots PLOT_LABEL="..."` | draws the datasheet's curves into doc/ from a finished sign-off run (needs gnuplot) |

The project needs `signoff`, the sign-off tool installed on the machine,
with ngspice 45, Icarus Verilog 13, Tcl 8.6 with tcllib, Magic, Yosys,
KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`
(default /opt/orfs/flow), and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that what failed is on the
pending list in signoff/pending, which `.ci/run` prints before the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and todtap.sp, which wires them |
| layout/ | the Magic script that draws the delay chain, and the script for its image |
| rtl/ | the calibration FSM in SystemVerilog |
| benches/ | ngspice testbenches, the FSM's d_cosim include, and the SystemVerilog testbenches of the logic bench |
| scripts/ | Tcl scripts that compute the figures from the benches' waveforms |
| tests/ | tests of the scripts and of the FSM, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (todtap.toml for the macro, delay_chain.toml for the drawn chain), the locked limits and the pending list |
| crossings/ | the configuration of the crossed corners that `make crossings` runs outside CI |
| model/ | the timed SystemVerilog model of the analog macro and its testbench |
| flow/ | the settings and constraints that take the FSM through the stock OpenROAD flow |
| doc/ | the datasheet, the design review table, the design notes, the delay chain's layout and the datasheet's plots |
