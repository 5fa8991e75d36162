* todtap output buffer

* Two inverters, non-inverting overall. Both have PMOS 2.4x NMOS, which puts the
* switching point near vdd/2 at tt, so the tree's finite edge does not move the
* duty cycle. No hysteresis, because it would shift the duty cycle.
.subckt out_buffer in out vdd vss
* input stage, same size as the arbiter's sharpening inverter so mux_out and the replica see one load
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* fanout near 4 into the flip-flop clock pin and 30 fF of wire
xn2 out mid vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=3.6u l=0.13u
.ends
