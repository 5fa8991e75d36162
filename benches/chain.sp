todtap drawn chain linearity, both ranges

* The blocks around the chain stay schematic
.include circuits/bias.sp
.include circuits/launch.sp
.include circuits/tap_tree.sp
.include circuits/out_buffer.sp

* supply and reference
vdd vdd 0 {vdd}
iref_src 0 iref 20u
rref iref 0 1meg

* two clock pulses, rising at 1 ns and 5 ns later; the second rising edge
* is measured
vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 8.5n {vdd} 8.6n 0)
xclk clk clk_src vdd 0 sg13g2_buf_4

* range B first, then range A on the same sample; normal mode and code 0
.param range_level=1
vrange range_src 0 {range_level*vdd}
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

xbias iref range_b vbp vdd 0 bias
xlaunch clk cal_mode launch launch_ref vdd 0 launch
* estimated wire loads, as in the macro
cwire_launch launch 0 5f
cwire_launch_ref launch_ref 0 5f
xchain launch launch_ref iref vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21
+ tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33
+ tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57
+ tap58 tap59 tap60 tap61 tap62 tap63 ref_tap vdd 0 delay_chain
* replica head output load: the arbiter's reference buffer, a tap buffer
xref_buffer ref_tap ref_buffer_out vdd 0 tap_tree_tap_buffer
xtree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 mux_out vdd 0 tap_tree
* tree output load: the output buffer and its flip-flop, and the arbiter's
* sharpening inverter input
xout mux_out edge_out vdd 0 out_buffer
xff ff_q ff_qn edge_out vdd vdd vdd 0 sg13g2_dfrbp_1
cload edge_out 0 30f
xshn sharp mux_out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xshp sharp mux_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* supply for the stop levels
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set taps = ( v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23)
+ v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)
+ v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39)
+ v(tap40) v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47)
+ v(tap48) v(tap49) v(tap50) v(tap51) v(tap52) v(tap53) v(tap54) v(tap55)
+ v(tap56) v(tap57) v(tap58) v(tap59) v(tap60) v(tap61) v(tap62) v(tap63) )
save $taps

* The 20 ps print step also caps the time step. Against 10 ps it moved DNL
* by under 0.005 LSB (design notes, CPU time cut of the benches).

* Pause at every edge of tap 63 and end each run at its second rise, the
* last edge that the script reads, so that the fast corners stop early. The
* stop times only bound the slowest corner. A run that reached its stop time
* must not be resumed, because resume would start it again.
* The first pause can print a stale message of the operating point, such as
* "Too many iterations without convergence", and the run goes on.
let high = 0.9*supply
let low = 0.1*supply
stop when v(tap63) > $&high
tran 20p 27n
let edge = 1
while edge < 3
  let last = time[length(time)-1]
  if last > 26.9e-9
    break
  end
  delete all
  if edge = 1
    stop when v(tap63) < $&low
  else
    stop when v(tap63) > $&high
  end
  resume
  let edge = edge + 1
end
wrdata taps_b.txt $taps

* range A; print this analysis time before reset clears it
* delete all also removed the saves, so they are given again.
alterparam range_level=0
rusage all
reset
delete all
save $taps
stop when v(tap63) > $&high
tran 20p 23n
let edge = 1
while edge < 3
  let last = time[length(time)-1]
  if last > 22.9e-9
    break
  end
  delete all
  if edge = 1
    stop when v(tap63) < $&low
  else
    stop when v(tap63) > $&high
  end
  resume
  let edge = edge + 1
end
wrdata taps_a.txt $taps
rusage all
.endc
.end
