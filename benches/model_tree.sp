todtap model, tree and output buffer delays

* scripts/model.tcl fills in the upper-case fields.
.include $HEADER
.include $ROOT/circuits/tap_tree.sp
.include $ROOT/circuits/out_buffer.sp
.include $STDCELL

* Every code run has a window of its own. The select moves to the next code
* at the start of each window, and all 64 taps rise after the select has
* settled and fall after a short flat top.
.param window=$WINDOW lead=$LEAD tap_delay=$TAP_DELAY tap_width=$TAP_WIDTH
+ tap_rise=$TAP_RISE tap_fall=$TAP_FALL

vsup vdd 0 {vdd}

* Tap drivers: linear ramps as long as the chain's tap edges in this range,
* through 1 kOhm, with 5 fF for the next chain cell and the wire. A starved
* inverter charges its node at a nearly constant current, so a ramp matches
* its edge where a kit buffer through a resistor gives an RC edge twice as long.
vtap tap_src 0 pulse(0 {vdd} {lead+tap_delay} {tap_rise} {tap_fall} {tap_width} {window})
rs0 tap_src tap0 1k
cs0 tap0 0 5f
rs1 tap_src tap1 1k
cs1 tap1 0 5f
rs2 tap_src tap2 1k
cs2 tap2 0 5f
rs3 tap_src tap3 1k
cs3 tap3 0 5f
rs4 tap_src tap4 1k
cs4 tap4 0 5f
rs5 tap_src tap5 1k
cs5 tap5 0 5f
rs6 tap_src tap6 1k
cs6 tap6 0 5f
rs7 tap_src tap7 1k
cs7 tap7 0 5f
rs8 tap_src tap8 1k
cs8 tap8 0 5f
rs9 tap_src tap9 1k
cs9 tap9 0 5f
rs10 tap_src tap10 1k
cs10 tap10 0 5f
rs11 tap_src tap11 1k
cs11 tap11 0 5f
rs12 tap_src tap12 1k
cs12 tap12 0 5f
rs13 tap_src tap13 1k
cs13 tap13 0 5f
rs14 tap_src tap14 1k
cs14 tap14 0 5f
rs15 tap_src tap15 1k
cs15 tap15 0 5f
rs16 tap_src tap16 1k
cs16 tap16 0 5f
rs17 tap_src tap17 1k
cs17 tap17 0 5f
rs18 tap_src tap18 1k
cs18 tap18 0 5f
rs19 tap_src tap19 1k
cs19 tap19 0 5f
rs20 tap_src tap20 1k
cs20 tap20 0 5f
rs21 tap_src tap21 1k
cs21 tap21 0 5f
rs22 tap_src tap22 1k
cs22 tap22 0 5f
rs23 tap_src tap23 1k
cs23 tap23 0 5f
rs24 tap_src tap24 1k
cs24 tap24 0 5f
rs25 tap_src tap25 1k
cs25 tap25 0 5f
rs26 tap_src tap26 1k
cs26 tap26 0 5f
rs27 tap_src tap27 1k
cs27 tap27 0 5f
rs28 tap_src tap28 1k
cs28 tap28 0 5f
rs29 tap_src tap29 1k
cs29 tap29 0 5f
rs30 tap_src tap30 1k
cs30 tap30 0 5f
rs31 tap_src tap31 1k
cs31 tap31 0 5f
rs32 tap_src tap32 1k
cs32 tap32 0 5f
rs33 tap_src tap33 1k
cs33 tap33 0 5f
rs34 tap_src tap34 1k
cs34 tap34 0 5f
rs35 tap_src tap35 1k
cs35 tap35 0 5f
rs36 tap_src tap36 1k
cs36 tap36 0 5f
rs37 tap_src tap37 1k
cs37 tap37 0 5f
rs38 tap_src tap38 1k
cs38 tap38 0 5f
rs39 tap_src tap39 1k
cs39 tap39 0 5f
rs40 tap_src tap40 1k
cs40 tap40 0 5f
rs41 tap_src tap41 1k
cs41 tap41 0 5f
rs42 tap_src tap42 1k
cs42 tap42 0 5f
rs43 tap_src tap43 1k
cs43 tap43 0 5f
rs44 tap_src tap44 1k
cs44 tap44 0 5f
rs45 tap_src tap45 1k
cs45 tap45 0 5f
rs46 tap_src tap46 1k
cs46 tap46 0 5f
rs47 tap_src tap47 1k
cs47 tap47 0 5f
rs48 tap_src tap48 1k
cs48 tap48 0 5f
rs49 tap_src tap49 1k
cs49 tap49 0 5f
rs50 tap_src tap50 1k
cs50 tap50 0 5f
rs51 tap_src tap51 1k
cs51 tap51 0 5f
rs52 tap_src tap52 1k
cs52 tap52 0 5f
rs53 tap_src tap53 1k
cs53 tap53 0 5f
rs54 tap_src tap54 1k
cs54 tap54 0 5f
rs55 tap_src tap55 1k
cs55 tap55 0 5f
rs56 tap_src tap56 1k
cs56 tap56 0 5f
rs57 tap_src tap57 1k
cs57 tap57 0 5f
rs58 tap_src tap58 1k
cs58 tap58 0 5f
rs59 tap_src tap59 1k
cs59 tap59 0 5f
rs60 tap_src tap60 1k
cs60 tap60 0 5f
rs61 tap_src tap61 1k
cs61 tap61 0 5f
rs62 tap_src tap62 1k
cs62 tap62 0 5f
rs63 tap_src tap63 1k
cs63 tap63 0 5f

