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
the FSM launches one edge every two clock periods and binary-searches for
the last tap whose delay from tap 0 is at most one period. An arbiter
compares the selected tap, through the tree, with the next clock edge
passed through a replica of the chain head and one path of the tree, so
the static delay of the tree cancels.

## Results

RESULTS_TABLE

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
calibration returns 63.

## Using the project

| Command | What it does |
|---|---|
| `make` | builds everything from source (the FSM for ngspice's d_cosim) |
| `make sim` | runs the whole circuit at tt, one bench at a time, and prints the results table |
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
| rtl/ | the calibration FSM in SystemVerilog |
| benches/ | ngspice testbenches, and the FSM's d_cosim include |
| scripts/ | Tcl scripts that compute the figures from the benches' waveforms |
| tests/ | tests of the scripts and of the FSM, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
