* todtap starve bias

* The reference pin is the NMOS diode itself and doubles as the vbn rail of the
* NMOS starve gates.
.subckt bias vbn range_b vbp vdd vss

* range select, inverted for the unit's gate switch
xrn range_n range_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp range_n range_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* NMOS reference diode. The 2u starve devices mirror it 6.7 times, about 120 uA
* at tt, the least current that keeps range B over 10.4 ns at ff and 1.32 V.
xnd vbn vbn vss vss sg13_lv_nmos w=0.3u l=0.5u
* Second, equal unit. Its gate joins vbn in range B and is grounded in range A,
* so the diode doubles and the mirror ratio halves without a switch in the drain.
xnb vbn gate_b vss vss sg13_lv_nmos w=0.3u l=0.5u
* range B gate switch, a transmission gate so the gate sees vbn exactly
xgn gate_b range_b vbn vss sg13_lv_nmos w=0.3u l=0.13u
xgp gate_b range_n vbn vdd sg13_lv_pmos w=0.6u l=0.13u
* range A gate clamp
xgc gate_b range_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* Branch into the PMOS diode, equal to the NMOS diode, so it carries iref in
* range A and half of it in range B. The PMOS side is never switched itself.
xnm vbp vbn vss vss sg13_lv_nmos w=0.3u l=0.5u
* PMOS reference diode, 7% under a 6.7th of the 5u PMOS starve device. The
* branch works at a lower drain voltage than the NMOS diode and loses current
* as the range-A current rises, so the trim matches N and P in range B and
* leaves P about 9% low in range A at tt. The chain keeps its duty cycle
* either way, because every edge passes one N and one P transition.
xpd vbp vbp vdd vdd sg13_lv_pmos w=0.7u l=0.5u

* MOS decoupling, over 1 pF each, so gate kicks from the chain stay under 1 mV
xcn vss vbn vss vss sg13_lv_nmos w=10u l=10u
xcp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u
.ends
