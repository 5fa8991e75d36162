* tap tree testbench circuit

* supplies, the tree on its own source for its power
vsup vdd 0 {vdd}
vtree vdd_tree 0 {vdd}

* Sweep index for the selection check: code = index/4, and the index modulo 4
* sets the phase. Phase 0 to 3 drive the selected tap 1 0 0 1 and every other
* tap 0 0 1 1. Index 4*code+1 drives every tap low and holds the code.
vstep step 0 dc 1
bcode code 0 v = floor(v(step)/4+0.01)
bphase phase 0 v = v(step)-4*v(code)

* Taps. Each source adds its sweep level to a 200 MHz clock. The clocks are
* 150 ps apart from tap to tap and wrap into one period. The kit buffer, 15k
* and 5 fF (the next chain cell and the wire to the tree) give tap edges of
* about 250 ps, and 38k gives about 600 ps.
bs0 b0 0 v = {vdd}*(abs(v(code)-0) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs0 s0 b0 dc 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xbs0 a0 s0 vdd 0 sg13g2_buf_1
rs0 a0 tap0 15k
cs0 tap0 0 5f

bs1 b1 0 v = {vdd}*(abs(v(code)-1) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs1 s1 b1 dc 0 pulse(0 {vdd} 1.15n 100p 100p 2.4n 5n)
xbs1 a1 s1 vdd 0 sg13g2_buf_1
rs1 a1 tap1 15k
cs1 tap1 0 5f

bs2 b2 0 v = {vdd}*(abs(v(code)-2) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs2 s2 b2 dc 0 pulse(0 {vdd} 1.3n 100p 100p 2.4n 5n)
xbs2 a2 s2 vdd 0 sg13g2_buf_1
rs2 a2 tap2 15k
cs2 tap2 0 5f

bs3 b3 0 v = {vdd}*(abs(v(code)-3) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs3 s3 b3 dc 0 pulse(0 {vdd} 1.45n 100p 100p 2.4n 5n)
xbs3 a3 s3 vdd 0 sg13g2_buf_1
rs3 a3 tap3 15k
cs3 tap3 0 5f

bs4 b4 0 v = {vdd}*(abs(v(code)-4) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs4 s4 b4 dc 0 pulse(0 {vdd} 1.6n 100p 100p 2.4n 5n)
xbs4 a4 s4 vdd 0 sg13g2_buf_1
rs4 a4 tap4 15k
cs4 tap4 0 5f

bs5 b5 0 v = {vdd}*(abs(v(code)-5) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs5 s5 b5 dc 0 pulse(0 {vdd} 1.75n 100p 100p 2.4n 5n)
xbs5 a5 s5 vdd 0 sg13g2_buf_1
rs5 a5 tap5 15k
cs5 tap5 0 5f

bs6 b6 0 v = {vdd}*(abs(v(code)-6) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs6 s6 b6 dc 0 pulse(0 {vdd} 1.9n 100p 100p 2.4n 5n)
xbs6 a6 s6 vdd 0 sg13g2_buf_1
rs6 a6 tap6 15k
cs6 tap6 0 5f

bs7 b7 0 v = {vdd}*(abs(v(code)-7) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs7 s7 b7 dc 0 pulse(0 {vdd} 2.05n 100p 100p 2.4n 5n)
xbs7 a7 s7 vdd 0 sg13g2_buf_1
rs7 a7 tap7 15k
cs7 tap7 0 5f

bs8 b8 0 v = {vdd}*(abs(v(code)-8) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs8 s8 b8 dc 0 pulse(0 {vdd} 2.2n 100p 100p 2.4n 5n)
xbs8 a8 s8 vdd 0 sg13g2_buf_1
rs8 a8 tap8 15k
cs8 tap8 0 5f

bs9 b9 0 v = {vdd}*(abs(v(code)-9) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs9 s9 b9 dc 0 pulse(0 {vdd} 2.35n 100p 100p 2.4n 5n)
xbs9 a9 s9 vdd 0 sg13g2_buf_1
rs9 a9 tap9 15k
cs9 tap9 0 5f

bs10 b10 0 v = {vdd}*(abs(v(code)-10) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs10 s10 b10 dc 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
xbs10 a10 s10 vdd 0 sg13g2_buf_1
rs10 a10 tap10 15k
cs10 tap10 0 5f

bs11 b11 0 v = {vdd}*(abs(v(code)-11) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs11 s11 b11 dc 0 pulse(0 {vdd} 2.65n 100p 100p 2.4n 5n)
xbs11 a11 s11 vdd 0 sg13g2_buf_1
rs11 a11 tap11 15k
cs11 tap11 0 5f

bs12 b12 0 v = {vdd}*(abs(v(code)-12) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs12 s12 b12 dc 0 pulse(0 {vdd} 2.8n 100p 100p 2.4n 5n)
xbs12 a12 s12 vdd 0 sg13g2_buf_1
rs12 a12 tap12 15k
cs12 tap12 0 5f

bs13 b13 0 v = {vdd}*(abs(v(code)-13) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs13 s13 b13 dc 0 pulse(0 {vdd} 2.95n 100p 100p 2.4n 5n)
xbs13 a13 s13 vdd 0 sg13g2_buf_1
rs13 a13 tap13 15k
cs13 tap13 0 5f

bs14 b14 0 v = {vdd}*(abs(v(code)-14) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs14 s14 b14 dc 0 pulse(0 {vdd} 3.1n 100p 100p 2.4n 5n)
xbs14 a14 s14 vdd 0 sg13g2_buf_1
rs14 a14 tap14 15k
cs14 tap14 0 5f

bs15 b15 0 v = {vdd}*(abs(v(code)-15) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs15 s15 b15 dc 0 pulse(0 {vdd} 3.25n 100p 100p 2.4n 5n)
xbs15 a15 s15 vdd 0 sg13g2_buf_1
rs15 a15 tap15 15k
cs15 tap15 0 5f

bs16 b16 0 v = {vdd}*(abs(v(code)-16) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs16 s16 b16 dc 0 pulse(0 {vdd} 3.4n 100p 100p 2.4n 5n)
xbs16 a16 s16 vdd 0 sg13g2_buf_1
rs16 a16 tap16 15k
cs16 tap16 0 5f

bs17 b17 0 v = {vdd}*(abs(v(code)-17) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs17 s17 b17 dc 0 pulse(0 {vdd} 3.55n 100p 100p 2.4n 5n)
xbs17 a17 s17 vdd 0 sg13g2_buf_1
rs17 a17 tap17 15k
cs17 tap17 0 5f

bs18 b18 0 v = {vdd}*(abs(v(code)-18) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs18 s18 b18 dc 0 pulse(0 {vdd} 3.7n 100p 100p 2.4n 5n)
xbs18 a18 s18 vdd 0 sg13g2_buf_1
rs18 a18 tap18 15k
cs18 tap18 0 5f

bs19 b19 0 v = {vdd}*(abs(v(code)-19) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs19 s19 b19 dc 0 pulse(0 {vdd} 3.85n 100p 100p 2.4n 5n)
xbs19 a19 s19 vdd 0 sg13g2_buf_1
rs19 a19 tap19 15k
cs19 tap19 0 5f

bs20 b20 0 v = {vdd}*(abs(v(code)-20) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs20 s20 b20 dc 0 pulse(0 {vdd} 4n 100p 100p 2.4n 5n)
xbs20 a20 s20 vdd 0 sg13g2_buf_1
rs20 a20 tap20 15k
cs20 tap20 0 5f

bs21 b21 0 v = {vdd}*(abs(v(code)-21) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs21 s21 b21 dc 0 pulse(0 {vdd} 4.15n 100p 100p 2.4n 5n)
xbs21 a21 s21 vdd 0 sg13g2_buf_1
rs21 a21 tap21 15k
cs21 tap21 0 5f

bs22 b22 0 v = {vdd}*(abs(v(code)-22) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs22 s22 b22 dc 0 pulse(0 {vdd} 4.3n 100p 100p 2.4n 5n)
xbs22 a22 s22 vdd 0 sg13g2_buf_1
rs22 a22 tap22 15k
cs22 tap22 0 5f

bs23 b23 0 v = {vdd}*(abs(v(code)-23) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs23 s23 b23 dc 0 pulse(0 {vdd} 4.45n 100p 100p 2.4n 5n)
xbs23 a23 s23 vdd 0 sg13g2_buf_1
rs23 a23 tap23 15k
cs23 tap23 0 5f

bs24 b24 0 v = {vdd}*(abs(v(code)-24) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs24 s24 b24 dc 0 pulse(0 {vdd} 4.6n 100p 100p 2.4n 5n)
xbs24 a24 s24 vdd 0 sg13g2_buf_1
rs24 a24 tap24 15k
cs24 tap24 0 5f

bs25 b25 0 v = {vdd}*(abs(v(code)-25) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs25 s25 b25 dc 0 pulse(0 {vdd} 4.75n 100p 100p 2.4n 5n)
xbs25 a25 s25 vdd 0 sg13g2_buf_1
rs25 a25 tap25 15k
cs25 tap25 0 5f

bs26 b26 0 v = {vdd}*(abs(v(code)-26) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs26 s26 b26 dc 0 pulse(0 {vdd} 4.9n 100p 100p 2.4n 5n)
xbs26 a26 s26 vdd 0 sg13g2_buf_1
rs26 a26 tap26 15k
cs26 tap26 0 5f

bs27 b27 0 v = {vdd}*(abs(v(code)-27) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs27 s27 b27 dc 0 pulse(0 {vdd} 5.05n 100p 100p 2.4n 5n)
xbs27 a27 s27 vdd 0 sg13g2_buf_1
rs27 a27 tap27 15k
cs27 tap27 0 5f

bs28 b28 0 v = {vdd}*(abs(v(code)-28) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs28 s28 b28 dc 0 pulse(0 {vdd} 5.2n 100p 100p 2.4n 5n)
xbs28 a28 s28 vdd 0 sg13g2_buf_1
rs28 a28 tap28 15k
cs28 tap28 0 5f

bs29 b29 0 v = {vdd}*(abs(v(code)-29) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs29 s29 b29 dc 0 pulse(0 {vdd} 5.35n 100p 100p 2.4n 5n)
xbs29 a29 s29 vdd 0 sg13g2_buf_1
rs29 a29 tap29 15k
cs29 tap29 0 5f

bs30 b30 0 v = {vdd}*(abs(v(code)-30) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs30 s30 b30 dc 0 pulse(0 {vdd} 5.5n 100p 100p 2.4n 5n)
xbs30 a30 s30 vdd 0 sg13g2_buf_1
rs30 a30 tap30 15k
cs30 tap30 0 5f

bs31 b31 0 v = {vdd}*(abs(v(code)-31) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs31 s31 b31 dc 0 pulse(0 {vdd} 5.65n 100p 100p 2.4n 5n)
xbs31 a31 s31 vdd 0 sg13g2_buf_1
rs31 a31 tap31 15k
cs31 tap31 0 5f

bs32 b32 0 v = {vdd}*(abs(v(code)-32) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs32 s32 b32 dc 0 pulse(0 {vdd} 5.8n 100p 100p 2.4n 5n)
xbs32 a32 s32 vdd 0 sg13g2_buf_1
rs32 a32 tap32 15k
cs32 tap32 0 5f

bs33 b33 0 v = {vdd}*(abs(v(code)-33) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs33 s33 b33 dc 0 pulse(0 {vdd} 5.95n 100p 100p 2.4n 5n)
xbs33 a33 s33 vdd 0 sg13g2_buf_1
rs33 a33 tap33 15k
cs33 tap33 0 5f

bs34 b34 0 v = {vdd}*(abs(v(code)-34) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs34 s34 b34 dc 0 pulse(0 {vdd} 1.1n 100p 100p 2.4n 5n)
xbs34 a34 s34 vdd 0 sg13g2_buf_1
rs34 a34 tap34 15k
cs34 tap34 0 5f

bs35 b35 0 v = {vdd}*(abs(v(code)-35) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs35 s35 b35 dc 0 pulse(0 {vdd} 1.25n 100p 100p 2.4n 5n)
xbs35 a35 s35 vdd 0 sg13g2_buf_1
rs35 a35 tap35 15k
cs35 tap35 0 5f

bs36 b36 0 v = {vdd}*(abs(v(code)-36) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs36 s36 b36 dc 0 pulse(0 {vdd} 1.4n 100p 100p 2.4n 5n)
xbs36 a36 s36 vdd 0 sg13g2_buf_1
rs36 a36 tap36 15k
cs36 tap36 0 5f

bs37 b37 0 v = {vdd}*(abs(v(code)-37) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs37 s37 b37 dc 0 pulse(0 {vdd} 1.55n 100p 100p 2.4n 5n)
xbs37 a37 s37 vdd 0 sg13g2_buf_1
rs37 a37 tap37 15k
cs37 tap37 0 5f

bs38 b38 0 v = {vdd}*(abs(v(code)-38) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs38 s38 b38 dc 0 pulse(0 {vdd} 1.7n 100p 100p 2.4n 5n)
xbs38 a38 s38 vdd 0 sg13g2_buf_1
rs38 a38 tap38 15k
cs38 tap38 0 5f

bs39 b39 0 v = {vdd}*(abs(v(code)-39) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs39 s39 b39 dc 0 pulse(0 {vdd} 1.85n 100p 100p 2.4n 5n)
xbs39 a39 s39 vdd 0 sg13g2_buf_1
rs39 a39 tap39 15k
cs39 tap39 0 5f

bs40 b40 0 v = {vdd}*(abs(v(code)-40) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs40 s40 b40 dc 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
xbs40 a40 s40 vdd 0 sg13g2_buf_1
rs40 a40 tap40 15k
cs40 tap40 0 5f

bs41 b41 0 v = {vdd}*(abs(v(code)-41) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs41 s41 b41 dc 0 pulse(0 {vdd} 2.15n 100p 100p 2.4n 5n)
xbs41 a41 s41 vdd 0 sg13g2_buf_1
rs41 a41 tap41 15k
cs41 tap41 0 5f

bs42 b42 0 v = {vdd}*(abs(v(code)-42) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs42 s42 b42 dc 0 pulse(0 {vdd} 2.3n 100p 100p 2.4n 5n)
xbs42 a42 s42 vdd 0 sg13g2_buf_1
rs42 a42 tap42 15k
cs42 tap42 0 5f

bs43 b43 0 v = {vdd}*(abs(v(code)-43) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs43 s43 b43 dc 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
xbs43 a43 s43 vdd 0 sg13g2_buf_1
rs43 a43 tap43 15k
cs43 tap43 0 5f

bs44 b44 0 v = {vdd}*(abs(v(code)-44) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs44 s44 b44 dc 0 pulse(0 {vdd} 2.6n 100p 100p 2.4n 5n)
xbs44 a44 s44 vdd 0 sg13g2_buf_1
rs44 a44 tap44 15k
cs44 tap44 0 5f

bs45 b45 0 v = {vdd}*(abs(v(code)-45) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs45 s45 b45 dc 0 pulse(0 {vdd} 2.75n 100p 100p 2.4n 5n)
xbs45 a45 s45 vdd 0 sg13g2_buf_1
rs45 a45 tap45 15k
cs45 tap45 0 5f

bs46 b46 0 v = {vdd}*(abs(v(code)-46) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs46 s46 b46 dc 0 pulse(0 {vdd} 2.9n 100p 100p 2.4n 5n)
xbs46 a46 s46 vdd 0 sg13g2_buf_1
rs46 a46 tap46 15k
cs46 tap46 0 5f

bs47 b47 0 v = {vdd}*(abs(v(code)-47) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs47 s47 b47 dc 0 pulse(0 {vdd} 3.05n 100p 100p 2.4n 5n)
xbs47 a47 s47 vdd 0 sg13g2_buf_1
rs47 a47 tap47 15k
cs47 tap47 0 5f

bs48 b48 0 v = {vdd}*(abs(v(code)-48) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs48 s48 b48 dc 0 pulse(0 {vdd} 3.2n 100p 100p 2.4n 5n)
xbs48 a48 s48 vdd 0 sg13g2_buf_1
rs48 a48 tap48 15k
cs48 tap48 0 5f

bs49 b49 0 v = {vdd}*(abs(v(code)-49) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs49 s49 b49 dc 0 pulse(0 {vdd} 3.35n 100p 100p 2.4n 5n)
xbs49 a49 s49 vdd 0 sg13g2_buf_1
rs49 a49 tap49 15k
cs49 tap49 0 5f

bs50 b50 0 v = {vdd}*(abs(v(code)-50) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs50 s50 b50 dc 0 pulse(0 {vdd} 3.5n 100p 100p 2.4n 5n)
xbs50 a50 s50 vdd 0 sg13g2_buf_1
rs50 a50 tap50 15k
cs50 tap50 0 5f

bs51 b51 0 v = {vdd}*(abs(v(code)-51) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs51 s51 b51 dc 0 pulse(0 {vdd} 3.65n 100p 100p 2.4n 5n)
xbs51 a51 s51 vdd 0 sg13g2_buf_1
rs51 a51 tap51 15k
cs51 tap51 0 5f

bs52 b52 0 v = {vdd}*(abs(v(code)-52) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs52 s52 b52 dc 0 pulse(0 {vdd} 3.8n 100p 100p 2.4n 5n)
xbs52 a52 s52 vdd 0 sg13g2_buf_1
rs52 a52 tap52 15k
cs52 tap52 0 5f

bs53 b53 0 v = {vdd}*(abs(v(code)-53) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs53 s53 b53 dc 0 pulse(0 {vdd} 3.95n 100p 100p 2.4n 5n)
xbs53 a53 s53 vdd 0 sg13g2_buf_1
rs53 a53 tap53 15k
cs53 tap53 0 5f

bs54 b54 0 v = {vdd}*(abs(v(code)-54) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs54 s54 b54 dc 0 pulse(0 {vdd} 4.1n 100p 100p 2.4n 5n)
xbs54 a54 s54 vdd 0 sg13g2_buf_1
rs54 a54 tap54 15k
cs54 tap54 0 5f

bs55 b55 0 v = {vdd}*(abs(v(code)-55) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs55 s55 b55 dc 0 pulse(0 {vdd} 4.25n 100p 100p 2.4n 5n)
xbs55 a55 s55 vdd 0 sg13g2_buf_1
rs55 a55 tap55 15k
cs55 tap55 0 5f

bs56 b56 0 v = {vdd}*(abs(v(code)-56) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs56 s56 b56 dc 0 pulse(0 {vdd} 4.4n 100p 100p 2.4n 5n)
xbs56 a56 s56 vdd 0 sg13g2_buf_1
rs56 a56 tap56 15k
cs56 tap56 0 5f

bs57 b57 0 v = {vdd}*(abs(v(code)-57) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs57 s57 b57 dc 0 pulse(0 {vdd} 4.55n 100p 100p 2.4n 5n)
xbs57 a57 s57 vdd 0 sg13g2_buf_1
rs57 a57 tap57 15k
cs57 tap57 0 5f

bs58 b58 0 v = {vdd}*(abs(v(code)-58) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs58 s58 b58 dc 0 pulse(0 {vdd} 4.7n 100p 100p 2.4n 5n)
xbs58 a58 s58 vdd 0 sg13g2_buf_1
rs58 a58 tap58 15k
cs58 tap58 0 5f

bs59 b59 0 v = {vdd}*(abs(v(code)-59) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs59 s59 b59 dc 0 pulse(0 {vdd} 4.85n 100p 100p 2.4n 5n)
xbs59 a59 s59 vdd 0 sg13g2_buf_1
rs59 a59 tap59 15k
cs59 tap59 0 5f

bs60 b60 0 v = {vdd}*(abs(v(code)-60) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs60 s60 b60 dc 0 pulse(0 {vdd} 5n 100p 100p 2.4n 5n)
xbs60 a60 s60 vdd 0 sg13g2_buf_1
rs60 a60 tap60 15k
cs60 tap60 0 5f

bs61 b61 0 v = {vdd}*(abs(v(code)-61) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs61 s61 b61 dc 0 pulse(0 {vdd} 5.15n 100p 100p 2.4n 5n)
xbs61 a61 s61 vdd 0 sg13g2_buf_1
rs61 a61 tap61 15k
cs61 tap61 0 5f

bs62 b62 0 v = {vdd}*(abs(v(code)-62) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs62 s62 b62 dc 0 pulse(0 {vdd} 5.3n 100p 100p 2.4n 5n)
xbs62 a62 s62 vdd 0 sg13g2_buf_1
rs62 a62 tap62 15k
cs62 tap62 0 5f

bs63 b63 0 v = {vdd}*(abs(v(code)-63) < 0.5 ? (abs(v(phase)-1.5) > 1 ? 1 : 0) : (v(phase) > 1.5 ? 1 : 0))
vs63 s63 b63 dc 0 pulse(0 {vdd} 5.45n 100p 100p 2.4n 5n)
xbs63 a63 s63 vdd 0 sg13g2_buf_1
rs63 a63 tap63 15k
cs63 tap63 0 5f

* Selects, each a sweep level plus the code sequence of the timing run
bq0 c0 0 v = {vdd}*(floor(v(code)/1+0.01) - 2*floor(v(code)/2+0.01))
vq0 q0 c0 dc 0 pwl(0 0 10.5n 0 10.6n {vdd} 18.5n {vdd} 18.6n 0 26.5n 0 26.6n {vdd})
xbq0 sel0 q0 vdd 0 sg13g2_buf_4

bq1 c1 0 v = {vdd}*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))
vq1 q1 c1 dc 0 pwl(0 0 18.5n 0 18.6n {vdd})
xbq1 sel1 q1 vdd 0 sg13g2_buf_4

bq2 c2 0 v = {vdd}*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))
vq2 q2 c2 dc 0 pwl(0 0 10.5n 0 10.6n {vdd} 18.5n {vdd} 18.6n 0 26.5n 0 26.6n {vdd})
xbq2 sel2 q2 vdd 0 sg13g2_buf_4

bq3 c3 0 v = {vdd}*(floor(v(code)/8+0.01) - 2*floor(v(code)/16+0.01))
vq3 q3 c3 dc 0 pwl(0 0 18.5n 0 18.6n {vdd})
xbq3 sel3 q3 vdd 0 sg13g2_buf_4

bq4 c4 0 v = {vdd}*(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.01))
vq4 q4 c4 dc 0 pwl(0 0 10.5n 0 10.6n {vdd} 18.5n {vdd} 18.6n 0 26.5n 0 26.6n {vdd})
xbq4 sel4 q4 vdd 0 sg13g2_buf_4

bq5 c5 0 v = {vdd}*(floor(v(code)/32+0.01) - 2*floor(v(code)/64+0.01))
vq5 q5 c5 dc 0 pwl(0 0 18.5n 0 18.6n {vdd})
xbq5 sel5 q5 vdd 0 sg13g2_buf_4

xdut tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ sel0 sel1 sel2 sel3 sel4 sel5 mux_out vdd_tree 0 tap_tree

* output buffer input and arbiter sharpening inverter
xlon1 load1 mux_out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlop1 load1 mux_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xlon2 load2 mux_out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlop2 load2 mux_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u
