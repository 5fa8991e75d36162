todtap select change, range A

* The clock runs at 200 MHz throughout and the FSM is idle, so sel reaches
* the tree through the FSM's idle path. The select changes every two
* periods, from 21 ns on, each time one eighth of a period later after the
* clock's rising edge: first between codes 8 and 55 (far apart), one change
* at each of the eight phases, then from 8 to 31, then between codes 31 and
* 32 (adjacent) at each phase. Every bit changes at once in all of these.

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 iref_pin 20u
rref iref_pin 0 1meg

* clock, rising at 1 ns and every 5 ns after
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xclk clk clk_src vdd 0 sg13g2_buf_4

* select schedule
vsel0 sel0_src 0 pwl( 0 0 21.025n 0 21.075n {vdd} 31.650n {vdd} 31.700n 0
+ 42.275n 0 42.325n {vdd} 52.900n {vdd} 52.950n 0 63.525n 0 63.575n {vdd}
+ 74.150n {vdd} 74.200n 0 84.775n 0 84.825n {vdd} 95.400n {vdd} 95.450n 0
+ 101.025n 0 101.075n {vdd} 111.025n {vdd} 111.075n 0 121.650n 0
+ 121.700n {vdd} 132.275n {vdd} 132.325n 0 142.900n 0 142.950n {vdd}
+ 153.525n {vdd} 153.575n 0 164.150n 0 164.200n {vdd} 174.775n {vdd}
+ 174.825n 0 185.400n 0 185.450n {vdd})
vsel1 sel1_src 0 pwl( 0 0 21.025n 0 21.075n {vdd} 31.650n {vdd} 31.700n 0
+ 42.275n 0 42.325n {vdd} 52.900n {vdd} 52.950n 0 63.525n 0 63.575n {vdd}
+ 74.150n {vdd} 74.200n 0 84.775n 0 84.825n {vdd} 95.400n {vdd} 95.450n 0
+ 101.025n 0 101.075n {vdd} 111.025n {vdd} 111.075n 0 121.650n 0
+ 121.700n {vdd} 132.275n {vdd} 132.325n 0 142.900n 0 142.950n {vdd}
+ 153.525n {vdd} 153.575n 0 164.150n 0 164.200n {vdd} 174.775n {vdd}
+ 174.825n 0 185.400n 0 185.450n {vdd})
vsel2 sel2_src 0 pwl( 0 0 21.025n 0 21.075n {vdd} 31.650n {vdd} 31.700n 0
+ 42.275n 0 42.325n {vdd} 52.900n {vdd} 52.950n 0 63.525n 0 63.575n {vdd}
+ 74.150n {vdd} 74.200n 0 84.775n 0 84.825n {vdd} 95.400n {vdd} 95.450n 0
+ 101.025n 0 101.075n {vdd} 111.025n {vdd} 111.075n 0 121.650n 0
+ 121.700n {vdd} 132.275n {vdd} 132.325n 0 142.900n 0 142.950n {vdd}
+ 153.525n {vdd} 153.575n 0 164.150n 0 164.200n {vdd} 174.775n {vdd}
+ 174.825n 0 185.400n 0 185.450n {vdd})
vsel3 sel3_src 0 pwl( 0 {vdd} 21.025n {vdd} 21.075n 0 31.650n 0 31.700n {vdd}
+ 42.275n {vdd} 42.325n 0 52.900n 0 52.950n {vdd} 63.525n {vdd} 63.575n 0
+ 74.150n 0 74.200n {vdd} 84.775n {vdd} 84.825n 0 95.400n 0 95.450n {vdd}
+ 111.025n {vdd} 111.075n 0 121.650n 0 121.700n {vdd} 132.275n {vdd}
+ 132.325n 0 142.900n 0 142.950n {vdd} 153.525n {vdd} 153.575n 0 164.150n 0
+ 164.200n {vdd} 174.775n {vdd} 174.825n 0 185.400n 0 185.450n {vdd})
vsel4 sel4_src 0 pwl( 0 0 21.025n 0 21.075n {vdd} 31.650n {vdd} 31.700n 0
+ 42.275n 0 42.325n {vdd} 52.900n {vdd} 52.950n 0 63.525n 0 63.575n {vdd}
+ 74.150n {vdd} 74.200n 0 84.775n 0 84.825n {vdd} 95.400n {vdd} 95.450n 0
+ 101.025n 0 101.075n {vdd} 111.025n {vdd} 111.075n 0 121.650n 0
+ 121.700n {vdd} 132.275n {vdd} 132.325n 0 142.900n 0 142.950n {vdd}
+ 153.525n {vdd} 153.575n 0 164.150n 0 164.200n {vdd} 174.775n {vdd}
+ 174.825n 0 185.400n 0 185.450n {vdd})
vsel5 sel5_src 0 pwl( 0 0 21.025n 0 21.075n {vdd} 31.650n {vdd} 31.700n 0
+ 42.275n 0 42.325n {vdd} 52.900n {vdd} 52.950n 0 63.525n 0 63.575n {vdd}
+ 74.150n {vdd} 74.200n 0 84.775n 0 84.825n {vdd} 95.400n {vdd} 95.450n 0
+ 111.025n 0 111.075n {vdd} 121.650n {vdd} 121.700n 0 132.275n 0
+ 132.325n {vdd} 142.900n {vdd} 142.950n 0 153.525n 0 153.575n {vdd}
+ 164.150n {vdd} 164.200n 0 174.775n 0 174.825n {vdd} 185.400n {vdd}
+ 185.450n 0)
xsel0 sel0 sel0_src vdd 0 sg13g2_buf_4
xsel1 sel1 sel1_src vdd 0 sg13g2_buf_4
xsel2 sel2 sel2_src vdd 0 sg13g2_buf_4
xsel3 sel3 sel3_src vdd 0 sg13g2_buf_4
xsel4 sel4 sel4_src vdd 0 sg13g2_buf_4
xsel5 sel5 sel5_src vdd 0 sg13g2_buf_4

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
save v(clk) v(edge_out) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5)
tran 20p 195n
wrdata sel_change.txt v(clk) v(edge_out) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(sel4) v(sel5)
rusage all
.endc
.end
