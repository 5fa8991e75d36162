todtap supply sensitivity, launch and chain in both ranges

* A clock edge runs through the launch block and the chain at 1.08 V and
* again at 1.32 V. The chain is loaded by the tree, as in the macro.

.param supply=1.08 use_b=0
vdd vdd 0 {supply}
iref 0 iref_pin 20u
rref iref_pin 0 1meg

* Three rising clock edges, 5 ns apart, and the third is measured: the
* launch divider clears its power-up state over the first two periods, and
* tap 63 is read at its last rise.
vclk clk_src 0 pwl(0 0 1n 0 1.1n {supply} 3.5n {supply} 3.6n 0 6n 0 6.1n {supply}
+ 8.5n {supply} 8.6n 0 11n 0 11.1n {supply})
xclk clk clk_src vdd 0 sg13g2_buf_4

vrange range_src 0 {use_b*supply}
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
save v(clk) v(tap0) v(tap63)

* delays from the third clk rise to tap 0 and tap 63, range A at 1.08 V
* Keep each result as a string, because reset starts a new plot.
tran 20p 25n
meas tran tap0_delay trig v(clk) val=0.54 rise=3 targ v(tap0) val=0.54 rise=LAST
meas tran tap63_delay trig v(clk) val=0.54 rise=3 targ v(tap63) val=0.54 rise=LAST
set a_low_0 = "$&tap0_delay"
set a_low_63 = "$&tap63_delay"
* tap 63 must rise as often as tap 0, or its last rise is an earlier edge's
let n1 = length(time) - 1
let n2 = length(time) - 2
let h0 = v(tap0) gt 0.54
let h63 = v(tap63) gt 0.54
let d0 = h0[1,$&n1] - h0[0,$&n2]
let d63 = h63[1,$&n1] - h63[0,$&n2]
let rises0 = floor(mean(d0 gt 0)*n1 + 0.5)
let rises63 = floor(mean(d63 gt 0)*n1 + 0.5)
let short = rises0 - rises63
set a_low_short = "$&short"
* print this analysis time before reset clears it; the script adds the prints
rusage all

* range A at 1.32 V
alterparam supply=1.32
reset
tran 20p 25n
meas tran tap0_delay trig v(clk) val=0.66 rise=3 targ v(tap0) val=0.66 rise=LAST
meas tran tap63_delay trig v(clk) val=0.66 rise=3 targ v(tap63) val=0.66 rise=LAST
set a_high_0 = "$&tap0_delay"
set a_high_63 = "$&tap63_delay"
* tap 63 must rise as often as tap 0, or its last rise is an earlier edge's
let n1 = length(time) - 1
let n2 = length(time) - 2
let h0 = v(tap0) gt 0.66
let h63 = v(tap63) gt 0.66
let d0 = h0[1,$&n1] - h0[0,$&n2]
let d63 = h63[1,$&n1] - h63[0,$&n2]
let rises0 = floor(mean(d0 gt 0)*n1 + 0.5)
let rises63 = floor(mean(d63 gt 0)*n1 + 0.5)
let short = rises0 - rises63
set a_high_short = "$&short"
rusage all

* range B at 1.32 V
alterparam use_b=1
reset
tran 20p 30n
meas tran tap0_delay trig v(clk) val=0.66 rise=3 targ v(tap0) val=0.66 rise=LAST
meas tran tap63_delay trig v(clk) val=0.66 rise=3 targ v(tap63) val=0.66 rise=LAST
set b_high_0 = "$&tap0_delay"
set b_high_63 = "$&tap63_delay"
* tap 63 must rise as often as tap 0, or its last rise is an earlier edge's
let n1 = length(time) - 1
let n2 = length(time) - 2
let h0 = v(tap0) gt 0.66
let h63 = v(tap63) gt 0.66
let d0 = h0[1,$&n1] - h0[0,$&n2]
let d63 = h63[1,$&n1] - h63[0,$&n2]
let rises0 = floor(mean(d0 gt 0)*n1 + 0.5)
let rises63 = floor(mean(d63 gt 0)*n1 + 0.5)
let short = rises0 - rises63
set b_high_short = "$&short"
rusage all

