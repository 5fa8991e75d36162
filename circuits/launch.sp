* launch clock and calibration divider

.subckt launch clk cal_mode launch launch_ref vdd vss

* clock receiver
* 1u/2u: ratio between the tt and ss optimum, drives two branches
xrcn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xrcp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
* 1u/2u: same edge as the receiver into the mux and the output stage
xln clkl clkb vss vss sg13_lv_nmos w=1u l=0.13u
xlp clkl clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* divider clock
* 1u/2u: each phase drives sixteen latch gates
xk1n ck clkb vss vss sg13_lv_nmos w=1u l=0.13u
xk1p ck clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
xk2n ckb ck vss vss sg13_lv_nmos w=1u l=0.13u
xk2p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u

* mode select
* 0.5u/1u: static in use, only needs to settle within half a clock
xc1n calb cal_mode vss vss sg13_lv_nmos w=0.5u l=0.13u
xc1p calb cal_mode vdd vdd sg13_lv_pmos w=1u l=0.13u
xc2n cali calb vss vss sg13_lv_nmos w=0.5u l=0.13u
xc2p cali calb vdd vdd sg13_lv_pmos w=1u l=0.13u

* The divider has two equal rails, a for launch and b for launch_ref, each a
* master-slave pair of latches, so a rising edge of either output passes the
* same devices and loads. Reset acts through the data gates at the next clk
* rise, which keeps reset devices off the slave nodes.

* rail a data, next a = b and calibration
* 0.3u/0.6u: settles within half a clock, off the timed path
xdan1 da tb dan vss sg13_lv_nmos w=0.3u l=0.13u
xdan2 dan cali vss vss sg13_lv_nmos w=0.3u l=0.13u
xdap1 da tb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdap2 da cali vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* rail b data, next b = a or reset
* 0.3u/0.6u: same input load as rail a gate
xdbn1 db ta vss vss sg13_lv_nmos w=0.3u l=0.13u
xdbn2 db calb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdbp1 dbp ta vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdbp2 db calb dbp vdd sg13_lv_pmos w=0.6u l=0.13u

* rail a master, open while clk is low
* 0.3u/0.6u TG and keeper: holds only, off the timed path
xmatn da ckb ma1 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp da ck ma1 vdd sg13_lv_pmos w=0.6u l=0.13u
* 0.5u/1u: drives the slave node through its TG on the timed edge
xmain ma2 ma1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmaip ma2 ma1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmakn1 ma1 ck makn vss sg13_lv_nmos w=0.3u l=0.13u
xmakn2 makn ma2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmakp1 ma1 ckb makp vdd sg13_lv_pmos w=0.6u l=0.13u
xmakp2 makp ma2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* rail a slave, open while clk is high
* 0.5u/1u TG: first stage of the timed edge
xsatn ma2 ck sa1 vss sg13_lv_nmos w=0.5u l=0.13u
xsatp ma2 ckb sa1 vdd sg13_lv_pmos w=1u l=0.13u
* 0.5u/1u: fanout of about three into the driver
xsain sa2 sa1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaip sa2 sa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
* 0.3u/0.6u keeper: holds only
xsakn1 sa1 ckb sakn vss sg13_lv_nmos w=0.3u l=0.13u
xsakn2 sakn sa2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsakp1 sa1 ck sakp vdd sg13_lv_pmos w=0.6u l=0.13u
xsakp2 sakp sa2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* 1u/2u: drives the mux TG and the output stage
xsaon qa sa2 vss vss sg13_lv_nmos w=1u l=0.13u
xsaop qa sa2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* 0.3u/0.6u: light copy of qa for the logic
xtan ta sa2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtap ta sa2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* rail b master, same as rail a
xmbtn db ckb mb1 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp db ck mb1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmbin mb2 mb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbip mb2 mb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbkn1 mb1 ck mbkn vss sg13_lv_nmos w=0.3u l=0.13u
xmbkn2 mbkn mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbkp1 mb1 ckb mbkp vdd sg13_lv_pmos w=0.6u l=0.13u
xmbkp2 mbkp mb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* rail b slave, same as rail a
xsbtn mb2 ck sb1 vss sg13_lv_nmos w=0.5u l=0.13u
xsbtp mb2 ckb sb1 vdd sg13_lv_pmos w=1u l=0.13u
xsbin sb2 sb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsbip sb2 sb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsbkn1 sb1 ckb sbkn vss sg13_lv_nmos w=0.3u l=0.13u
xsbkn2 sbkn sb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsbkp1 sb1 ck sbkp vdd sg13_lv_pmos w=0.6u l=0.13u
xsbkp2 sbkp sb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsbon qb sb2 vss vss sg13_lv_nmos w=1u l=0.13u
xsbop qb sb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xtbn tb sb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtbp tb sb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* Connect launch_ref to qb only from the first low clk phase after launch
* has risen. qb is low then, so launch_ref shows no edge on entry.

