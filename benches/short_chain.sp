todtap short chain, the trial bench of the cell and the bias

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

* chain cell with the drawn chain's wire
* Put 1 fF of wire on each node. It brings the steps within 5% of the
* extracted chain's at every corner (design notes, short chain).
.subckt short_cell in out vbn vbp vdd vss
x1 in mid vbn vbp vdd vss chain_inverter
x2 mid out vbn vbp vdd vss chain_inverter
xl mid vdd vss chain_load
cwire_mid mid vss 1f
* the tree's tap buffer on the tap, as in the macro
xtap out vdd vss chain_load
cwire_tap out vss 1f
.ends

* two start cells, ten measured cells, one end cell
.subckt short_chain in vbn vbp t1 t9 vdd vss
xs0 in s0 vbn vbp vdd vss short_cell
xs1 s0 t0 vbn vbp vdd vss short_cell
xc1 t0 t1 vbn vbp vdd vss short_cell
xc2 t1 t2 vbn vbp vdd vss short_cell
xc3 t2 t3 vbn vbp vdd vss short_cell
xc4 t3 t4 vbn vbp vdd vss short_cell
xc5 t4 t5 vbn vbp vdd vss short_cell
xc6 t5 t6 vbn vbp vdd vss short_cell
xc7 t6 t7 vbn vbp vdd vss short_cell
xc8 t7 t8 vbn vbp vdd vss short_cell
xc9 t8 t9 vbn vbp vdd vss short_cell
xc10 t9 t10 vbn vbp vdd vss short_cell
xe t10 e vbn vbp vdd vss short_cell
.ends

xa chain_in vbn_a vbp_a a_t1 a_t9 vdd 0 short_chain
xb chain_in vbn_b vbp_b b_t1 b_t9 vdd 0 short_chain
xon chain_in vdd 0 on_t1 on_t9 vdd 0 short_chain

.control
set num_threads=1
save v(vdd) v(a_t1) v(a_t9) v(b_t1) v(b_t9) v(on_t1) v(on_t9)
op
let vop = v(vdd)
set vsupply = $&vop
tran 5p 9n
let half = 0.5*$vsupply
let failed = 0

* mean step over the eight cells from t1 to t9, rising and falling edge
let t1r = -1
let t9r = -1
let t1f = -1
let t9f = -1
meas tran t1r when v(a_t1)=$&half rise=1
meas tran t9r when v(a_t9)=$&half rise=1
meas tran t1f when v(a_t1)=$&half fall=1
meas tran t9f when v(a_t9)=$&half fall=1
if (t1r > 0) & (t9r > t1r) & (t1f > t9r) & (t9f > t1f)
  let a_step = ((t9r - t1r) + (t9f - t1f))/16*1e12
else
  let failed = failed + 1
  echo "error: chain a: t1 or t9 edges missing or out of order"
end

let t1r = -1
let t9r = -1
let t1f = -1
let t9f = -1
meas tran t1r when v(b_t1)=$&half rise=1
meas tran t9r when v(b_t9)=$&half rise=1
meas tran t1f when v(b_t1)=$&half fall=1
meas tran t9f when v(b_t9)=$&half fall=1
if (t1r > 0) & (t9r > t1r) & (t1f > t9r) & (t9f > t1f)
  let b_step = ((t9r - t1r) + (t9f - t1f))/16*1e12
else
  let failed = failed + 1
  echo "error: chain b: t1 or t9 edges missing or out of order"
end

let t1r = -1
let t9r = -1
let t1f = -1
let t9f = -1
meas tran t1r when v(on_t1)=$&half rise=1
meas tran t9r when v(on_t9)=$&half rise=1
meas tran t1f when v(on_t1)=$&half fall=1
meas tran t9f when v(on_t9)=$&half fall=1
if (t1r > 0) & (t9r > t1r) & (t1f > t9r) & (t9f > t1f)
  let on_step = ((t9r - t1r) + (t9f - t1f))/16*1e12
else
  let failed = failed + 1
  echo "error: chain on: t1 or t9 edges missing or out of order"
end

if failed = 0
  echo "step_a_ps = $&a_step"
  echo "step_b_ps = $&b_step"
  echo "step_on_ps = $&on_step"
end
rusage all
.endc
.end
