* todtap tap tree

* Tap buffer
.subckt tap_tree_tap_buffer tap out vdd vss
* equal to the dummy gate load on the chain's inner nodes
xn1 mid tap vss vss sg13_lv_nmos w=0.3u l=0.13u
* equal to the dummy gate load on the chain's inner nodes
xp1 mid tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* minimum width: the TG levels below are self-loaded, so a wider stage only adds power on 64 copies
xn2 out mid vss vss sg13_lv_nmos w=0.15u l=0.13u
* 2x the NMOS for mobility
xp2 out mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends

* Levels 1 to 3. in0 passes while sel is low.
.subckt tap_tree_mux_low in0 in1 out sel sel_n vdd vss
* minimum width: wider devices load their own nodes as much as they speed them, and 112 of these toggle
xn0 out sel_n in0 vss sg13_lv_nmos w=0.15u l=0.13u
* 2x the NMOS; with the level-3 buffer ratio it sets the rise/fall balance of the path
xp0 out sel in0 vdd sg13_lv_pmos w=0.3u l=0.13u
* same as xn0, so both inputs see the same devices
xn1 out sel in1 vss sg13_lv_nmos w=0.15u l=0.13u
* same as xp0
xp1 out sel_n in1 vdd sg13_lv_pmos w=0.3u l=0.13u
.ends

* Levels 4 and 5
.subckt tap_tree_mux_high in0 in1 out sel sel_n vdd vss
* 5x level 1 for the 4 to 15 fF wire loads; wider costs more power than it saves in edge time
xn0 out sel_n in0 vss sg13_lv_nmos w=0.75u l=0.13u
* 4x the NMOS; its rise/fall drift over temperature cancels that of the 2x low levels
xp0 out sel in0 vdd sg13_lv_pmos w=3u l=0.13u
* same as xn0
xn1 out sel in1 vss sg13_lv_nmos w=0.75u l=0.13u
* same as xp0
xp1 out sel_n in1 vdd sg13_lv_pmos w=3u l=0.13u
.ends

* Level 6
.subckt tap_tree_mux_root in0 in1 out sel sel_n vdd vss
* 2/3 of level 5: its inputs carry the longest wires, and a wider gate loads them more than it speeds mux_out
xn0 out sel_n in0 vss sg13_lv_nmos w=0.5u l=0.13u
* 4x the NMOS, as on levels 4 and 5
xp0 out sel in0 vdd sg13_lv_pmos w=2u l=0.13u
* same as xn0
xn1 out sel in1 vss sg13_lv_nmos w=0.5u l=0.13u
* same as xp0
xp1 out sel_n in1 vdd sg13_lv_pmos w=2u l=0.13u
.ends

* Level-3 buffer
.subckt tap_tree_level_buffer in out vdd vss
* small, so the level-3 node stays light
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u
* 1.2x the NMOS: the trip point sits below mid-supply and trims the path's rise/fall skew
xp1 mid in vdd vdd sg13_lv_pmos w=0.36u l=0.13u
* drives levels 4 to 6 and their wire loads; wider costs more power than it saves in edge time
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u
* 2x the NMOS for mobility
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

* Select driver, one per level. sel_t has its own first stage so that kicks on
* sel_n never reach it; with a cascade, odd and even codes differ by 10 ps when
* every tap switches at once.
.subckt tap_tree_select sel sel_t sel_n vdd vss
* holds the heaviest select net (32 level-1 muxes, about 20 fF) against tap kicks
xn1 sel_n sel vss vss sg13_lv_nmos w=1u l=0.13u
* 2x the NMOS for mobility
xp1 sel_n sel vdd vdd sg13_lv_pmos w=2u l=0.13u
* drives only xn3 and xp3
xn2 mid sel vss vss sg13_lv_nmos w=0.3u l=0.13u
* 2x the NMOS for mobility
xp2 mid sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* same as xn1, so sel_t and sel_n are equally stiff
xn3 sel_t mid vss vss sg13_lv_nmos w=1u l=0.13u
* same as xp1
xp3 sel_t mid vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

