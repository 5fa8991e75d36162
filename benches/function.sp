todtap main function, range A

* Bursts of two clock cycles, one burst per code, 34 ns apart. The clock
* idles low between bursts for longer than the slowest line, so each output
* edge belongs to its own burst. The code changes 2 ns before each burst.

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 iref_pin 20u
rref iref_pin 0 1meg

* clock bursts at 4, 38, 72 and 106 ns
vclk clk_src 0 pwl(0 0
+ 4n 0 4.1n {vdd} 6.5n {vdd} 6.6n 0 9n 0 9.1n {vdd} 11.5n {vdd} 11.6n 0
+ 38n 0 38.1n {vdd} 40.5n {vdd} 40.6n 0 43n 0 43.1n {vdd} 45.5n {vdd} 45.6n 0
+ 72n 0 72.1n {vdd} 74.5n {vdd} 74.6n 0 77n 0 77.1n {vdd} 79.5n {vdd} 79.6n 0
+ 106n 0 106.1n {vdd} 108.5n {vdd} 108.6n 0 111n 0 111.1n {vdd} 113.5n {vdd} 113.6n 0)
xclk clk clk_src vdd 0 sg13g2_buf_4

* codes 0, 21, 42 and 63: bits 0, 2 and 4 follow one source, bits 1, 3 and 5 the other
vsel_even even_src 0 pwl(0 0 36n 0 36.1n {vdd} 70n {vdd} 70.1n 0 104n 0 104.1n {vdd})
vsel_odd odd_src 0 pwl(0 0 70n 0 70.1n {vdd})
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
set wr_singlescale
set wr_vecnames
save v(clk) v(edge_out)
tran 20p 140n
wrdata function.txt v(clk) v(edge_out)
rusage all
.endc
.end
