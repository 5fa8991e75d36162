* tap tree delay testbench

.include ../circuits/tap_tree.sp
.include sg13g2_stdcell.spice

vsup vdd 0 {vdd}
vtree vdd_tree 0 {vdd}

* One clock into every tap, a 3.5 ns window for each code. The select counts
* up at the start of each window, and the taps rise 0.5 ns later and fall
* 1.5 ns after that, so mux_out has crossed mid-supply before the next count
* even at ss.
vclk clk 0 pulse(0 {vdd} 1.45n 100p 100p 1.4n 3.5n)

* Tap drivers. One strong kit buffer feeds every tap through 10k, and with
* 5 fF for the next chain cell and the wire the tap edges are about 250 ps.
xbclk clk_buf clk vdd 0 sg13g2_buf_16
rs0 clk_buf tap0 10k
cs0 tap0 0 5f
rs1 clk_buf tap1 10k
cs1 tap1 0 5f
rs2 clk_buf tap2 10k
cs2 tap2 0 5f
rs3 clk_buf tap3 10k
cs3 tap3 0 5f
rs4 clk_buf tap4 10k
cs4 tap4 0 5f
rs5 clk_buf tap5 10k
cs5 tap5 0 5f
rs6 clk_buf tap6 10k
cs6 tap6 0 5f
rs7 clk_buf tap7 10k
cs7 tap7 0 5f
rs8 clk_buf tap8 10k
cs8 tap8 0 5f
rs9 clk_buf tap9 10k
cs9 tap9 0 5f
rs10 clk_buf tap10 10k
cs10 tap10 0 5f
rs11 clk_buf tap11 10k
cs11 tap11 0 5f
rs12 clk_buf tap12 10k
cs12 tap12 0 5f
rs13 clk_buf tap13 10k
cs13 tap13 0 5f
rs14 clk_buf tap14 10k
cs14 tap14 0 5f
rs15 clk_buf tap15 10k
cs15 tap15 0 5f
rs16 clk_buf tap16 10k
cs16 tap16 0 5f
rs17 clk_buf tap17 10k
cs17 tap17 0 5f
rs18 clk_buf tap18 10k
cs18 tap18 0 5f
rs19 clk_buf tap19 10k
cs19 tap19 0 5f
rs20 clk_buf tap20 10k
cs20 tap20 0 5f
rs21 clk_buf tap21 10k
cs21 tap21 0 5f
rs22 clk_buf tap22 10k
cs22 tap22 0 5f
rs23 clk_buf tap23 10k
cs23 tap23 0 5f
rs24 clk_buf tap24 10k
cs24 tap24 0 5f
rs25 clk_buf tap25 10k
cs25 tap25 0 5f
rs26 clk_buf tap26 10k
cs26 tap26 0 5f
rs27 clk_buf tap27 10k
cs27 tap27 0 5f
rs28 clk_buf tap28 10k
cs28 tap28 0 5f
rs29 clk_buf tap29 10k
cs29 tap29 0 5f
rs30 clk_buf tap30 10k
cs30 tap30 0 5f
rs31 clk_buf tap31 10k
cs31 tap31 0 5f
rs32 clk_buf tap32 10k
cs32 tap32 0 5f
rs33 clk_buf tap33 10k
cs33 tap33 0 5f
rs34 clk_buf tap34 10k
cs34 tap34 0 5f
rs35 clk_buf tap35 10k
cs35 tap35 0 5f
rs36 clk_buf tap36 10k
cs36 tap36 0 5f
rs37 clk_buf tap37 10k
cs37 tap37 0 5f
rs38 clk_buf tap38 10k
cs38 tap38 0 5f
rs39 clk_buf tap39 10k
cs39 tap39 0 5f
rs40 clk_buf tap40 10k
cs40 tap40 0 5f
rs41 clk_buf tap41 10k
cs41 tap41 0 5f
rs42 clk_buf tap42 10k
cs42 tap42 0 5f
rs43 clk_buf tap43 10k
cs43 tap43 0 5f
rs44 clk_buf tap44 10k
cs44 tap44 0 5f
rs45 clk_buf tap45 10k
cs45 tap45 0 5f
rs46 clk_buf tap46 10k
cs46 tap46 0 5f
rs47 clk_buf tap47 10k
cs47 tap47 0 5f
rs48 clk_buf tap48 10k
cs48 tap48 0 5f
rs49 clk_buf tap49 10k
cs49 tap49 0 5f
rs50 clk_buf tap50 10k
cs50 tap50 0 5f
rs51 clk_buf tap51 10k
cs51 tap51 0 5f
rs52 clk_buf tap52 10k
cs52 tap52 0 5f
rs53 clk_buf tap53 10k
cs53 tap53 0 5f
rs54 clk_buf tap54 10k
cs54 tap54 0 5f
rs55 clk_buf tap55 10k
cs55 tap55 0 5f
rs56 clk_buf tap56 10k
cs56 tap56 0 5f
rs57 clk_buf tap57 10k
cs57 tap57 0 5f
rs58 clk_buf tap58 10k
cs58 tap58 0 5f
rs59 clk_buf tap59 10k
cs59 tap59 0 5f
rs60 clk_buf tap60 10k
cs60 tap60 0 5f
rs61 clk_buf tap61 10k
cs61 tap61 0 5f
rs62 clk_buf tap62 10k
cs62 tap62 0 5f
rs63 clk_buf tap63 10k
cs63 tap63 0 5f

