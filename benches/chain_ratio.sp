todtap chain ratio

* supply and references, one per bias
vdd vdd 0 {vdd}
iref_a 0 vbn_a 20u
rref_a vbn_a 0 1meg
iref_b 0 vbn_b 20u
rref_b vbn_b 0 1meg

* one rising and one falling edge into all three chains
vin in_src 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
xin chain_in in_src vdd 0 sg13g2_buf_4

* range A and range B bias
vrange_a range_a_src 0 0
xrange_a range_a range_a_src vdd 0 sg13g2_buf_4
vrange_b range_b_src 0 {vdd}
xrange_b range_b range_b_src vdd 0 sg13g2_buf_4
xbias_a vbn_a range_a vbp_a vdd 0 bias
xbias_b vbn_b range_b vbp_b vdd 0 bias

* Starve gates at the rails give the fully-on step, the floor that the
* devices alone set.
xa_chain chain_in chain_in vbn_a vbp_a a_tap0 a_tap1 a_tap2 a_tap3 a_tap4
+ a_tap5 a_tap6 a_tap7 a_tap8 a_tap9 a_tap10 a_tap11 a_tap12 a_tap13 a_tap14
+ a_tap15 a_tap16 a_tap17 a_tap18 a_tap19 a_tap20 a_tap21 a_tap22 a_tap23
+ a_tap24 a_tap25 a_tap26 a_tap27 a_tap28 a_tap29 a_tap30 a_tap31 a_tap32
+ a_tap33 a_tap34 a_tap35 a_tap36 a_tap37 a_tap38 a_tap39 a_tap40 a_tap41
+ a_tap42 a_tap43 a_tap44 a_tap45 a_tap46 a_tap47 a_tap48 a_tap49 a_tap50
+ a_tap51 a_tap52 a_tap53 a_tap54 a_tap55 a_tap56 a_tap57 a_tap58 a_tap59
+ a_tap60 a_tap61 a_tap62 a_tap63 a_ref_tap vdd 0 delay_chain
xb_chain chain_in chain_in vbn_b vbp_b b_tap0 b_tap1 b_tap2 b_tap3 b_tap4
+ b_tap5 b_tap6 b_tap7 b_tap8 b_tap9 b_tap10 b_tap11 b_tap12 b_tap13 b_tap14
+ b_tap15 b_tap16 b_tap17 b_tap18 b_tap19 b_tap20 b_tap21 b_tap22 b_tap23
+ b_tap24 b_tap25 b_tap26 b_tap27 b_tap28 b_tap29 b_tap30 b_tap31 b_tap32
+ b_tap33 b_tap34 b_tap35 b_tap36 b_tap37 b_tap38 b_tap39 b_tap40 b_tap41
+ b_tap42 b_tap43 b_tap44 b_tap45 b_tap46 b_tap47 b_tap48 b_tap49 b_tap50
+ b_tap51 b_tap52 b_tap53 b_tap54 b_tap55 b_tap56 b_tap57 b_tap58 b_tap59
+ b_tap60 b_tap61 b_tap62 b_tap63 b_ref_tap vdd 0 delay_chain
xon_chain chain_in chain_in vdd 0 on_tap0 on_tap1 on_tap2 on_tap3 on_tap4
+ on_tap5 on_tap6 on_tap7 on_tap8 on_tap9 on_tap10 on_tap11 on_tap12 on_tap13
+ on_tap14 on_tap15 on_tap16 on_tap17 on_tap18 on_tap19 on_tap20 on_tap21
+ on_tap22 on_tap23 on_tap24 on_tap25 on_tap26 on_tap27 on_tap28 on_tap29
+ on_tap30 on_tap31 on_tap32 on_tap33 on_tap34 on_tap35 on_tap36 on_tap37
+ on_tap38 on_tap39 on_tap40 on_tap41 on_tap42 on_tap43 on_tap44 on_tap45
+ on_tap46 on_tap47 on_tap48 on_tap49 on_tap50 on_tap51 on_tap52 on_tap53
+ on_tap54 on_tap55 on_tap56 on_tap57 on_tap58 on_tap59 on_tap60 on_tap61
+ on_tap62 on_tap63 on_ref_tap vdd 0 delay_chain

