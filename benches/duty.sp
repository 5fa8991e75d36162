todtap output duty cycle, range A

* A 50% clock at 200 MHz runs throughout. The code is 0 until 22 ns, 32
* until 44 ns and 63 after, and each is measured once its tap carries the
* clock and the select glitch has passed.

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 iref_pin 20u
rref iref_pin 0 1meg

* clock, rising at 1 ns and every 5 ns after
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xclk clk clk_src vdd 0 sg13g2_buf_4

* codes 0, 32 and 63
vsel_high high_src 0 pwl(0 0 22n 0 22.1n {vdd})
vsel_low low_src 0 pwl(0 0 44n 0 44.1n {vdd})
xsel0 sel0 low_src vdd 0 sg13g2_buf_4
xsel1 sel1 low_src vdd 0 sg13g2_buf_4
xsel2 sel2 low_src vdd 0 sg13g2_buf_4
xsel3 sel3 low_src vdd 0 sg13g2_buf_4
xsel4 sel4 low_src vdd 0 sg13g2_buf_4
xsel5 sel5 high_src vdd 0 sg13g2_buf_4

* range A, a reset pulse ending at 0.7 ns, no calibration
vrange range_src 0 0
xrange range_b range_src vdd 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 0.6n 0 0.7n {vdd})
xrst rst_n rst_src vdd 0 sg13g2_buf_4
vstart start_src 0 0
xstart cal_start start_src vdd 0 sg13g2_buf_4

.include circuits/todtap.sp
.include benches/todtap_cal_cosim.inc

xdut clk iref_pin range_b sel_tree0 sel_tree1 sel_tree2 sel_tree3 sel_tree4
+ sel_tree5 cal_mode early edge_out vdd 0 todtap

* edge_out load: a flip-flop clock pin and 30 fF of wire
xff ff_q ff_qn edge_out vdd vdd vdd 0 sg13g2_dfrbp_1
cload edge_out 0 30f

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(edge_out) v(xdut.mux_out)
* The run ends just after 68 ns, where the duty script's last window closes.
tran 20p 68.5n
wrdata duty.txt v(edge_out) v(xdut.mux_out)
rusage all
.endc
.end
