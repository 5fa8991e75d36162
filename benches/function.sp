todtap main function, range A

* Bursts of two clock cycles, one burst per code, codes falling from 63 to
* 0. The clock idles low after each burst until its last edge has left the
* selected tap at the slowest corner, so each output edge belongs to its own
* burst. Every edge still in the line is then past the next, lower code's
* tap and cannot reach edge_out again. The code changes 2 ns before each
* burst, while every tap is low.

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 iref_pin 20u
rref iref_pin 0 1meg

* clock bursts at 4, 30, 52 and 70 ns
vclk clk_src 0 pwl(0 0
+ 4n 0 4.1n {vdd} 6.5n {vdd} 6.6n 0 9n 0 9.1n {vdd} 11.5n {vdd} 11.6n 0
+ 30n 0 30.1n {vdd} 32.5n {vdd} 32.6n 0 35n 0 35.1n {vdd} 37.5n {vdd} 37.6n 0
+ 52n 0 52.1n {vdd} 54.5n {vdd} 54.6n 0 57n 0 57.1n {vdd} 59.5n {vdd} 59.6n 0
+ 70n 0 70.1n {vdd} 72.5n {vdd} 72.6n 0 75n 0 75.1n {vdd} 77.5n {vdd} 77.6n 0)
xclk clk clk_src vdd 0 sg13g2_buf_4

* codes 63, 42, 21 and 0: bits 0, 2 and 4 follow one source, bits 1, 3 and 5 the other
vsel_even even_src 0 pwl(0 {vdd} 28n {vdd} 28.1n 0 50n 0 50.1n {vdd} 68n {vdd} 68.1n 0)
vsel_odd odd_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xsel0 sel0 even_src vdd 0 sg13g2_buf_4
xsel1 sel1 odd_src vdd 0 sg13g2_buf_4
xsel2 sel2 even_src vdd 0 sg13g2_buf_4
xsel3 sel3 odd_src vdd 0 sg13g2_buf_4
xsel4 sel4 even_src vdd 0 sg13g2_buf_4
xsel5 sel5 odd_src vdd 0 sg13g2_buf_4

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
save v(clk) v(edge_out)
tran 20p 81.5n
wrdata function.txt v(clk) v(edge_out)
rusage all
.endc
.end
