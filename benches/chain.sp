todtap drawn chain linearity, both ranges

* The blocks around the chain stay schematic
.include circuits/bias.sp
.include circuits/launch.sp
.include circuits/tap_tree.sp
.include circuits/out_buffer.sp

* One fixture per range, each with its own bias, launch block and tree
* around the chain, so one transient takes both ranges on the same sample.
.subckt chain_fixture clk cal_mode range_b sel0 sel1 sel2 sel3 sel4 sel5 iref vdd vss
xbias iref range_b vbp vdd vss bias
xlaunch clk cal_mode launch launch_ref vdd vss launch
* estimated wire loads, as in the macro
cwire_launch launch vss 5f
cwire_launch_ref launch_ref vss 5f
xchain launch launch_ref iref vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21
+ tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33
+ tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57
+ tap58 tap59 tap60 tap61 tap62 tap63 ref_tap vdd vss delay_chain
* replica head output load: the arbiter's reference buffer, a tap buffer
xref_buffer ref_tap ref_buffer_out vdd vss tap_tree_tap_buffer
xtree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 mux_out vdd vss tap_tree
* tree output load: the output buffer and its flip-flop, and the arbiter's
* sharpening inverter input
xout mux_out edge_out vdd vss out_buffer
xff ff_q ff_qn edge_out vdd vdd vdd vss sg13g2_dfrbp_1
cload edge_out vss 30f
xshn sharp mux_out vss vss sg13_lv_nmos w=0.5u l=0.13u
xshp sharp mux_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends

* supply and references
vdd vdd 0 {vdd}
iref_a 0 iref_a 20u
rref_a iref_a 0 1meg
iref_b 0 iref_b 20u
rref_b iref_b 0 1meg

* two clock pulses, rising at 1 ns and 5 ns later; the second rising edge
* is measured
vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 8.5n {vdd} 8.6n 0)
xclk clk clk_src vdd 0 sg13g2_buf_4

* ranges, normal mode and code 0 through kit buffers
vrange_a range_a_src 0 0
xrange_a range_a range_a_src vdd 0 sg13g2_buf_4
vrange_b range_b_src 0 {vdd}
xrange_b range_b range_b_src vdd 0 sg13g2_buf_4
vmode mode_src 0 0
xmode cal_mode mode_src vdd 0 sg13g2_buf_4
vsel sel_src 0 0
xsel0 sel0 sel_src vdd 0 sg13g2_buf_4
xsel1 sel1 sel_src vdd 0 sg13g2_buf_4
xsel2 sel2 sel_src vdd 0 sg13g2_buf_4
xsel3 sel3 sel_src vdd 0 sg13g2_buf_4
xsel4 sel4 sel_src vdd 0 sg13g2_buf_4
xsel5 sel5 sel_src vdd 0 sg13g2_buf_4