* select counter
vq0 q0 0 pulse(0 {vdd} 4.5n 100p 100p 3.4n 7n)
xbq0 sel0 q0 vdd 0 sg13g2_buf_4
vq1 q1 0 pulse(0 {vdd} 8n 100p 100p 6.9n 14n)
xbq1 sel1 q1 vdd 0 sg13g2_buf_4
vq2 q2 0 pulse(0 {vdd} 15n 100p 100p 13.9n 28n)
xbq2 sel2 q2 vdd 0 sg13g2_buf_4
vq3 q3 0 pulse(0 {vdd} 29n 100p 100p 27.9n 56n)
xbq3 sel3 q3 vdd 0 sg13g2_buf_4
vq4 q4 0 pulse(0 {vdd} 57n 100p 100p 55.9n 112n)
xbq4 sel4 q4 vdd 0 sg13g2_buf_4
vq5 q5 0 pulse(0 {vdd} 113n 100p 100p 111.9n 224n)
xbq5 sel5 q5 vdd 0 sg13g2_buf_4

xdut tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ sel0 sel1 sel2 sel3 sel4 sel5 mux_out vdd_tree 0 tap_tree

* output buffer input and arbiter sharpening inverter
xlon1 load1 mux_out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlop1 load1 mux_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xlon2 load2 mux_out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlop2 load2 mux_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.control
set num_threads=1
echo "delay at every code"
tran 2p 226n 0 20p
let vs = v(vdd)[0]
let mid = 0.5*vs
let high = 0.9*vs
let low = 0.1*vs

* tap edges, the same at every tap
meas tran tap_rise trig v(tap0) val=$&low rise=1 targ v(tap0) val=$&high rise=1
meas tran tap_fall trig v(tap0) val=$&high fall=1 targ v(tap0) val=$&low fall=1
unset tap_edge_rise tap_edge_fall
unlet x
let x = tap_rise*1e12
set tap_edge_rise = $&x
unlet x
let x = tap_fall*1e12
set tap_edge_fall = $&x
if $?tap_edge_rise
  echo "tap_edge_rise_ps = $tap_edge_rise"
end
if $?tap_edge_fall
  echo "tap_edge_fall_ps = $tap_edge_fall"
end

* tap-to-mux_out delay of both edges at each code
set rise_min = 1e6
set rise_max = -1e6
set fall_min = 1e6
set fall_max = -1e6
set measured = 0
let code = 0
while code < 64
  let start = (1 + 3.5*code)*1e-9
  unlet t_tap_rise t_tap_fall t_out_rise t_out_fall
  meas tran t_tap_rise when v(tap$&code)=$&mid rise=1 td=$&start
  meas tran t_tap_fall when v(tap$&code)=$&mid fall=1 td=$&start
  meas tran t_out_rise when v(mux_out)=$&mid rise=1 td=$&t_tap_rise
  meas tran t_out_fall when v(mux_out)=$&mid fall=1 td=$&t_tap_fall
  unset rise fall
  unlet x
  let x = (t_out_rise - t_tap_rise)*1e12
  set rise = $&x
  unlet x
  let x = (t_out_fall - t_tap_fall)*1e12
  set fall = $&x
  if $?rise & $?fall
    echo "code $&code: rise $rise ps, fall $fall ps"
    unlet x
    let x = $measured + 1
    set measured = $&x
    if $rise < $rise_min
      set rise_min = $rise
    end
    if $rise > $rise_max
      set rise_max = $rise
    end
    if $fall < $fall_min
      set fall_min = $fall
    end
    if $fall > $fall_max
      set fall_max = $fall
    end
  else
    echo "code $&code: not measured"
  end
  let code = code + 1
end

if $measured = 64
  let rise_spread = $rise_max - $rise_min
  let fall_spread = $fall_max - $fall_min
  let spread = rise_spread
  if fall_spread > spread
    let spread = fall_spread
  end
  echo "delay_rise_min_ps = $rise_min"
  echo "delay_rise_max_ps = $rise_max"
  echo "delay_rise_spread_ps = $&rise_spread"
  echo "delay_fall_min_ps = $fall_min"
  echo "delay_fall_max_ps = $fall_max"
  echo "delay_fall_spread_ps = $&fall_spread"
  echo "delay_spread_ps = $&spread"
else
  echo "delay spread incomplete, $measured of 64 codes measured"
end

rusage time
.endc

.end
