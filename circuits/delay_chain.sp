* todtap delay chain

* Starved inverter. The starve devices sit at the rails and the switches at the
* output, so the output node carries only the small switch drains. The node
* between a starve device and its switch is kept to a folded 2 to 5 um device
* so that little charge jumps onto the output when the switch closes.
.subckt chain_inverter in out vbn vbp vdd vss
* long for matching and output resistance, five 1 um fingers
xps p vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5
* 2x the NMOS switch for mobility
xpw out in p vdd sg13_lv_pmos w=1u l=0.13u
* Small switch. A wider one adds as much gate load to the previous node as it
* saves in resistance, so the unstarved part of the delay does not shrink.
xnw out in n vss sg13_lv_nmos w=0.5u l=0.13u
* long for matching and output resistance, five 0.4 um fingers
xns n vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=5
.ends

* Tap-buffer input load, gates only. It loads each cell's inner node, every dummy
* output and is the load the tree puts on each tap.
.subckt chain_load in vdd vss
* equal to the tap buffer's first NMOS
xn vss in vss vss sg13_lv_nmos w=0.3u l=0.13u
* equal to the tap buffer's first PMOS
xp vdd in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends

* One cell: an N-starved and a P-starved transition for every edge
.subckt chain_cell in out vbn vbp vdd vss
x1 in mid vbn vbp vdd vss chain_inverter
x2 mid out vbn vbp vdd vss chain_inverter
* Load the inner node exactly as a tap is loaded. With equal loads on both
* nodes, a rising and a falling edge pass the same two transitions in another
* order, so the chain keeps the duty cycle whatever the N to P current ratio.
xl mid vdd vss chain_load
* estimated wire load, a dummy stub equal to the tap's wire
cwire mid vss 3f
.ends

.subckt delay_chain in vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd vss

* start dummies
xstart0 in start0 vbn vbp vdd vss chain_cell
xstart1 start0 start1 vbn vbp vdd vss chain_cell
xload_start0 start0 vdd vss chain_load
xload_start1 start1 vdd vss chain_load
cwire_start0 start0 vss 3f
cwire_start1 start1 vss 3f

* cells
xcell0 start1 tap0 vbn vbp vdd vss chain_cell
xcell1 tap0 tap1 vbn vbp vdd vss chain_cell
xcell2 tap1 tap2 vbn vbp vdd vss chain_cell
xcell3 tap2 tap3 vbn vbp vdd vss chain_cell
xcell4 tap3 tap4 vbn vbp vdd vss chain_cell
xcell5 tap4 tap5 vbn vbp vdd vss chain_cell
xcell6 tap5 tap6 vbn vbp vdd vss chain_cell
xcell7 tap6 tap7 vbn vbp vdd vss chain_cell
xcell8 tap7 tap8 vbn vbp vdd vss chain_cell
xcell9 tap8 tap9 vbn vbp vdd vss chain_cell
xcell10 tap9 tap10 vbn vbp vdd vss chain_cell
xcell11 tap10 tap11 vbn vbp vdd vss chain_cell
xcell12 tap11 tap12 vbn vbp vdd vss chain_cell
xcell13 tap12 tap13 vbn vbp vdd vss chain_cell
xcell14 tap13 tap14 vbn vbp vdd vss chain_cell
xcell15 tap14 tap15 vbn vbp vdd vss chain_cell
xcell16 tap15 tap16 vbn vbp vdd vss chain_cell
xcell17 tap16 tap17 vbn vbp vdd vss chain_cell
xcell18 tap17 tap18 vbn vbp vdd vss chain_cell
xcell19 tap18 tap19 vbn vbp vdd vss chain_cell
xcell20 tap19 tap20 vbn vbp vdd vss chain_cell
xcell21 tap20 tap21 vbn vbp vdd vss chain_cell
xcell22 tap21 tap22 vbn vbp vdd vss chain_cell
xcell23 tap22 tap23 vbn vbp vdd vss chain_cell
xcell24 tap23 tap24 vbn vbp vdd vss chain_cell
xcell25 tap24 tap25 vbn vbp vdd vss chain_cell
xcell26 tap25 tap26 vbn vbp vdd vss chain_cell
xcell27 tap26 tap27 vbn vbp vdd vss chain_cell
xcell28 tap27 tap28 vbn vbp vdd vss chain_cell
xcell29 tap28 tap29 vbn vbp vdd vss chain_cell
xcell30 tap29 tap30 vbn vbp vdd vss chain_cell
xcell31 tap30 tap31 vbn vbp vdd vss chain_cell
xcell32 tap31 tap32 vbn vbp vdd vss chain_cell
xcell33 tap32 tap33 vbn vbp vdd vss chain_cell
xcell34 tap33 tap34 vbn vbp vdd vss chain_cell
xcell35 tap34 tap35 vbn vbp vdd vss chain_cell
xcell36 tap35 tap36 vbn vbp vdd vss chain_cell
xcell37 tap36 tap37 vbn vbp vdd vss chain_cell
xcell38 tap37 tap38 vbn vbp vdd vss chain_cell
xcell39 tap38 tap39 vbn vbp vdd vss chain_cell
xcell40 tap39 tap40 vbn vbp vdd vss chain_cell
xcell41 tap40 tap41 vbn vbp vdd vss chain_cell
xcell42 tap41 tap42 vbn vbp vdd vss chain_cell
xcell43 tap42 tap43 vbn vbp vdd vss chain_cell
xcell44 tap43 tap44 vbn vbp vdd vss chain_cell
xcell45 tap44 tap45 vbn vbp vdd vss chain_cell
xcell46 tap45 tap46 vbn vbp vdd vss chain_cell
xcell47 tap46 tap47 vbn vbp vdd vss chain_cell
xcell48 tap47 tap48 vbn vbp vdd vss chain_cell
xcell49 tap48 tap49 vbn vbp vdd vss chain_cell
xcell50 tap49 tap50 vbn vbp vdd vss chain_cell
xcell51 tap50 tap51 vbn vbp vdd vss chain_cell
xcell52 tap51 tap52 vbn vbp vdd vss chain_cell
xcell53 tap52 tap53 vbn vbp vdd vss chain_cell
xcell54 tap53 tap54 vbn vbp vdd vss chain_cell
xcell55 tap54 tap55 vbn vbp vdd vss chain_cell
xcell56 tap55 tap56 vbn vbp vdd vss chain_cell
xcell57 tap56 tap57 vbn vbp vdd vss chain_cell
xcell58 tap57 tap58 vbn vbp vdd vss chain_cell
xcell59 tap58 tap59 vbn vbp vdd vss chain_cell
xcell60 tap59 tap60 vbn vbp vdd vss chain_cell
xcell61 tap60 tap61 vbn vbp vdd vss chain_cell
xcell62 tap61 tap62 vbn vbp vdd vss chain_cell
xcell63 tap62 tap63 vbn vbp vdd vss chain_cell

