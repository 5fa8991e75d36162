todtap calibration, range B at 100 MHz

* A reset pulse ends at 0.7 ns and the FSM's release synchroniser lets go
* after two clock edges. cal_start is high across the rising edge at 21 ns
* (R0), so cal_busy falls at R23 and the run stops about four cycles later.
* The user's logic sets sel to the calibrated code, so sel follows taps.

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 iref_pin 20u
rref iref_pin 0 1meg

* clock, rising at 1 ns and every period after
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xclk clk clk_src vdd 0 sg13g2_buf_4

vrange range_src 0 {vdd}
xrange range_b range_src vdd 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 0.6n 0 0.7n {vdd})
xrst rst_n rst_src vdd 0 sg13g2_buf_4
vstart start_src 0 pwl(0 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0)
xstart cal_start start_src vdd 0 sg13g2_buf_4

* sel = taps
xsel0 sel0 taps0 vdd 0 sg13g2_buf_4
xsel1 sel1 taps1 vdd 0 sg13g2_buf_4
xsel2 sel2 taps2 vdd 0 sg13g2_buf_4
xsel3 sel3 taps3 vdd 0 sg13g2_buf_4
xsel4 sel4 taps4 vdd 0 sg13g2_buf_4
xsel5 sel5 taps5 vdd 0 sg13g2_buf_4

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
save v(clk) v(sel_tree0) v(sel_tree1) v(sel_tree2) v(sel_tree3)
+ v(sel_tree4) v(sel_tree5) v(xdut.launch) v(xdut.launch_ref) v(cal_mode) v(cal_busy) 
+ v(edge_out) v(xdut.mux_out) v(xdut.xarb.replica_out) v(taps0) v(taps1) 
+ v(taps2) v(taps3) v(taps4) v(taps5) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) 
+ v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) 
+ v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) 
+ v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) 
+ v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) 
+ v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) 
+ v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31) v(xdut.tap32) 
+ v(xdut.tap33) v(xdut.tap34) v(xdut.tap35) v(xdut.tap36) v(xdut.tap37) 
+ v(xdut.tap38) v(xdut.tap39) v(xdut.tap40) v(xdut.tap41) v(xdut.tap42) 
+ v(xdut.tap43) v(xdut.tap44) v(xdut.tap45) v(xdut.tap46) v(xdut.tap47) 
+ v(xdut.tap48) v(xdut.tap49) v(xdut.tap50) v(xdut.tap51) v(xdut.tap52) 
+ v(xdut.tap53) v(xdut.tap54) v(xdut.tap55) v(xdut.tap56) v(xdut.tap57) 
+ v(xdut.tap58) v(xdut.tap59) v(xdut.tap60) v(xdut.tap61) v(xdut.tap62) 
+ v(xdut.tap63)
tran 20p 292n
wrdata calib_b.txt v(clk) v(sel_tree0) v(sel_tree1) v(sel_tree2)
+ v(sel_tree3) v(sel_tree4) v(sel_tree5) v(xdut.launch) v(xdut.launch_ref) v(cal_mode) 
+ v(cal_busy) v(edge_out) v(xdut.mux_out) v(xdut.xarb.replica_out) v(taps0) 
+ v(taps1) v(taps2) v(taps3) v(taps4) v(taps5) v(xdut.tap0) v(xdut.tap1) 
+ v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) 
+ v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) 
+ v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) 
+ v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) 
+ v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) 
+ v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31) 
+ v(xdut.tap32) v(xdut.tap33) v(xdut.tap34) v(xdut.tap35) v(xdut.tap36) 
+ v(xdut.tap37) v(xdut.tap38) v(xdut.tap39) v(xdut.tap40) v(xdut.tap41) 
+ v(xdut.tap42) v(xdut.tap43) v(xdut.tap44) v(xdut.tap45) v(xdut.tap46) 
+ v(xdut.tap47) v(xdut.tap48) v(xdut.tap49) v(xdut.tap50) v(xdut.tap51) 
+ v(xdut.tap52) v(xdut.tap53) v(xdut.tap54) v(xdut.tap55) v(xdut.tap56) 
+ v(xdut.tap57) v(xdut.tap58) v(xdut.tap59) v(xdut.tap60) v(xdut.tap61) 
+ v(xdut.tap62) v(xdut.tap63)
rusage all
.endc
.end