* range B at 1.08 V
alterparam supply=1.08
reset
tran 20p 30n
meas tran tap0_delay trig v(clk) val=0.54 rise=3 targ v(tap0) val=0.54 rise=LAST
meas tran tap63_delay trig v(clk) val=0.54 rise=3 targ v(tap63) val=0.54 rise=LAST
let b_low_0 = tap0_delay
let b_low_63 = tap63_delay
* tap 63 must rise as often as tap 0, or its last rise is an earlier edge's
let n1 = length(time) - 1
let n2 = length(time) - 2
let h0 = v(tap0) gt 0.54
let h63 = v(tap63) gt 0.54
let d0 = h0[1,$&n1] - h0[0,$&n2]
let d63 = h63[1,$&n1] - h63[0,$&n2]
let rises0 = floor(mean(d0 gt 0)*n1 + 0.5)
let rises63 = floor(mean(d63 gt 0)*n1 + 0.5)
let short = rises0 - rises63
set b_low_short = "$&short"

* change over the mean, shift per mV of vdd, and 10 mV of ripple in LSB
* The LSB is the mean tap-0 to tap-63 span over 63 at the two supply ends.
let a_low_0 = $a_low_0
let a_low_63 = $a_low_63
let a_high_0 = $a_high_0
let a_high_63 = $a_high_63
let b_high_0 = $b_high_0
let b_high_63 = $b_high_63
let tap63_change_pct = 100*abs(a_low_63 - a_high_63)/(0.5*(a_low_63 + a_high_63))
let tap63_b_change_pct = 100*abs(b_low_63 - b_high_63)/(0.5*(b_low_63 + b_high_63))
let shift_a_ps_per_mv = (a_low_63 - a_high_63)*1e12/240
let shift_b_ps_per_mv = (b_low_63 - b_high_63)*1e12/240
let lsb_a_ps = ((a_low_63 - a_low_0) + (a_high_63 - a_high_0))/126*1e12
let lsb_b_ps = ((b_low_63 - b_low_0) + (b_high_63 - b_high_0))/126*1e12
let ripple_a_lsb = 10*abs(shift_a_ps_per_mv)/lsb_a_ps
let ripple_b_lsb = 10*abs(shift_b_ps_per_mv)/lsb_b_ps
let tap63_low_ns = a_low_63*1e9
let tap63_high_ns = a_high_63*1e9
let tap63_b_low_ns = b_low_63*1e9
let tap63_b_high_ns = b_high_63*1e9
* Print the figures only when tap 63's last rise in every window came from
* the third clock edge; a missing figure fails the row.
let missed = abs($a_low_short) + abs($a_high_short) + abs($b_high_short) + abs($b_low_short)
if missed = 0
  echo "tap63_low_ns = $&tap63_low_ns"
  echo "tap63_high_ns = $&tap63_high_ns"
  echo "tap63_change_pct = $&tap63_change_pct"
  echo "tap63_b_low_ns = $&tap63_b_low_ns"
  echo "tap63_b_high_ns = $&tap63_b_high_ns"
  echo "tap63_b_change_pct = $&tap63_b_change_pct"
  echo "shift_a_ps_per_mv = $&shift_a_ps_per_mv"
  echo "shift_b_ps_per_mv = $&shift_b_ps_per_mv"
  echo "lsb_a_ps = $&lsb_a_ps"
  echo "lsb_b_ps = $&lsb_b_ps"
  echo "ripple_a_lsb = $&ripple_a_lsb"
  echo "ripple_b_lsb = $&ripple_b_lsb"
else
  echo "error: tap 63 rose fewer times than tap 0 in a window (range A $a_low_short at 1.08 V, $a_high_short at 1.32 V; range B $b_low_short at 1.08 V, $b_high_short at 1.32 V), so its last rise is not the third edge's"
end
rusage all
.endc
.end
