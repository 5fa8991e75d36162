* launch clock and calibration divider

.subckt launch clk cal_mode launch launch_ref vdd vss

* clock receiver
* 1u/2u: ratio between the tt and ss optimum, drives two branches
xrcn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xrcp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
* 1u/2u: same edge as the receiver into both muxes and the output stages
xln clkl clkb vss vss sg13_lv_nmos w=1u l=0.13u
xlp clkl clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* divider clock
* 1u/2u: each phase drives about twenty latch gates
xk1n ck clkb vss vss sg13_lv_nmos w=1u l=0.13u
xk1p ck clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
xk2n ckb ck vss vss sg13_lv_nmos w=1u l=0.13u
xk2p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u

* Retime cal_mode to the phase where clk and launch are both low. The FSM's
* reset clears cal_mode at any phase, and a mux that switched while launch
* or clk was high would cut a pulse short.

* cal_mode input
* 0.5u/1u: one latch input, only needs to settle within half a clock
xc1n cmb cal_mode vss vss sg13_lv_nmos w=0.5u l=0.13u
xc1p cmb cal_mode vdd vdd sg13_lv_pmos w=1u l=0.13u

* retime enable, open while clk and ta are low
* 0.3u/0.6u: static logic, settles within half a clock
xen1n en ck vss vss sg13_lv_nmos w=0.3u l=0.13u
xen2n en ta vss vss sg13_lv_nmos w=0.3u l=0.13u
xen1p enp ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xen2p en ta enp vdd sg13_lv_pmos w=0.6u l=0.13u
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* retime latch
* 0.3u/0.6u TG and keeper: holds only, off the timed path
xltn cmb en l1 vss sg13_lv_nmos w=0.3u l=0.13u
xltp cmb enb l1 vdd sg13_lv_pmos w=0.6u l=0.13u
* 0.5u/1u: drives the two select pairs below
xlin calr l1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xlip calr l1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlkn1 l1 enb lkn vss sg13_lv_nmos w=0.3u l=0.13u
xlkn2 lkn calr vss vss sg13_lv_nmos w=0.3u l=0.13u
xlkp1 l1 en lkp vdd sg13_lv_pmos w=0.6u l=0.13u
xlkp2 lkp calr vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* divider enable
* 0.5u/1u: static in calibration, eight data gates
xd1n calb calr vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1p calb calr vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2n cali calb vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2p cali calb vdd vdd sg13_lv_pmos w=1u l=0.13u

* The divider is a ring of three master-slave flops clocked on rising clk
* edges: c (start and quiet), a (launch) and b (launch_ref). Rails a and b
* are equal, device for device and load for load, so a rising edge of
* either output passes the same devices. Reset acts through the data gates
* at the next clk rise, which keeps reset devices off the slave nodes.

* rail a data, next a = c and calibration
* 0.3u/0.6u: settles within half a clock, off the timed path
xdan1 da cs dan vss sg13_lv_nmos w=0.3u l=0.13u
xdan2 dan cali vss vss sg13_lv_nmos w=0.3u l=0.13u
xdap1 da cs vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdap2 da cali vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* rail b data, next b = a and calibration
* 0.3u/0.6u: same as rail a
xdbn1 db ta dbn vss sg13_lv_nmos w=0.3u l=0.13u
xdbn2 dbn cali vss vss sg13_lv_nmos w=0.3u l=0.13u
xdbp1 db ta vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdbp2 db cali vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* rail c data, next c = calibration and neither a nor c
* 0.3u/0.6u: the three-high PMOS stack still settles within half a clock
xdcn1 dc calb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdcn2 dc ta vss vss sg13_lv_nmos w=0.3u l=0.13u
xdcn3 dc cs vss vss sg13_lv_nmos w=0.3u l=0.13u
xdcp1 dcp1 calb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdcp2 dcp2 ta dcp1 vdd sg13_lv_pmos w=0.6u l=0.13u
xdcp3 dc cs dcp2 vdd sg13_lv_pmos w=0.6u l=0.13u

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