* end dummy
xend tap63 end vbn vbp vdd vss chain_cell
xload_end end vdd vss chain_load
cwire_end end vss 3f

* estimated wire loads, taps to the tree edge (15 um of Metal2 each); the
* dummy outputs above carry the same
cwire0 tap0 vss 3f
cwire1 tap1 vss 3f
cwire2 tap2 vss 3f
cwire3 tap3 vss 3f
cwire4 tap4 vss 3f
cwire5 tap5 vss 3f
cwire6 tap6 vss 3f
cwire7 tap7 vss 3f
cwire8 tap8 vss 3f
cwire9 tap9 vss 3f
cwire10 tap10 vss 3f
cwire11 tap11 vss 3f
cwire12 tap12 vss 3f
cwire13 tap13 vss 3f
cwire14 tap14 vss 3f
cwire15 tap15 vss 3f
cwire16 tap16 vss 3f
cwire17 tap17 vss 3f
cwire18 tap18 vss 3f
cwire19 tap19 vss 3f
cwire20 tap20 vss 3f
cwire21 tap21 vss 3f
cwire22 tap22 vss 3f
cwire23 tap23 vss 3f
cwire24 tap24 vss 3f
cwire25 tap25 vss 3f
cwire26 tap26 vss 3f
cwire27 tap27 vss 3f
cwire28 tap28 vss 3f
cwire29 tap29 vss 3f
cwire30 tap30 vss 3f
cwire31 tap31 vss 3f
cwire32 tap32 vss 3f
cwire33 tap33 vss 3f
cwire34 tap34 vss 3f
cwire35 tap35 vss 3f
cwire36 tap36 vss 3f
cwire37 tap37 vss 3f
cwire38 tap38 vss 3f
cwire39 tap39 vss 3f
cwire40 tap40 vss 3f
cwire41 tap41 vss 3f
cwire42 tap42 vss 3f
cwire43 tap43 vss 3f
cwire44 tap44 vss 3f
cwire45 tap45 vss 3f
cwire46 tap46 vss 3f
cwire47 tap47 vss 3f
cwire48 tap48 vss 3f
cwire49 tap49 vss 3f
cwire50 tap50 vss 3f
cwire51 tap51 vss 3f
cwire52 tap52 vss 3f
cwire53 tap53 vss 3f
cwire54 tap54 vss 3f
cwire55 tap55 vss 3f
cwire56 tap56 vss 3f
cwire57 tap57 vss 3f
cwire58 tap58 vss 3f
cwire59 tap59 vss 3f
cwire60 tap60 vss 3f
cwire61 tap61 vss 3f
cwire62 tap62 vss 3f
cwire63 tap63 vss 3f
.ends
