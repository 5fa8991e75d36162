* todtap calibration arbiter

* Transmission gate of the replica tree, NMOS gate on and PMOS gate off
.subckt arbiter_tg a y on off vdd vss wn=0.15u wp=0.3u
xn y on a vss sg13_lv_nmos w={wn} l=0.13u
xp y off a vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* Symmetric inverter pair that sharpens the tree's edge before the mutex. The
* data and reference sides use one subcircuit, so their thresholds match.
.subckt arbiter_sharpen in out vdd vss
* same input as the output buffer's first stage, so both tree outputs see one load
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* fanout near 3 into the mutex gate and the delay or dummy stage
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=2.4u l=0.13u
.ends

* Plain inverter, used for buffers and dummy loads
.subckt arbiter_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends

* Slow inverter for the capture delay, long so that four of them give a few
* hundred ps with small devices
.subckt arbiter_slow in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.5u
xp out in vdd vdd sg13_lv_pmos w=0.7u l=0.5u
.ends

* Positive-edge master-slave flip-flop with clocked keepers, for the decision
.subckt arbiter_flop d ck q vdd vss
xckn ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u
xckp ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xcin cki ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xcip cki ckb vdd vdd sg13_lv_pmos w=1u l=0.13u

* master, open while the clock is low
xmtn d ckb m vss sg13_lv_nmos w=0.5u l=0.13u
xmtp d cki m vdd sg13_lv_pmos w=1u l=0.13u
xmin mb m vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip mb m vdd vdd sg13_lv_pmos w=1u l=0.13u
xmkn1 m cki mkn vss sg13_lv_nmos w=0.3u l=0.13u
xmkn2 mkn mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmkp1 m ckb mkp vdd sg13_lv_pmos w=0.6u l=0.13u
xmkp2 mkp mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* slave, open while the clock is high
xstn mb cki s vss sg13_lv_nmos w=0.5u l=0.13u
xstp mb ckb s vdd sg13_lv_pmos w=1u l=0.13u
xsin q s vss vss sg13_lv_nmos w=0.5u l=0.13u
xsip q s vdd vdd sg13_lv_pmos w=1u l=0.13u
xskn1 s ckb skn vss sg13_lv_nmos w=0.3u l=0.13u
xskn2 skn q vss vss sg13_lv_nmos w=0.3u l=0.13u
xskp1 s cki skp vdd sg13_lv_pmos w=0.6u l=0.13u
xskp2 skp q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends

.subckt arbiter data ref_tap early vdd vss

* Reference buffer, equal to a tap buffer
xrb1n ref_buffer_mid ref_tap vss vss sg13_lv_nmos w=0.3u l=0.13u
xrb1p ref_buffer_mid ref_tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrb2n replica0 ref_buffer_mid vss vss sg13_lv_nmos w=0.15u l=0.13u
xrb2p replica0 ref_buffer_mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* Replica tree: one path of six gates held on, each node with the off gate of
* its mux as a side load, the level-3 buffer and the tree's wire estimates
xrt1 replica0 replica1 vdd vss vdd vss arbiter_tg wn=0.15u wp=0.3u
xrs1 vss replica1 vss vdd vdd vss arbiter_tg wn=0.15u wp=0.3u
xrt2 replica1 replica2 vdd vss vdd vss arbiter_tg wn=0.15u wp=0.3u
xrs2 vss replica2 vss vdd vdd vss arbiter_tg wn=0.15u wp=0.3u
xrt3 replica2 replica3_in vdd vss vdd vss arbiter_tg wn=0.15u wp=0.3u
xrs3 vss replica3_in vss vdd vdd vss arbiter_tg wn=0.15u wp=0.3u
xrl3n1 replica3_mid replica3_in vss vss sg13_lv_nmos w=0.3u l=0.13u
xrl3p1 replica3_mid replica3_in vdd vdd sg13_lv_pmos w=0.36u l=0.13u
xrl3n2 replica3 replica3_mid vss vss sg13_lv_nmos w=1u l=0.13u
xrl3p2 replica3 replica3_mid vdd vdd sg13_lv_pmos w=2u l=0.13u
cwire_replica3 replica3 vss 3.75f
xrt4 replica3 replica4 vdd vss vdd vss arbiter_tg wn=0.75u wp=3u
xrs4 vss replica4 vss vdd vdd vss arbiter_tg wn=0.75u wp=3u
cwire_replica4 replica4 vss 7.5f
xrt5 replica4 replica5 vdd vss vdd vss arbiter_tg wn=0.75u wp=3u
xrs5 vss replica5 vss vdd vdd vss arbiter_tg wn=0.75u wp=3u
cwire_replica5 replica5 vss 15f
xrt6 replica5 replica_out vdd vss vdd vss arbiter_tg wn=0.5u wp=2u
xrs6 vss replica_out vss vdd vdd vss arbiter_tg wn=0.5u wp=2u
cwire_replica_out replica_out vss 10f

* sharpen both tree outputs alike
xsd data data_s vdd vss arbiter_sharpen
xsr replica_out ref_s vdd vss arbiter_sharpen

* Load replica_out as mux_out is loaded: the output buffer's first stage,
* itself loaded by a copy of that buffer's second-stage gates.
xrdn rd replica_out vss vss sg13_lv_nmos w=0.5u l=0.13u
xrdp rd replica_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrdln vss rd vss vss sg13_lv_nmos w=1.5u l=0.13u
xrdlp vdd rd vdd vdd sg13_lv_pmos w=3.6u l=0.13u

* Mutex. Cross-coupled NAND gates grant the first request to rise and hold it
* while that request stays high.
xg1n1 grant_data_n data_s g1m vss sg13_lv_nmos w=1u l=0.13u
xg1n2 g1m grant_ref_n vss vss sg13_lv_nmos w=1u l=0.13u
xg1p1 grant_data_n data_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1p2 grant_data_n grant_ref_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2n1 grant_ref_n ref_s g2m vss sg13_lv_nmos w=1u l=0.13u
xg2n2 g2m grant_data_n vss vss sg13_lv_nmos w=1u l=0.13u
xg2p1 grant_ref_n ref_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2p2 grant_ref_n grant_data_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* Metastability filter. Each grant rises only when its NAND output is below
* the other by a PMOS threshold, so a latch still resolving gives no grant.
xf1p grant_data grant_data_n grant_ref_n vdd sg13_lv_pmos w=0.6u l=0.13u
xf1n grant_data grant_data_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xf2p grant_ref grant_ref_n grant_data_n vdd sg13_lv_pmos w=0.6u l=0.13u
xf2n grant_ref grant_ref_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* Capture the data grant a few hundred ps after the reference edge. The mutex
* has resolved by then, and the grant holds because the selected edge stays
* high for one period after it arrives.
xcd1 ref_s ref_d1 vdd vss arbiter_slow
xcd2 ref_d1 ref_d2 vdd vss arbiter_slow
xcd3 ref_d2 ref_d3 vdd vss arbiter_slow
xcd4 ref_d3 capture vdd vss arbiter_slow
* dummy on data_s, equal to the first delay stage on ref_s
xcdd data_s data_dummy vdd vss arbiter_slow
xbd grant_data grant_data_b vdd vss arbiter_inverter
* dummy on grant_ref, equal to the buffer on grant_data
xbr grant_ref grant_ref_b vdd vss arbiter_inverter
xbd2 grant_data_b early_d vdd vss arbiter_inverter
xflop early_d capture early vdd vss arbiter_flop
.ends
