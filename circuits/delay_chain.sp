* todtap delay chain

* Starved inverter. The starve devices sit at the rails and the switches at the
* output. Minimum length keeps the stack fast when the starve gates are fully
* on, so the starve current and not the devices sets the delay.
.subckt chain_inverter in out vbn vbp vdd vss
* ten 1.2 um fingers, twice the NMOS starve device like the bias's diodes
xps p vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=10
* twice the NMOS switch for mobility
xpw out in p vdd sg13_lv_pmos w=2u l=0.13u
* Wide enough to saturate the starve device early in the edge. Wider switches
* load the previous node more than they gain, and every node's charge is power.
xnw out in n vss sg13_lv_nmos w=1u l=0.13u
* ten 0.6 um fingers, the 10-cell trial's best span ratio
xns n vbn vss vss sg13_lv_nmos w=6u l=0.13u ng=10
.ends

* Tap-buffer input load, gates only. It loads each cell's inner node and every
* dummy output, as the tree's tap buffer loads each tap.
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
.ends

* The replica head of the arbiter's reference sits in the same row: two start
* dummies, the cell that gives ref_tap, and a dummy as its next stage, so that
* ref_tap is driven and loaded as tap0 is.
.subckt delay_chain in ref_in vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 ref_tap vdd vss

* start dummies
xstart0 in start0 vbn vbp vdd vss chain_cell
xstart1 start0 start1 vbn vbp vdd vss chain_cell
xload_start0 start0 vdd vss chain_load
xload_start1 start1 vdd vss chain_load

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

* replica head
xhead0 ref_in head0 vbn vbp vdd vss chain_cell
xhead1 head0 head1 vbn vbp vdd vss chain_cell
xhead2 head1 ref_tap vbn vbp vdd vss chain_cell
xhead3 ref_tap head_end vbn vbp vdd vss chain_cell
xload_head0 head0 vdd vss chain_load
xload_head1 head1 vdd vss chain_load
xload_head_end head_end vdd vss chain_load

.ends