xa clk cal_mode range_a sel0 sel1 sel2 sel3 sel4 sel5 iref_a vdd 0 chain_fixture
xb clk cal_mode range_b sel0 sel1 sel2 sel3 sel4 sel5 iref_b vdd 0 chain_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xa.tap0) v(xa.tap1) v(xa.tap2) v(xa.tap3) v(xa.tap4) v(xa.tap5)
+ v(xa.tap6) v(xa.tap7) v(xa.tap8) v(xa.tap9) v(xa.tap10) v(xa.tap11)
+ v(xa.tap12) v(xa.tap13) v(xa.tap14) v(xa.tap15) v(xa.tap16) v(xa.tap17)
+ v(xa.tap18) v(xa.tap19) v(xa.tap20) v(xa.tap21) v(xa.tap22) v(xa.tap23)
+ v(xa.tap24) v(xa.tap25) v(xa.tap26) v(xa.tap27) v(xa.tap28) v(xa.tap29)
+ v(xa.tap30) v(xa.tap31) v(xa.tap32) v(xa.tap33) v(xa.tap34) v(xa.tap35)
+ v(xa.tap36) v(xa.tap37) v(xa.tap38) v(xa.tap39) v(xa.tap40) v(xa.tap41)
+ v(xa.tap42) v(xa.tap43) v(xa.tap44) v(xa.tap45) v(xa.tap46) v(xa.tap47)
+ v(xa.tap48) v(xa.tap49) v(xa.tap50) v(xa.tap51) v(xa.tap52) v(xa.tap53)
+ v(xa.tap54) v(xa.tap55) v(xa.tap56) v(xa.tap57) v(xa.tap58) v(xa.tap59)
+ v(xa.tap60) v(xa.tap61) v(xa.tap62) v(xa.tap63)
save v(xb.tap0) v(xb.tap1) v(xb.tap2) v(xb.tap3) v(xb.tap4) v(xb.tap5)
+ v(xb.tap6) v(xb.tap7) v(xb.tap8) v(xb.tap9) v(xb.tap10) v(xb.tap11)
+ v(xb.tap12) v(xb.tap13) v(xb.tap14) v(xb.tap15) v(xb.tap16) v(xb.tap17)
+ v(xb.tap18) v(xb.tap19) v(xb.tap20) v(xb.tap21) v(xb.tap22) v(xb.tap23)
+ v(xb.tap24) v(xb.tap25) v(xb.tap26) v(xb.tap27) v(xb.tap28) v(xb.tap29)
+ v(xb.tap30) v(xb.tap31) v(xb.tap32) v(xb.tap33) v(xb.tap34) v(xb.tap35)
+ v(xb.tap36) v(xb.tap37) v(xb.tap38) v(xb.tap39) v(xb.tap40) v(xb.tap41)
+ v(xb.tap42) v(xb.tap43) v(xb.tap44) v(xb.tap45) v(xb.tap46) v(xb.tap47)
+ v(xb.tap48) v(xb.tap49) v(xb.tap50) v(xb.tap51) v(xb.tap52) v(xb.tap53)
+ v(xb.tap54) v(xb.tap55) v(xb.tap56) v(xb.tap57) v(xb.tap58) v(xb.tap59)
+ v(xb.tap60) v(xb.tap61) v(xb.tap62) v(xb.tap63)
tran 10p 27n
wrdata taps_a.txt v(xa.tap0) v(xa.tap1) v(xa.tap2) v(xa.tap3) v(xa.tap4)
+ v(xa.tap5) v(xa.tap6) v(xa.tap7) v(xa.tap8) v(xa.tap9) v(xa.tap10)
+ v(xa.tap11) v(xa.tap12) v(xa.tap13) v(xa.tap14) v(xa.tap15) v(xa.tap16)
+ v(xa.tap17) v(xa.tap18) v(xa.tap19) v(xa.tap20) v(xa.tap21) v(xa.tap22)
+ v(xa.tap23) v(xa.tap24) v(xa.tap25) v(xa.tap26) v(xa.tap27) v(xa.tap28)
+ v(xa.tap29) v(xa.tap30) v(xa.tap31) v(xa.tap32) v(xa.tap33) v(xa.tap34)
+ v(xa.tap35) v(xa.tap36) v(xa.tap37) v(xa.tap38) v(xa.tap39) v(xa.tap40)
+ v(xa.tap41) v(xa.tap42) v(xa.tap43) v(xa.tap44) v(xa.tap45) v(xa.tap46)
+ v(xa.tap47) v(xa.tap48) v(xa.tap49) v(xa.tap50) v(xa.tap51) v(xa.tap52)
+ v(xa.tap53) v(xa.tap54) v(xa.tap55) v(xa.tap56) v(xa.tap57) v(xa.tap58)
+ v(xa.tap59) v(xa.tap60) v(xa.tap61) v(xa.tap62) v(xa.tap63)
wrdata taps_b.txt v(xb.tap0) v(xb.tap1) v(xb.tap2) v(xb.tap3) v(xb.tap4)
+ v(xb.tap5) v(xb.tap6) v(xb.tap7) v(xb.tap8) v(xb.tap9) v(xb.tap10)
+ v(xb.tap11) v(xb.tap12) v(xb.tap13) v(xb.tap14) v(xb.tap15) v(xb.tap16)
+ v(xb.tap17) v(xb.tap18) v(xb.tap19) v(xb.tap20) v(xb.tap21) v(xb.tap22)
+ v(xb.tap23) v(xb.tap24) v(xb.tap25) v(xb.tap26) v(xb.tap27) v(xb.tap28)
+ v(xb.tap29) v(xb.tap30) v(xb.tap31) v(xb.tap32) v(xb.tap33) v(xb.tap34)
+ v(xb.tap35) v(xb.tap36) v(xb.tap37) v(xb.tap38) v(xb.tap39) v(xb.tap40)
+ v(xb.tap41) v(xb.tap42) v(xb.tap43) v(xb.tap44) v(xb.tap45) v(xb.tap46)
+ v(xb.tap47) v(xb.tap48) v(xb.tap49) v(xb.tap50) v(xb.tap51) v(xb.tap52)
+ v(xb.tap53) v(xb.tap54) v(xb.tap55) v(xb.tap56) v(xb.tap57) v(xb.tap58)
+ v(xb.tap59) v(xb.tap60) v(xb.tap61) v(xb.tap62) v(xb.tap63)
rusage all
.endc
.end
