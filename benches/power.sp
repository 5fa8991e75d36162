todtap power, range A at 200 MHz, code 32

* The defaults are the specification's case. The datasheet runs range B at
* 100 MHz with range_b=1 and period=10n.
.param range_b=0 period=5n
.csparam period={period}

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 iref_pin 20u
rref iref_pin 0 1meg
* Bench drivers and the load flip-flop run from their own supply, so that
* i(vdd) is the macro's current alone.
vdrv vdrv 0 {vdd}

* clock, rising at 1 ns and every period after
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
xclk clk clk_src vdrv 0 sg13g2_buf_4

* code 32
vsel_high high_src 0 {vdd}
vsel_low low_src 0 0
xsel0 sel0 low_src vdrv 0 sg13g2_buf_4
xsel1 sel1 low_src vdrv 0 sg13g2_buf_4
xsel2 sel2 low_src vdrv 0 sg13g2_buf_4
xsel3 sel3 low_src vdrv 0 sg13g2_buf_4
xsel4 sel4 low_src vdrv 0 sg13g2_buf_4
xsel5 sel5 high_src vdrv 0 sg13g2_buf_4

* range, a reset pulse ending at 0.7 ns, no calibration
vrange range_src 0 {range_b*vdd}
xrange range_b range_src vdrv 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 0.6n 0 0.7n {vdd})
xrst rst_n rst_src vdrv 0 sg13g2_buf_4
vstart start_src 0 0
xstart cal_start start_src vdrv 0 sg13g2_buf_4

.include circuits/todtap.sp
.include benches/todtap_cal_cosim.inc

xdut clk iref_pin range_b sel_tree0 sel_tree1 sel_tree2 sel_tree3 sel_tree4
+ sel_tree5 cal_mode early edge_out vdd 0 todtap

* edge_out load: a flip-flop clock pin and 30 fF of wire
xff ff_q ff_qn edge_out vdrv vdrv vdrv 0 sg13g2_dfrbp_1
cload edge_out 0 30f

.control
set num_threads=1
save i(vdd) v(vdd) v(edge_out)
let tstop = 8*period
let tavg = 4*period
tran 20p $&tstop

* Average over the last four periods, once every tap carries the clock.
* The reference current is counted as drawn from vdd. The FSM's own
* switching is logic and is not part of this figure; its output buffers
* are on vdd and are counted.
* The edge_out crossing ties the figure to a working output: if edge_out is
* stuck, that measure fails and total_mw is never printed.
let supply = v(vdd)[0]
let half = supply/2
meas tran ivdd avg i(vdd) from=$&tavg to=$&tstop
meas tran edge_late when v(edge_out)=$&half rise=6
let total_mw = (-ivdd + 20u)*supply*1e3 + 0*edge_late
echo "total_mw = $&total_mw"
rusage all
.endc
.end