.subckt tap_tree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ sel0 sel1 sel2 sel3 sel4 sel5 mux_out vdd vss

* select drivers
xsel0 sel0 sel0_t sel0_n vdd vss tap_tree_select
xsel1 sel1 sel1_t sel1_n vdd vss tap_tree_select
xsel2 sel2 sel2_t sel2_n vdd vss tap_tree_select
xsel3 sel3 sel3_t sel3_n vdd vss tap_tree_select
xsel4 sel4 sel4_t sel4_n vdd vss tap_tree_select
xsel5 sel5 sel5_t sel5_n vdd vss tap_tree_select

* tap buffers
xtap0 tap0 buf0 vdd vss tap_tree_tap_buffer
xtap1 tap1 buf1 vdd vss tap_tree_tap_buffer
xtap2 tap2 buf2 vdd vss tap_tree_tap_buffer
xtap3 tap3 buf3 vdd vss tap_tree_tap_buffer
xtap4 tap4 buf4 vdd vss tap_tree_tap_buffer
xtap5 tap5 buf5 vdd vss tap_tree_tap_buffer
xtap6 tap6 buf6 vdd vss tap_tree_tap_buffer
xtap7 tap7 buf7 vdd vss tap_tree_tap_buffer
xtap8 tap8 buf8 vdd vss tap_tree_tap_buffer
xtap9 tap9 buf9 vdd vss tap_tree_tap_buffer
xtap10 tap10 buf10 vdd vss tap_tree_tap_buffer
xtap11 tap11 buf11 vdd vss tap_tree_tap_buffer
xtap12 tap12 buf12 vdd vss tap_tree_tap_buffer
xtap13 tap13 buf13 vdd vss tap_tree_tap_buffer
xtap14 tap14 buf14 vdd vss tap_tree_tap_buffer
xtap15 tap15 buf15 vdd vss tap_tree_tap_buffer
xtap16 tap16 buf16 vdd vss tap_tree_tap_buffer
xtap17 tap17 buf17 vdd vss tap_tree_tap_buffer
xtap18 tap18 buf18 vdd vss tap_tree_tap_buffer
xtap19 tap19 buf19 vdd vss tap_tree_tap_buffer
xtap20 tap20 buf20 vdd vss tap_tree_tap_buffer
xtap21 tap21 buf21 vdd vss tap_tree_tap_buffer
xtap22 tap22 buf22 vdd vss tap_tree_tap_buffer
xtap23 tap23 buf23 vdd vss tap_tree_tap_buffer
xtap24 tap24 buf24 vdd vss tap_tree_tap_buffer
xtap25 tap25 buf25 vdd vss tap_tree_tap_buffer
xtap26 tap26 buf26 vdd vss tap_tree_tap_buffer
xtap27 tap27 buf27 vdd vss tap_tree_tap_buffer
xtap28 tap28 buf28 vdd vss tap_tree_tap_buffer
xtap29 tap29 buf29 vdd vss tap_tree_tap_buffer
xtap30 tap30 buf30 vdd vss tap_tree_tap_buffer
xtap31 tap31 buf31 vdd vss tap_tree_tap_buffer
xtap32 tap32 buf32 vdd vss tap_tree_tap_buffer
xtap33 tap33 buf33 vdd vss tap_tree_tap_buffer
xtap34 tap34 buf34 vdd vss tap_tree_tap_buffer
xtap35 tap35 buf35 vdd vss tap_tree_tap_buffer
xtap36 tap36 buf36 vdd vss tap_tree_tap_buffer
xtap37 tap37 buf37 vdd vss tap_tree_tap_buffer
xtap38 tap38 buf38 vdd vss tap_tree_tap_buffer
xtap39 tap39 buf39 vdd vss tap_tree_tap_buffer
xtap40 tap40 buf40 vdd vss tap_tree_tap_buffer
xtap41 tap41 buf41 vdd vss tap_tree_tap_buffer
xtap42 tap42 buf42 vdd vss tap_tree_tap_buffer
xtap43 tap43 buf43 vdd vss tap_tree_tap_buffer
xtap44 tap44 buf44 vdd vss tap_tree_tap_buffer
xtap45 tap45 buf45 vdd vss tap_tree_tap_buffer
xtap46 tap46 buf46 vdd vss tap_tree_tap_buffer
xtap47 tap47 buf47 vdd vss tap_tree_tap_buffer
xtap48 tap48 buf48 vdd vss tap_tree_tap_buffer
xtap49 tap49 buf49 vdd vss tap_tree_tap_buffer
xtap50 tap50 buf50 vdd vss tap_tree_tap_buffer
xtap51 tap51 buf51 vdd vss tap_tree_tap_buffer
xtap52 tap52 buf52 vdd vss tap_tree_tap_buffer
xtap53 tap53 buf53 vdd vss tap_tree_tap_buffer
xtap54 tap54 buf54 vdd vss tap_tree_tap_buffer
xtap55 tap55 buf55 vdd vss tap_tree_tap_buffer
xtap56 tap56 buf56 vdd vss tap_tree_tap_buffer
xtap57 tap57 buf57 vdd vss tap_tree_tap_buffer
xtap58 tap58 buf58 vdd vss tap_tree_tap_buffer
xtap59 tap59 buf59 vdd vss tap_tree_tap_buffer
xtap60 tap60 buf60 vdd vss tap_tree_tap_buffer
xtap61 tap61 buf61 vdd vss tap_tree_tap_buffer
xtap62 tap62 buf62 vdd vss tap_tree_tap_buffer
xtap63 tap63 buf63 vdd vss tap_tree_tap_buffer

