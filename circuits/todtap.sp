* todtap analog macro

* The calibration FSM is logic and sits outside this netlist. It drives
* sel_tree and cal_mode and reads early. The reference pin iref is the bias
* block's NMOS diode and the vbn rail.
.subckt todtap clk iref range_b sel_tree0 sel_tree1 sel_tree2 sel_tree3
+ sel_tree4 sel_tree5 cal_mode early edge_out vdd vss

xbias iref range_b vbp vdd vss bias

xlaunch clk cal_mode launch launch_ref vdd vss launch
* estimated wire loads, launch block to the chain head and to the replica head
cwire_launch launch vss 5f
cwire_launch_ref launch_ref vss 5f

xchain launch launch_ref iref vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21
+ tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33
+ tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57
+ tap58 tap59 tap60 tap61 tap62 tap63 ref_tap vdd vss delay_chain

xtree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21
+ tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33
+ tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57
+ tap58 tap59 tap60 tap61 tap62 tap63
+ sel_tree0 sel_tree1 sel_tree2 sel_tree3 sel_tree4 sel_tree5 mux_out vdd vss tap_tree

xout mux_out edge_out vdd vss out_buffer

xarb mux_out ref_tap early vdd vss arbiter
.ends