* rail b master, sizes as rail a
xmbtn db ckb mb1 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp db ck mb1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmbin mb2 mb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbip mb2 mb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbkn1 mb1 ck mbkn vss sg13_lv_nmos w=0.3u l=0.13u
xmbkn2 mbkn mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbkp1 mb1 ckb mbkp vdd sg13_lv_pmos w=0.6u l=0.13u
xmbkp2 mbkp mb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* rail b slave, sizes as rail a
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

* dummy loads on tb, equal to the rail b, rail c and enable gates on ta
xtdbn1 tdb tb tdbn vss sg13_lv_nmos w=0.3u l=0.13u
xtdbn2 tdbn cali vss vss sg13_lv_nmos w=0.3u l=0.13u
xtdbp1 tdb tb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtdbp2 tdb cali vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtdcn1 tdc calb vss vss sg13_lv_nmos w=0.3u l=0.13u
xtdcn2 tdc tb vss vss sg13_lv_nmos w=0.3u l=0.13u
xtdcn3 tdc cs vss vss sg13_lv_nmos w=0.3u l=0.13u
xtdcp1 tdcp1 calb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtdcp2 tdcp2 tb tdcp1 vdd sg13_lv_pmos w=0.6u l=0.13u
xtdcp3 tdc cs tdcp2 vdd sg13_lv_pmos w=0.6u l=0.13u
xtden1 tden ck vss vss sg13_lv_nmos w=0.3u l=0.13u
xtden2 tden tb vss vss sg13_lv_nmos w=0.3u l=0.13u
xtdep1 tdep ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtdep2 tden tb tdep vdd sg13_lv_pmos w=0.6u l=0.13u

* rail c master and slave, untimed, state taken from the slave's inner node
* 0.3u/0.6u throughout: drives only the rail a and rail c data gates
xmctn dc ckb mc1 vss sg13_lv_nmos w=0.3u l=0.13u
xmctp dc ck mc1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmcin mc2 mc1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmcip mc2 mc1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmckn1 mc1 ck mckn vss sg13_lv_nmos w=0.3u l=0.13u
xmckn2 mckn mc2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmckp1 mc1 ckb mckp vdd sg13_lv_pmos w=0.6u l=0.13u
xmckp2 mckp mc2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsctn mc2 ck sc1 vss sg13_lv_nmos w=0.3u l=0.13u
xsctp mc2 ckb sc1 vdd sg13_lv_pmos w=0.6u l=0.13u
xscin cs sc1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xscip cs sc1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsckn1 sc1 ckb sckn vss sg13_lv_nmos w=0.3u l=0.13u
xsckn2 sckn cs vss vss sg13_lv_nmos w=0.3u l=0.13u
xsckp1 sc1 ck sckp vdd sg13_lv_pmos w=0.6u l=0.13u
xsckp2 sckp cs vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* launch select
* 0.5u/1u: static in calibration, equal to the launch_ref select
xs1n selb calr vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1p selb calr vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2n sel selb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2p sel selb vdd vdd sg13_lv_pmos w=1u l=0.13u

* launch_ref select, held on
* Drive the launch_ref mux gates from a pair equal to the launch select, so
* that both sets of gates bounce alike when a mux output switches. Rail b is
* low whenever the divider is reset, so launch_ref needs no gating of its own.
* 0.5u/1u: equal to the launch select
xr1n refb vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1p refb vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2n refi refb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr2p refi refb vdd vdd sg13_lv_pmos w=1u l=0.13u

* launch mux
* 1u/2u TGs: fast edge into the output stage, same in both muxes
xm0n clkl selb mux vss sg13_lv_nmos w=1u l=0.13u
xm0p clkl sel mux vdd sg13_lv_pmos w=2u l=0.13u
xm1n qa sel mux vss sg13_lv_nmos w=1u l=0.13u
xm1p qa selb mux vdd sg13_lv_pmos w=2u l=0.13u

* launch_ref mux
* The idle side is tied to clkl, as in the launch mux, so that the clk
* edge that coincides with each divider edge couples alike into both.
* 1u/2u TGs: equal to the launch mux
xn0n clkl refb muxr vss sg13_lv_nmos w=1u l=0.13u
xn0p clkl refi muxr vdd sg13_lv_pmos w=2u l=0.13u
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
