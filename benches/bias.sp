todtap bias bench

* supply and reference, ramped from zero so the run starts at power-up
vdd vdd 0 pwl(0 0 1n {vdd})
iref 0 vbn pwl(0 0 1n 20u)
rref vbn 0 1meg

* range select, low, high at 600 ns, low again at 1200 ns
vrange range_src 0 pwl(0 0 600n 0 600.1n {vdd} 1200n {vdd} 1200.1n 0)
xrange range_b range_src vdd 0 sg13g2_buf_4

xbias vbn range_b vbp vdd 0 bias

* chain as the load of vbn and vbp, input held low
vin chain_src 0 0
xin chain_in chain_src vdd 0 sg13g2_buf_4
xchain chain_in chain_in vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 ref_tap vdd 0 delay_chain

* Starve current fixture: one NMOS and one PMOS starve device of the chain with
* the drain at vdd/2. The switch is left out, so the figure is the mirror's own
* output and not the switch-limited current of a chain inverter.
xfn fn_out vbn 0 0 sg13_lv_nmos w=6u l=0.13u ng=10
vfn fn_out 0 pwl(0 0 1n {vdd/2})
xfp fp_out vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=10
vfp fp_out 0 pwl(0 0 1n {vdd/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbn) v(vbp) i(vfn) i(vfp)
tran 0.2n 1800n

* starve currents at the end of each range
meas tran in_a find i(vfn) at=595n
meas tran ip_a find i(vfp) at=595n
meas tran in_b find i(vfn) at=1195n
meas tran ip_b find i(vfp) at=1195n
let in_a_ua = -in_a*1e6
let ip_a_ua = ip_a*1e6
let in_b_ua = -in_b*1e6
let ip_b_ua = ip_b*1e6
let np_a_pct = 100*(ip_a_ua - in_a_ua)/in_a_ua
let np_b_pct = 100*(ip_b_ua - in_b_ua)/in_b_ua
let ratio_n = in_b_ua/in_a_ua
let ratio_p = ip_b_ua/ip_a_ua
echo "in_a_ua = $&in_a_ua"
echo "ip_a_ua = $&ip_a_ua"
echo "in_b_ua = $&in_b_ua"
echo "ip_b_ua = $&ip_b_ua"
echo "np_a_pct = $&np_a_pct"
echo "np_b_pct = $&np_b_pct"
echo "ratio_n = $&ratio_n"
echo "ratio_p = $&ratio_p"

wrdata bias_rails.txt v(vbn) v(vbp)
rusage all
.endc
.end