* select through kit buffers, one code a window
vq0 q0 0 pwl($SELECT0)
xbq0 sel0 q0 vdd 0 sg13g2_buf_4
vq1 q1 0 pwl($SELECT1)
xbq1 sel1 q1 vdd 0 sg13g2_buf_4
vq2 q2 0 pwl($SELECT2)
xbq2 sel2 q2 vdd 0 sg13g2_buf_4
vq3 q3 0 pwl($SELECT3)
xbq3 sel3 q3 vdd 0 sg13g2_buf_4
vq4 q4 0 pwl($SELECT4)
xbq4 sel4 q4 vdd 0 sg13g2_buf_4
vq5 q5 0 pwl($SELECT5)
xbq5 sel5 q5 vdd 0 sg13g2_buf_4

xtree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 mux_out vdd 0 tap_tree

* output buffer with its flip-flop and wire, and the arbiter's sharpening
* inverter input
xout mux_out edge_out vdd 0 out_buffer
xff ff_q ff_qn edge_out vdd vdd vdd 0 sg13g2_dfrbp_1
cload edge_out 0 30f
xshn sharp mux_out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xshp sharp mux_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* print times to 12 digits, so that steps shorter than 1 fs late in a
* long run do not print as equal times
set numdgt=12
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
+ v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16)
+ v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24)
+ v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(tap32)
+ v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39) v(tap40)
+ v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47) v(tap48)
+ v(tap49) v(tap50) v(tap51) v(tap52) v(tap53) v(tap54) v(tap55) v(tap56)
+ v(tap57) v(tap58) v(tap59) v(tap60) v(tap61) v(tap62) v(tap63) v(mux_out)
+ v(edge_out)
tran 10p $STOP 0 20p
wrdata $OUTPUT v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23)
+ v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)
+ v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39)
+ v(tap40) v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47)
+ v(tap48) v(tap49) v(tap50) v(tap51) v(tap52) v(tap53) v(tap54) v(tap55)
+ v(tap56) v(tap57) v(tap58) v(tap59) v(tap60) v(tap61) v(tap62) v(tap63)
+ v(mux_out) v(edge_out)
rusage all
.endc
.end
