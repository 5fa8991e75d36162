Calibration FSM in d_cosim, one calibration at 200 MHz

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include benches/todtap_cal_cosim.inc

.param vdd=1.2
.temp 27

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Clock, reset and start
* The start pulse is high across the rising edge at 35 ns only, so R0 = 35 ns.
vclk clk 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
vrst rst_n 0 pwl(0 0 12.3n 0 12.35n {vdd})
vstart cal_start 0 pwl(0 0 31n 0 31.05n {vdd} 36n {vdd} 36.05n 0)

* Idle code 21
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}
vsel3 sel3 0 0
vsel4 sel4 0 {vdd}
vsel5 sel5 0 0

* Arbiter stand-in, early when the tree code is at most 50
* A code above 50 (6'b110010) has bits 5 and 4 set and also bit 3, bit 2,
* or bits 1 and 0.
aearly_in [sel_tree0 sel_tree1 sel_tree2 sel_tree3 sel_tree4 sel_tree5]
+ [code0 code1 code2 code3 code4 code5] early_adc
.model early_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p
aearly_low [code1 code0] low_pair early_and
aearly_mid [code3 code2 low_pair] mid_any early_or
aearly_out [code5 code4 mid_any] early_d early_nand
.model early_and d_and rise_delay=20p fall_delay=20p
.model early_or d_or rise_delay=20p fall_delay=20p
.model early_nand d_nand rise_delay=20p fall_delay=20p
aearly_dac [early_d] [early] early_dac
.model early_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

.control
set num_threads=1
tran 5p 160n

* Read the result and the idle tree code
let last = length(time) - 1
let half = v(vdd)[last] / 2
let taps = (v(taps0)[last] gt half) + 2 * (v(taps1)[last] gt half)
+ + 4 * (v(taps2)[last] gt half) + 8 * (v(taps3)[last] gt half)
+ + 16 * (v(taps4)[last] gt half) + 32 * (v(taps5)[last] gt half)
let tree = (v(sel_tree0)[last] gt half) + 2 * (v(sel_tree1)[last] gt half)
+ + 4 * (v(sel_tree2)[last] gt half) + 8 * (v(sel_tree3)[last] gt half)
+ + 16 * (v(sel_tree4)[last] gt half) + 32 * (v(sel_tree5)[last] gt half)

* Measure the edges
meas tran busy_rise when v(cal_busy)=$&half rise=1
meas tran busy_fall when v(cal_busy)=$&half fall=1
meas tran mode_rise when v(cal_mode)=$&half rise=1
meas tran mode_fall when v(cal_mode)=$&half fall=1
let busy_fall_ns = busy_fall * 1e9

echo "taps = $&taps"
echo "sel_tree_idle = $&tree"
echo "cal_busy_fall_ns = $&busy_fall_ns"

* Compare with the clock edges
* Clock edges cross vdd/2 25 ps after each pulse corner, so R0 is at
* 35.025 ns and F0 at 37.575 ns. Every output must follow its edge within
* 0.3 ns, the sum of the bridge, d_cosim and buffer delays plus margin.
* A check whose vector is missing leaves its count standing.
let open = 6
if taps eq 50
  let open = open - 1
else
  echo "error: taps is $&taps, expected 50"
end
if tree eq 21
  let open = open - 1
else
  echo "error: idle sel_tree is $&tree, expected 21"
end
let busy_rise_delay = busy_rise - 35.025n
if (busy_rise_delay gt 0) and (busy_rise_delay lt 0.3n)
  let open = open - 1
else
  echo "error: cal_busy rises at $&busy_rise s, expected R0 = 35.025 ns"
end
let mode_rise_delay = mode_rise - 37.575n
if (mode_rise_delay gt 0) and (mode_rise_delay lt 0.3n)
  let open = open - 1
else
  echo "error: cal_mode rises at $&mode_rise s, expected F0 = 37.575 ns"
end
let mode_fall_delay = mode_fall - 132.575n
if (mode_fall_delay gt 0) and (mode_fall_delay lt 0.3n)
  let open = open - 1
else
  echo "error: cal_mode falls at $&mode_fall s, expected F19 = 132.575 ns"
end
let busy_fall_delay = busy_fall - 150.025n
if (busy_fall_delay gt 0) and (busy_fall_delay lt 0.3n)
  let open = open - 1
else
  echo "error: cal_busy falls at $&busy_fall s, expected R23 = 150.025 ns"
end

if open eq 0
  echo "cosim_check passed"
  quit 0
end
echo "cosim_check failed: $&open checks open"
quit 1
.endc

.end