* level 1
xmux1_0 buf0 buf1 l1_0 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_1 buf2 buf3 l1_1 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_2 buf4 buf5 l1_2 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_3 buf6 buf7 l1_3 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_4 buf8 buf9 l1_4 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_5 buf10 buf11 l1_5 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_6 buf12 buf13 l1_6 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_7 buf14 buf15 l1_7 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_8 buf16 buf17 l1_8 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_9 buf18 buf19 l1_9 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_10 buf20 buf21 l1_10 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_11 buf22 buf23 l1_11 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_12 buf24 buf25 l1_12 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_13 buf26 buf27 l1_13 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_14 buf28 buf29 l1_14 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_15 buf30 buf31 l1_15 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_16 buf32 buf33 l1_16 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_17 buf34 buf35 l1_17 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_18 buf36 buf37 l1_18 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_19 buf38 buf39 l1_19 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_20 buf40 buf41 l1_20 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_21 buf42 buf43 l1_21 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_22 buf44 buf45 l1_22 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_23 buf46 buf47 l1_23 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_24 buf48 buf49 l1_24 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_25 buf50 buf51 l1_25 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_26 buf52 buf53 l1_26 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_27 buf54 buf55 l1_27 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_28 buf56 buf57 l1_28 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_29 buf58 buf59 l1_29 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_30 buf60 buf61 l1_30 sel0_t sel0_n vdd vss tap_tree_mux_low
xmux1_31 buf62 buf63 l1_31 sel0_t sel0_n vdd vss tap_tree_mux_low

* level 2
xmux2_0 l1_0 l1_1 l2_0 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_1 l1_2 l1_3 l2_1 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_2 l1_4 l1_5 l2_2 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_3 l1_6 l1_7 l2_3 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_4 l1_8 l1_9 l2_4 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_5 l1_10 l1_11 l2_5 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_6 l1_12 l1_13 l2_6 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_7 l1_14 l1_15 l2_7 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_8 l1_16 l1_17 l2_8 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_9 l1_18 l1_19 l2_9 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_10 l1_20 l1_21 l2_10 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_11 l1_22 l1_23 l2_11 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_12 l1_24 l1_25 l2_12 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_13 l1_26 l1_27 l2_13 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_14 l1_28 l1_29 l2_14 sel1_t sel1_n vdd vss tap_tree_mux_low
xmux2_15 l1_30 l1_31 l2_15 sel1_t sel1_n vdd vss tap_tree_mux_low

