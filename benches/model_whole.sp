todtap model, range-A span of the whole circuit

* scripts/model.tcl fills in the upper-case fields.
.include $HEADER
.include $NETLIST
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/launch.sp
.include $ROOT/circuits/tap_tree.sp
.include $ROOT/circuits/out_buffer.sp
.include $ROOT/circuits/arbiter.sp
.include $ROOT/circuits/todtap.sp
.include $STDCELL
.include $COSIM

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 iref_pin 20u
rref iref_pin 0 1meg

* Run three clock cycles at 200 MHz (rising at 1, 6 and 11 ns), then hold
* the clock low. The third edge is measured at code 0 and again at code 63,
* so the last edge_out rise of the run is that edge through tap 63.
vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 8.5n {vdd}
+ 8.6n 0 11n 0 11.1n {vdd} 13.5n {vdd} 13.6n 0)
xclk clk clk_src vdd 0 sg13g2_buf_4

* code 0, then 63 from 4 ns after the third edge, late enough for a slow
* output edge at code 0 and early enough for the tree to settle before tap
* 63 carries that edge
vsel sel_src 0 pwl(0 0 15n 0 15.1n {vdd})
xsel0 sel0 sel_src vdd 0 sg13g2_buf_4
xsel1 sel1 sel_src vdd 0 sg13g2_buf_4
xsel2 sel2 sel_src vdd 0 sg13g2_buf_4
xsel3 sel3 sel_src vdd 0 sg13g2_buf_4
xsel4 sel4 sel_src vdd 0 sg13g2_buf_4
xsel5 sel5 sel_src vdd 0 sg13g2_buf_4

* range A, a reset pulse ending at 0.7 ns, no calibration
vrange range_src 0 0
xrange range_b range_src vdd 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 0.6n 0 0.7n {vdd})
xrst rst_n rst_src vdd 0 sg13g2_buf_4
vstart start_src 0 0
xstart cal_start start_src vdd 0 sg13g2_buf_4

xdut clk iref_pin range_b sel_tree0 sel_tree1 sel_tree2 sel_tree3 sel_tree4
+ sel_tree5 cal_mode early edge_out vdd 0 todtap

* edge_out load: a flip-flop clock pin and 30 fF of wire
xff ff_q ff_qn edge_out vdd vdd vdd 0 sg13g2_dfrbp_1
cload edge_out 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* print times to 12 digits, so that steps shorter than 1 fs late in a
* long run do not print as equal times
set numdgt=12
save v(clk) v(edge_out)
tran 10p $STOP 0 20p
wrdata $OUTPUT v(clk) v(edge_out)
rusage all
.endc
.end
