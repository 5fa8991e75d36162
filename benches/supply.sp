todtap supply sensitivity, launch and chain in range A

* A clock edge runs through the launch block and the chain at 1.08 V and
* again at 1.32 V. The chain is loaded by the tree, as in the macro.

.param supply=1.08
vdd vdd 0 {supply}
iref 0 iref_pin 20u
rref iref_pin 0 1meg

* Three rising clock edges, 5 ns apart, and the third is measured: the
* launch divider clears its power-up state over the first two periods, and
* tap 63 is read at its last rise.
vclk clk_src 0 pwl(0 0 1n 0 1.1n {supply} 3.5n {supply} 3.6n 0 6n 0 6.1n {supply}
+ 8.5n {supply} 8.6n 0 11n 0 11.1n {supply})
xclk clk clk_src vdd 0 sg13g2_buf_4

vrange range_src 0 0
xrange range_b range_src vdd 0 sg13g2_buf_4
vmode mode_src 0 0
xmode cal_mode mode_src vdd 0 sg13g2_buf_4
vsel sel_src 0 0
xsel0 sel0 sel_src vdd 0 sg13g2_buf_4
xsel1 sel1 sel_src vdd 0 sg13g2_buf_4
xsel2 sel2 sel_src vdd 0 sg13g2_buf_4
xsel3 sel3 sel_src vdd 0 sg13g2_buf_4
xsel4 sel4 sel_src vdd 0 sg13g2_buf_4
xsel5 sel5 sel_src vdd 0 sg13g2_buf_4

xbias iref_pin range_b vbp vdd 0 bias
xlaunch clk cal_mode launch launch_ref vdd 0 launch
* estimated wire loads, as in the macro
cwire_launch launch 0 5f
cwire_launch_ref launch_ref 0 5f
xchain launch launch_ref iref_pin vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 
+ tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 
+ tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 
+ tap57 tap58 tap59 tap60 tap61 tap62 tap63 ref_tap vdd 0 delay_chain
* replica head output load: the arbiter's reference buffer, a tap buffer
xref_buffer ref_tap ref_buffer_out vdd 0 tap_tree_tap_buffer
xtree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 
+ tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 mux_out vdd 0 tap_tree
xout mux_out edge_out vdd 0 out_buffer
cload edge_out 0 30f

.control
set num_threads=1
save v(clk) v(tap63)

* delay from the clk pin to tap 63 at each supply end
* Keep the first result as a string, because reset starts a new plot.
tran 20p 30n
meas tran low_supply trig v(clk) val=0.54 rise=3 targ v(tap63) val=0.54 rise=LAST
let tap63_low_ns = low_supply*1e9
set low_ns = "$&tap63_low_ns"
alterparam supply=1.32
* print this analysis time before reset clears it; the script adds the prints
rusage all
reset
tran 20p 30n
meas tran high_supply trig v(clk) val=0.66 rise=3 targ v(tap63) val=0.66 rise=LAST

let tap63_high_ns = high_supply*1e9
let tap63_change_pct = 100*abs($low_ns - tap63_high_ns)/(0.5*($low_ns + tap63_high_ns))
echo "tap63_low_ns = $low_ns"
echo "tap63_high_ns = $&tap63_high_ns"
echo "tap63_change_pct = $&tap63_change_pct"
rusage all
.endc
.end