* level 3
xmux3_0 l2_0 l2_1 l3_0 sel2_t sel2_n vdd vss tap_tree_mux_low
xmux3_1 l2_2 l2_3 l3_1 sel2_t sel2_n vdd vss tap_tree_mux_low
xmux3_2 l2_4 l2_5 l3_2 sel2_t sel2_n vdd vss tap_tree_mux_low
xmux3_3 l2_6 l2_7 l3_3 sel2_t sel2_n vdd vss tap_tree_mux_low
xmux3_4 l2_8 l2_9 l3_4 sel2_t sel2_n vdd vss tap_tree_mux_low
xmux3_5 l2_10 l2_11 l3_5 sel2_t sel2_n vdd vss tap_tree_mux_low
xmux3_6 l2_12 l2_13 l3_6 sel2_t sel2_n vdd vss tap_tree_mux_low
xmux3_7 l2_14 l2_15 l3_7 sel2_t sel2_n vdd vss tap_tree_mux_low

* level-3 buffers
xbuf3_0 l3_0 r3_0 vdd vss tap_tree_level_buffer
xbuf3_1 l3_1 r3_1 vdd vss tap_tree_level_buffer
xbuf3_2 l3_2 r3_2 vdd vss tap_tree_level_buffer
xbuf3_3 l3_3 r3_3 vdd vss tap_tree_level_buffer
xbuf3_4 l3_4 r3_4 vdd vss tap_tree_level_buffer
xbuf3_5 l3_5 r3_5 vdd vss tap_tree_level_buffer
xbuf3_6 l3_6 r3_6 vdd vss tap_tree_level_buffer
xbuf3_7 l3_7 r3_7 vdd vss tap_tree_level_buffer

* level 4
xmux4_0 r3_0 r3_1 l4_0 sel3_t sel3_n vdd vss tap_tree_mux_high
xmux4_1 r3_2 r3_3 l4_1 sel3_t sel3_n vdd vss tap_tree_mux_high
xmux4_2 r3_4 r3_5 l4_2 sel3_t sel3_n vdd vss tap_tree_mux_high
xmux4_3 r3_6 r3_7 l4_3 sel3_t sel3_n vdd vss tap_tree_mux_high

* level 5
xmux5_0 l4_0 l4_1 l5_0 sel4_t sel4_n vdd vss tap_tree_mux_high
xmux5_1 l4_2 l4_3 l5_1 sel4_t sel4_n vdd vss tap_tree_mux_high

* level 6
xmux6 l5_0 l5_1 mux_out sel5_t sel5_n vdd vss tap_tree_mux_root

* Estimated wire loads at 0.2 fF/um. Taps sit 4.7 um apart and each mux sits at the
* middle of its taps, so a net into level k is 2^(k-2) tap pitches long.

* estimated wire loads, level-3 buffers to level-4 muxes, 19 um
cwire4_0 r3_0 vss 3.75f
cwire4_1 r3_1 vss 3.75f
cwire4_2 r3_2 vss 3.75f
cwire4_3 r3_3 vss 3.75f
cwire4_4 r3_4 vss 3.75f
cwire4_5 r3_5 vss 3.75f
cwire4_6 r3_6 vss 3.75f
cwire4_7 r3_7 vss 3.75f

* estimated wire loads, level-4 to level-5 muxes, 38 um
cwire5_0 l4_0 vss 7.5f
cwire5_1 l4_1 vss 7.5f
cwire5_2 l4_2 vss 7.5f
cwire5_3 l4_3 vss 7.5f

* estimated wire loads, level-5 to level-6 mux, 75 um
cwire6_0 l5_0 vss 15f
cwire6_1 l5_1 vss 15f

* estimated wire load, mux_out from the row middle to the output buffer and arbiter, 50 um
cwire_out mux_out vss 10f
.ends
