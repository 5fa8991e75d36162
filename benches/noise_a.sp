todtap jitter estimate, range A

* ngspice has no periodic noise analysis, and its devices are silent in a
* transient, so the jitter of tap 63 is estimated from small-signal noise at
* two operating points, and scripts/jitter.tcl adds it up.
*
* Cells. Each transition of the line is the output node of one starved
* inverter charged by its starve device. The noise charge of that device's
* current over the transition, divided by the starve current, is the edge's
* time error (the output noise at the switching point over the edge's
* slope, with the node capacitance cancelled). The starve devices are
* simulated alone here, with their gates held at the bias rails by quiet
* sources and their drains at mid-supply. Transitions alternate between the
* NMOS and the PMOS starve device and are independent, so they add in
* quadrature. The switch devices, the loads and the extraction's wiring are
* left out.
*
* Bias. Noise on vbn and vbp moves every cell's current at once, so its
* effect adds linearly along the line: the time error is the rail's noise
* averaged over the flight time, times the relative change of current per
* volt, times half the flight time for each rail. The two rails are added
* linearly, as if fully correlated. The reference current is ideal apart
* from the 1 MOhm of the bench, and the chain's gate load on the rails,
* which would filter their noise further, is left out.

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref_pin dc 20u ac 1
rref iref_pin 0 1meg

* range A
vrange range_b 0 0
xbias iref_pin range_b vbp vdd 0 bias

* NMOS starve device, one cell's, current read through a 0 V source
vgn gate_n 0 dc 0.5 ac 1
xns drain_n gate_n 0 0 sg13_lv_nmos w=6u l=0.13u ng=10
vsense_n mid_n drain_n 0
vmid_n mid_n 0 {vdd/2}
hcurrent_n current_n 0 vsense_n 1

* PMOS starve device
vgp gate_p 0 dc 0.5 ac 1
xps drain_p gate_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=10
vsense_p drain_p mid_p 0
vmid_p mid_p 0 {vdd/2}
hcurrent_p current_p 0 vsense_p 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Hold the starve gates at the bias rails
op
let rail = v(iref_pin)
set vbn_v = $&rail
let rail = v(vbp)
set vbp_v = $&rail
echo "vbn_v = $vbn_v"
echo "vbp_v = $vbp_v"
alter vgn dc = $vbn_v
alter vgp dc = $vbp_v

* Read the starve currents, then their change for 1 mV more on each gate
op
let current = i(vsense_n)
set current_n = $&current
let current = i(vsense_p)
set current_p = $&current
let gate = $vbn_v + 1e-3
alter vgn dc = $&gate
let gate = $vbp_v + 1e-3
alter vgp dc = $&gate
op
let current_n_ua = $current_n * 1e6
let current_p_ua = $current_p * 1e6
let gm_n_us = (i(vsense_n) - $current_n) / 1e-3 * 1e6
let gm_p_us = ($current_p - i(vsense_p)) / 1e-3 * 1e6
echo "current_n_ua = $&current_n_ua"
echo "current_p_ua = $&current_p_ua"
echo "gm_n_us = $&gm_n_us"
echo "gm_p_us = $&gm_p_us"
alter vgn dc = $vbn_v
alter vgp dc = $vbp_v

* Write each noise spectrum, 1 kHz to 100 GHz
* The bias rails' flicker noise rises without limit towards low
* frequencies, so the lower end sets the estimate: a drift slower than
* about a millisecond is left out.
noise v(current_n) vgn dec 20 1k 100g
setplot previous
wrdata noise_n.txt onoise_spectrum
noise v(current_p) vgp dec 20 1k 100g
setplot previous
wrdata noise_p.txt onoise_spectrum
noise v(iref_pin) iref dec 20 1k 100g
setplot previous
wrdata noise_vbn.txt onoise_spectrum
noise v(vbp) iref dec 20 1k 100g
setplot previous
wrdata noise_vbp.txt onoise_spectrum
rusage all
.endc
.end