* set while qa is high and clk is low in calibration
* 0.3u/0.6u: static flag logic, settles within half a clock
xsetn1 setn ta setm vss sg13_lv_nmos w=0.3u l=0.13u
xsetn2 setm ckb setk vss sg13_lv_nmos w=0.3u l=0.13u
xsetn3 setk cali vss vss sg13_lv_nmos w=0.3u l=0.13u
xsetp1 setn ta vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsetp2 setn ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsetp3 setn cali vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* dummy load on tb, equal to the set gate on ta
xtdn1 tdn tb tdm vss sg13_lv_nmos w=0.3u l=0.13u
xtdn2 tdm ckb tdk vss sg13_lv_nmos w=0.3u l=0.13u
xtdn3 tdk cali vss vss sg13_lv_nmos w=0.3u l=0.13u
xtdp1 tdn tb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtdp2 tdn ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtdp3 tdn cali vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* flag latch, cleared while cal_mode is low
xfn1 flag setn fm vss sg13_lv_nmos w=0.3u l=0.13u
xfn2 fm flagn vss vss sg13_lv_nmos w=0.3u l=0.13u
xfp1 flag setn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfp2 flag flagn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgn1 flagn cali gm vss sg13_lv_nmos w=0.3u l=0.13u
xgn2 gm flag vss vss sg13_lv_nmos w=0.3u l=0.13u
xgp1 flagn cali vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgp2 flagn flag vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* launch_ref select
* 0.5u/1u: loaded only by the mux gates, static in use
xr1n refb flag vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1p refb flag vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2n refi refb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr2p refi refb vdd vdd sg13_lv_pmos w=1u l=0.13u

* launch select
* Drive the mux gates from their own pair, equal to refb and refi. Sharing
* calb and cali with the logic changes how the gates bounce when the mux
* output switches, and moved launch 1.5 ps against launch_ref.
* 0.5u/1u: same as the launch_ref select
xs1n selb cal_mode vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1p selb cal_mode vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2n sel selb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2p sel selb vdd vdd sg13_lv_pmos w=1u l=0.13u

* launch mux
* 1u/2u TGs: fast edge into the output stage, same in both muxes
xm0n clkl selb mux vss sg13_lv_nmos w=1u l=0.13u
xm0p clkl sel mux vdd sg13_lv_pmos w=2u l=0.13u
xm1n qa sel mux vss sg13_lv_nmos w=1u l=0.13u
xm1p qa selb mux vdd sg13_lv_pmos w=2u l=0.13u

* launch_ref mux, held low outside calibration
xn0n vss refb muxr vss sg13_lv_nmos w=1u l=0.13u
xn0p vss refi muxr vdd sg13_lv_pmos w=2u l=0.13u
xn1n qb refi muxr vss sg13_lv_nmos w=1u l=0.13u
xn1p qb refb muxr vdd sg13_lv_pmos w=2u l=0.13u

* launch output stage
* 1u/2u: fanout of about two into the last stage
xo1n lo mux vss vss sg13_lv_nmos w=1u l=0.13u
xo1p lo mux vdd vdd sg13_lv_pmos w=2u l=0.13u
* 1u: fanout of about two into the chain input and wire
xo2n launch lo vss vss sg13_lv_nmos w=1u l=0.13u
* 2.2u: trims the clk to launch rise delay to the fall delay within 2 ps
xo2p launch lo vdd vdd sg13_lv_pmos w=2.2u l=0.13u

* launch_ref output stage, equal to the launch stage
xp1n lro muxr vss vss sg13_lv_nmos w=1u l=0.13u
xp1p lro muxr vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2n launch_ref lro vss vss sg13_lv_nmos w=1u l=0.13u
xp2p launch_ref lro vdd vdd sg13_lv_pmos w=2.2u l=0.13u

.ends
