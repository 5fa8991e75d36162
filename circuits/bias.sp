* todtap starve bias

* The reference pin is the NMOS diode itself and doubles as the vbn rail of the
* NMOS starve gates. Every device of the starve mirrors has the starve devices'
* length, so the ratios hold over process and temperature. The supply shunt's
* own mirror is long instead, because it is matched only to itself.
.subckt bias vbn range_b vbp vdd vss

* range select, inverted for the unit's gate switch
xrn range_n range_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp range_n range_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* NMOS reference diode. 0.42u against the starve device's 6u gives a ratio of
* 14.3 on what the supply shunt leaves of the reference, which keeps range A
* at most 12 ns at ss_cold and 1.08 V and range B over 10.9 ns everywhere
* (short chain, design notes).
xnd vbn vbn vss vss sg13_lv_nmos w=0.42u l=0.13u
* Second, equal unit. Its gate joins vbn in range B and is grounded in range A,
* so the diode doubles and the mirror ratio halves without a switch in the drain.
xnb vbn gate_b vss vss sg13_lv_nmos w=0.42u l=0.13u
* range B gate switch, a transmission gate so the gate sees vbn exactly
xgn gate_b range_b vbn vss sg13_lv_nmos w=0.3u l=0.13u
xgp gate_b range_n vbn vdd sg13_lv_pmos w=0.6u l=0.13u
* range A gate clamp
xgc gate_b range_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* Branch into the PMOS diode, equal to the NMOS diode, so it carries the
* reference in range A and half of it in range B. The PMOS side is never
* switched itself.
xnm vbp vbn vss vss sg13_lv_nmos w=0.42u l=0.13u
* PMOS reference diode, twice the NMOS diode like the starve devices
xpd vbp vbp vdd vdd sg13_lv_pmos w=0.84u l=0.13u

* supply shunt
* Take from the reference a current that rises with vdd, about half of it
* at tt and 1.2 V. The starve current then falls as vdd rises, against the fixed
* part of the step, which falls with vdd (design notes, supply row).
xsr vdd shunt_gate vss rhigh w=0.5u l=60u
* long devices for matching; with the resistor the diode's width sets the
* shunt's share and its slope with vdd (design notes, Tap-63 delay over supply)
xsd shunt_gate shunt_gate vss vss sg13_lv_nmos w=2u l=2u
* twice the resistor's current
xss vbn shunt_gate vss vss sg13_lv_nmos w=4u l=2u

* MOS decoupling, over 1 pF each, so gate kicks from the chain stay under 1 mV
xcn vss vbn vss vss sg13_lv_nmos w=10u l=10u
xcp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u
.ends