* Load taps 0 to 20 with the gates of a tap buffer's first stage. Steps are
* taken over taps 0 to 16, so every measured cell sees its tree load.
xlonn0 0 on_tap0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp0 vdd on_tap0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn1 0 on_tap1 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp1 vdd on_tap1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn2 0 on_tap2 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp2 vdd on_tap2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn3 0 on_tap3 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp3 vdd on_tap3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn4 0 on_tap4 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp4 vdd on_tap4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn5 0 on_tap5 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp5 vdd on_tap5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn6 0 on_tap6 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp6 vdd on_tap6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn7 0 on_tap7 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp7 vdd on_tap7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn8 0 on_tap8 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp8 vdd on_tap8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn9 0 on_tap9 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp9 vdd on_tap9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn10 0 on_tap10 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp10 vdd on_tap10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn11 0 on_tap11 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp11 vdd on_tap11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn12 0 on_tap12 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp12 vdd on_tap12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn13 0 on_tap13 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp13 vdd on_tap13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn14 0 on_tap14 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp14 vdd on_tap14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn15 0 on_tap15 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp15 vdd on_tap15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn16 0 on_tap16 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp16 vdd on_tap16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn17 0 on_tap17 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp17 vdd on_tap17 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn18 0 on_tap18 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp18 vdd on_tap18 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn19 0 on_tap19 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp19 vdd on_tap19 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlonn20 0 on_tap20 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlonp20 vdd on_tap20 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

.control
set num_threads=1
save v(vdd) v(a_tap0) v(a_tap16) v(b_tap0) v(b_tap16) v(on_tap0) v(on_tap16)
op
let vop = v(vdd)
set vsupply = $&vop

* The 20 ps print step also caps the time step. Against 10 ps it moved the
* span ratio by 0.005 (design notes, CPU time cut of the benches).

* Pause when tap 16 of range B rises and end the run once it has fallen, the
* last edge measured, because range B is the slowest of the three chains.
* The stop time only bounds the slowest corner. A run that reached it must
* not be resumed, because resume would start it again.
* The first pause can print a stale message of the operating point, such as
* "Too many iterations without convergence", and the run goes on.
let level = 0.9*$vsupply
set high = $&level
let level = 0.1*$vsupply
set low = $&level
stop when v(b_tap16) > $high
tran 20p 11n
let last = time[length(time)-1]
if last < 10.9e-9
  delete all
  stop when v(b_tap16) < $low
  resume
end

let half = 0.5*$vsupply
let failed = 0

* mean step over taps 0 to 16, rising and falling edge, each chain
let t0r = -1
let t16r = -1
let t0f = -1
let t16f = -1
meas tran t0r when v(a_tap0)=$&half rise=1
meas tran t16r when v(a_tap16)=$&half rise=1
meas tran t0f when v(a_tap0)=$&half fall=1
meas tran t16f when v(a_tap16)=$&half fall=1
if (t0r > 0) & (t16r > t0r) & (t0f > t0r) & (t16f > t0f)
  let a_rise = (t16r - t0r)/16*1e12
  let a_fall = (t16f - t0f)/16*1e12
else
  let failed = failed + 1
  echo "error: chain a: tap 0 or tap 16 edges missing or out of order"
end

let t0r = -1
let t16r = -1
let t0f = -1
let t16f = -1
meas tran t0r when v(b_tap0)=$&half rise=1
meas tran t16r when v(b_tap16)=$&half rise=1
meas tran t0f when v(b_tap0)=$&half fall=1
meas tran t16f when v(b_tap16)=$&half fall=1
if (t0r > 0) & (t16r > t0r) & (t0f > t0r) & (t16f > t0f)
  let b_rise = (t16r - t0r)/16*1e12
  let b_fall = (t16f - t0f)/16*1e12
else
  let failed = failed + 1
  echo "error: chain b: tap 0 or tap 16 edges missing or out of order"
end

let t0r = -1
let t16r = -1
let t0f = -1
let t16f = -1
meas tran t0r when v(on_tap0)=$&half rise=1
meas tran t16r when v(on_tap16)=$&half rise=1
meas tran t0f when v(on_tap0)=$&half fall=1
meas tran t16f when v(on_tap16)=$&half fall=1
if (t0r > 0) & (t16r > t0r) & (t0f > t0r) & (t16f > t0f)
  let on_rise = (t16r - t0r)/16*1e12
  let on_fall = (t16f - t0f)/16*1e12
else
  let failed = failed + 1
  echo "error: chain on: tap 0 or tap 16 edges missing or out of order"
end

if failed = 0
  let step_a = (a_rise + a_fall)/2
  let step_b = (b_rise + b_fall)/2
  let step_on = (on_rise + on_fall)/2
  let span_ratio = step_b/step_a
  let rise_fall_a = a_rise - a_fall
  let rise_fall_b = b_rise - b_fall
  echo "step_a_ps = $&step_a"
  echo "step_b_ps = $&step_b"
  echo "span_ratio = $&span_ratio"
  echo "step_on_ps = $&step_on"
  echo "rise_fall_step_a_ps = $&rise_fall_a"
  echo "rise_fall_step_b_ps = $&rise_fall_b"
end
rusage all
.endc
.end
