* finger merge case
.subckt stage in out bias vdd vss
* ten fingers of one starve device, turned alternately
X0 n bias vss vss sg13_lv_nmos ad=3p pd=30u as=2.5p ps=25u w=6u l=0.13u ng=10 pre_layout=0
X10 n in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.6u l=0.13u pre_layout=0
X11 out in n vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X12 out in p vdd sg13_lv_pmos ad=1.36p pd=9.36u as=1.36p ps=9.36u w=4u l=0.13u ng=2 pre_layout=0
X14 out in p vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
X15 p bias vdd vdd sg13_lv_pmos
+ w=1.2u l=0.13u
X16 p bias vdd vdd sg13_lv_pmos
+ w=1.2u l=0.13u
X17 vdd vss rsil w=0.5u l=2u
X18 vdd vss rsil w=0.5u l=2u
C0 n vss 0.5f
C1 out vss 1.2f
.ends
