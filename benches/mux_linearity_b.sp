todtap linearity at mux_out, range B

* The clock runs at the range's period throughout, and every code passes
* the tree once. Every other launch edge from the second on carries one
* group of codes, 9 codes apart (codes 0, 9, 18 and so on on the first,
* 1, 10, 19 on the second), so that the edges of one group are
* 1.45 ns apart or more on the shortest line, and one group has left the
* line before the next starts. The select changes 0.9 ns before each
* code's tap edge, because mux_out falls slowly after a select change and
* must be settled low when the tap rises. It then holds for 0.55 ns or
* more after the edge, and mux_out crosses mid-supply about 0.4 ns after
* the tap at ff.
*
* Mismatch moves the span by over 10%, so the edge times are predicted for
* each sample: a first transient measures tap 0 and tap 63 on the second
* launch edge, and the select times follow from that start and step
* through d0m and stepm. The script checks for every code that the select
* was stable and mux_out low when the tap rose. The launch edges between
* the groups run down the line too; one that reaches a code's tap too late
* for mux_out to rise before the select moves on is not counted.

.param d0m=0.7n stepm=178p

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref_pin 20u
rref iref_pin 0 1meg

* clock, rising at 1 ns and every 10 ns after
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xclk clk clk_src vdd 0 sg13g2_buf_4

* range and normal mode through kit buffers
vrange range_src 0 {vdd}
xrange range_b range_src vdd 0 sg13g2_buf_4
vmode mode_src 0 0
xmode cal_mode mode_src vdd 0 sg13g2_buf_4

* select schedule
vsel0 sel0_src 0 pwl( 0 0 {11.05n+d0m+9*stepm-900p} 0
+ {11.05n+d0m+9*stepm-850p} {vdd} {11.05n+d0m+18*stepm-900p} {vdd}
+ {11.05n+d0m+18*stepm-850p} 0 {11.05n+d0m+27*stepm-900p} 0
+ {11.05n+d0m+27*stepm-850p} {vdd} {11.05n+d0m+36*stepm-900p} {vdd}
+ {11.05n+d0m+36*stepm-850p} 0 {11.05n+d0m+45*stepm-900p} 0
+ {11.05n+d0m+45*stepm-850p} {vdd} {11.05n+d0m+54*stepm-900p} {vdd}
+ {11.05n+d0m+54*stepm-850p} 0 {11.05n+d0m+63*stepm-900p} 0
+ {11.05n+d0m+63*stepm-850p} {vdd} {31.05n+d0m+10*stepm-900p} {vdd}
+ {31.05n+d0m+10*stepm-850p} 0 {31.05n+d0m+19*stepm-900p} 0
+ {31.05n+d0m+19*stepm-850p} {vdd} {31.05n+d0m+28*stepm-900p} {vdd}
+ {31.05n+d0m+28*stepm-850p} 0 {31.05n+d0m+37*stepm-900p} 0
+ {31.05n+d0m+37*stepm-850p} {vdd} {31.05n+d0m+46*stepm-900p} {vdd}
+ {31.05n+d0m+46*stepm-850p} 0 {31.05n+d0m+55*stepm-900p} 0
+ {31.05n+d0m+55*stepm-850p} {vdd} {51.05n+d0m+2*stepm-900p} {vdd}
+ {51.05n+d0m+2*stepm-850p} 0 {51.05n+d0m+11*stepm-900p} 0
+ {51.05n+d0m+11*stepm-850p} {vdd} {51.05n+d0m+20*stepm-900p} {vdd}
+ {51.05n+d0m+20*stepm-850p} 0 {51.05n+d0m+29*stepm-900p} 0
+ {51.05n+d0m+29*stepm-850p} {vdd} {51.05n+d0m+38*stepm-900p} {vdd}
+ {51.05n+d0m+38*stepm-850p} 0 {51.05n+d0m+47*stepm-900p} 0
+ {51.05n+d0m+47*stepm-850p} {vdd} {51.05n+d0m+56*stepm-900p} {vdd}
+ {51.05n+d0m+56*stepm-850p} 0 {71.05n+d0m+3*stepm-900p} 0
+ {71.05n+d0m+3*stepm-850p} {vdd} {71.05n+d0m+12*stepm-900p} {vdd}
+ {71.05n+d0m+12*stepm-850p} 0 {71.05n+d0m+21*stepm-900p} 0
+ {71.05n+d0m+21*stepm-850p} {vdd} {71.05n+d0m+30*stepm-900p} {vdd}
+ {71.05n+d0m+30*stepm-850p} 0 {71.05n+d0m+39*stepm-900p} 0
+ {71.05n+d0m+39*stepm-850p} {vdd} {71.05n+d0m+48*stepm-900p} {vdd}
+ {71.05n+d0m+48*stepm-850p} 0 {71.05n+d0m+57*stepm-900p} 0
+ {71.05n+d0m+57*stepm-850p} {vdd} {91.05n+d0m+4*stepm-900p} {vdd}
+ {91.05n+d0m+4*stepm-850p} 0 {91.05n+d0m+13*stepm-900p} 0
+ {91.05n+d0m+13*stepm-850p} {vdd} {91.05n+d0m+22*stepm-900p} {vdd}
+ {91.05n+d0m+22*stepm-850p} 0 {91.05n+d0m+31*stepm-900p} 0
+ {91.05n+d0m+31*stepm-850p} {vdd} {91.05n+d0m+40*stepm-900p} {vdd}
+ {91.05n+d0m+40*stepm-850p} 0 {91.05n+d0m+49*stepm-900p} 0
+ {91.05n+d0m+49*stepm-850p} {vdd} {91.05n+d0m+58*stepm-900p} {vdd}
+ {91.05n+d0m+58*stepm-850p} 0 {111.05n+d0m+5*stepm-900p} 0
+ {111.05n+d0m+5*stepm-850p} {vdd} {111.05n+d0m+14*stepm-900p} {vdd}
+ {111.05n+d0m+14*stepm-850p} 0 {111.05n+d0m+23*stepm-900p} 0
+ {111.05n+d0m+23*stepm-850p} {vdd} {111.05n+d0m+32*stepm-900p} {vdd}
+ {111.05n+d0m+32*stepm-850p} 0 {111.05n+d0m+41*stepm-900p} 0
+ {111.05n+d0m+41*stepm-850p} {vdd} {111.05n+d0m+50*stepm-900p} {vdd}
+ {111.05n+d0m+50*stepm-850p} 0 {111.05n+d0m+59*stepm-900p} 0
+ {111.05n+d0m+59*stepm-850p} {vdd} {131.05n+d0m+6*stepm-900p} {vdd}
+ {131.05n+d0m+6*stepm-850p} 0 {131.05n+d0m+15*stepm-900p} 0
+ {131.05n+d0m+15*stepm-850p} {vdd} {131.05n+d0m+24*stepm-900p} {vdd}
+ {131.05n+d0m+24*stepm-850p} 0 {131.05n+d0m+33*stepm-900p} 0
+ {131.05n+d0m+33*stepm-850p} {vdd} {131.05n+d0m+42*stepm-900p} {vdd}
+ {131.05n+d0m+42*stepm-850p} 0 {131.05n+d0m+51*stepm-900p} 0
+ {131.05n+d0m+51*stepm-850p} {vdd} {131.05n+d0m+60*stepm-900p} {vdd}
+ {131.05n+d0m+60*stepm-850p} 0 {151.05n+d0m+7*stepm-900p} 0
+ {151.05n+d0m+7*stepm-850p} {vdd} {151.05n+d0m+16*stepm-900p} {vdd}
+ {151.05n+d0m+16*stepm-850p} 0 {151.05n+d0m+25*stepm-900p} 0
+ {151.05n+d0m+25*stepm-850p} {vdd} {151.05n+d0m+34*stepm-900p} {vdd}
+ {151.05n+d0m+34*stepm-850p} 0 {151.05n+d0m+43*stepm-900p} 0
+ {151.05n+d0m+43*stepm-850p} {vdd} {151.05n+d0m+52*stepm-900p} {vdd}
+ {151.05n+d0m+52*stepm-850p} 0 {151.05n+d0m+61*stepm-900p} 0
+ {151.05n+d0m+61*stepm-850p} {vdd} {171.05n+d0m+8*stepm-900p} {vdd}
+ {171.05n+d0m+8*stepm-850p} 0 {171.05n+d0m+17*stepm-900p} 0
+ {171.05n+d0m+17*stepm-850p} {vdd} {171.05n+d0m+26*stepm-900p} {vdd}
+ {171.05n+d0m+26*stepm-850p} 0 {171.05n+d0m+35*stepm-900p} 0
+ {171.05n+d0m+35*stepm-850p} {vdd} {171.05n+d0m+44*stepm-900p} {vdd}
+ {171.05n+d0m+44*stepm-850p} 0 {171.05n+d0m+53*stepm-900p} 0
+ {171.05n+d0m+53*stepm-850p} {vdd} {171.05n+d0m+62*stepm-900p} {vdd}
+ {171.05n+d0m+62*stepm-850p} 0)
vsel1 sel1_src 0 pwl( 0 0 {11.05n+d0m+18*stepm-900p} 0
+ {11.05n+d0m+18*stepm-850p} {vdd} {11.05n+d0m+36*stepm-900p} {vdd}
+ {11.05n+d0m+36*stepm-850p} 0 {11.05n+d0m+54*stepm-900p} 0
+ {11.05n+d0m+54*stepm-850p} {vdd} {31.05n+d0m+1*stepm-900p} {vdd}
+ {31.05n+d0m+1*stepm-850p} 0 {31.05n+d0m+10*stepm-900p} 0
+ {31.05n+d0m+10*stepm-850p} {vdd} {31.05n+d0m+28*stepm-900p} {vdd}
+ {31.05n+d0m+28*stepm-850p} 0 {31.05n+d0m+46*stepm-900p} 0
+ {31.05n+d0m+46*stepm-850p} {vdd} {51.05n+d0m+20*stepm-900p} {vdd}
+ {51.05n+d0m+20*stepm-850p} 0 {51.05n+d0m+38*stepm-900p} 0
+ {51.05n+d0m+38*stepm-850p} {vdd} {51.05n+d0m+56*stepm-900p} {vdd}
+ {51.05n+d0m+56*stepm-850p} 0 {71.05n+d0m+3*stepm-900p} 0
+ {71.05n+d0m+3*stepm-850p} {vdd} {71.05n+d0m+12*stepm-900p} {vdd}
+ {71.05n+d0m+12*stepm-850p} 0 {71.05n+d0m+30*stepm-900p} 0
+ {71.05n+d0m+30*stepm-850p} {vdd} {71.05n+d0m+48*stepm-900p} {vdd}
+ {71.05n+d0m+48*stepm-850p} 0 {91.05n+d0m+22*stepm-900p} 0
+ {91.05n+d0m+22*stepm-850p} {vdd} {91.05n+d0m+40*stepm-900p} {vdd}
+ {91.05n+d0m+40*stepm-850p} 0 {91.05n+d0m+58*stepm-900p} 0
+ {91.05n+d0m+58*stepm-850p} {vdd} {111.05n+d0m+5*stepm-900p} {vdd}
+ {111.05n+d0m+5*stepm-850p} 0 {111.05n+d0m+14*stepm-900p} 0
+ {111.05n+d0m+14*stepm-850p} {vdd} {111.05n+d0m+32*stepm-900p} {vdd}
+ {111.05n+d0m+32*stepm-850p} 0 {111.05n+d0m+50*stepm-900p} 0
+ {111.05n+d0m+50*stepm-850p} {vdd} {131.05n+d0m+24*stepm-900p} {vdd}
+ {131.05n+d0m+24*stepm-850p} 0 {131.05n+d0m+42*stepm-900p} 0
+ {131.05n+d0m+42*stepm-850p} {vdd} {131.05n+d0m+60*stepm-900p} {vdd}
+ {131.05n+d0m+60*stepm-850p} 0 {151.05n+d0m+7*stepm-900p} 0
+ {151.05n+d0m+7*stepm-850p} {vdd} {151.05n+d0m+16*stepm-900p} {vdd}
+ {151.05n+d0m+16*stepm-850p} 0 {151.05n+d0m+34*stepm-900p} 0
+ {151.05n+d0m+34*stepm-850p} {vdd} {151.05n+d0m+52*stepm-900p} {vdd}
+ {151.05n+d0m+52*stepm-850p} 0 {171.05n+d0m+26*stepm-900p} 0
+ {171.05n+d0m+26*stepm-850p} {vdd} {171.05n+d0m+44*stepm-900p} {vdd}
+ {171.05n+d0m+44*stepm-850p} 0 {171.05n+d0m+62*stepm-900p} 0
+ {171.05n+d0m+62*stepm-850p} {vdd})
vsel2 sel2_src 0 pwl( 0 0 {11.05n+d0m+36*stepm-900p} 0
+ {11.05n+d0m+36*stepm-850p} {vdd} {31.05n+d0m+1*stepm-900p} {vdd}
+ {31.05n+d0m+1*stepm-850p} 0 {31.05n+d0m+28*stepm-900p} 0
+ {31.05n+d0m+28*stepm-850p} {vdd} {51.05n+d0m+2*stepm-900p} {vdd}
+ {51.05n+d0m+2*stepm-850p} 0 {51.05n+d0m+20*stepm-900p} 0
+ {51.05n+d0m+20*stepm-850p} {vdd} {51.05n+d0m+56*stepm-900p} {vdd}
+ {51.05n+d0m+56*stepm-850p} 0 {71.05n+d0m+12*stepm-900p} 0
+ {71.05n+d0m+12*stepm-850p} {vdd} {71.05n+d0m+48*stepm-900p} {vdd}
+ {71.05n+d0m+48*stepm-850p} 0 {91.05n+d0m+4*stepm-900p} 0
+ {91.05n+d0m+4*stepm-850p} {vdd} {91.05n+d0m+40*stepm-900p} {vdd}
+ {91.05n+d0m+40*stepm-850p} 0 {111.05n+d0m+5*stepm-900p} 0
+ {111.05n+d0m+5*stepm-850p} {vdd} {111.05n+d0m+32*stepm-900p} {vdd}
+ {111.05n+d0m+32*stepm-850p} 0 {131.05n+d0m+6*stepm-900p} 0
+ {131.05n+d0m+6*stepm-850p} {vdd} {131.05n+d0m+24*stepm-900p} {vdd}
+ {131.05n+d0m+24*stepm-850p} 0 {131.05n+d0m+60*stepm-900p} 0
+ {131.05n+d0m+60*stepm-850p} {vdd} {151.05n+d0m+16*stepm-900p} {vdd}
+ {151.05n+d0m+16*stepm-850p} 0 {151.05n+d0m+52*stepm-900p} 0
+ {151.05n+d0m+52*stepm-850p} {vdd} {171.05n+d0m+8*stepm-900p} {vdd}
+ {171.05n+d0m+8*stepm-850p} 0 {171.05n+d0m+44*stepm-900p} 0
+ {171.05n+d0m+44*stepm-850p} {vdd})
vsel3 sel3_src 0 pwl( 0 0 {11.05n+d0m+9*stepm-900p} 0
+ {11.05n+d0m+9*stepm-850p} {vdd} {11.05n+d0m+18*stepm-900p} {vdd}
+ {11.05n+d0m+18*stepm-850p} 0 {11.05n+d0m+27*stepm-900p} 0
+ {11.05n+d0m+27*stepm-850p} {vdd} {11.05n+d0m+36*stepm-900p} {vdd}
+ {11.05n+d0m+36*stepm-850p} 0 {11.05n+d0m+45*stepm-900p} 0
+ {11.05n+d0m+45*stepm-850p} {vdd} {11.05n+d0m+54*stepm-900p} {vdd}
+ {11.05n+d0m+54*stepm-850p} 0 {11.05n+d0m+63*stepm-900p} 0
+ {11.05n+d0m+63*stepm-850p} {vdd} {31.05n+d0m+1*stepm-900p} {vdd}
+ {31.05n+d0m+1*stepm-850p} 0 {31.05n+d0m+10*stepm-900p} 0
+ {31.05n+d0m+10*stepm-850p} {vdd} {31.05n+d0m+19*stepm-900p} {vdd}
+ {31.05n+d0m+19*stepm-850p} 0 {31.05n+d0m+28*stepm-900p} 0
+ {31.05n+d0m+28*stepm-850p} {vdd} {31.05n+d0m+37*stepm-900p} {vdd}
+ {31.05n+d0m+37*stepm-850p} 0 {31.05n+d0m+46*stepm-900p} 0
+ {31.05n+d0m+46*stepm-850p} {vdd} {31.05n+d0m+55*stepm-900p} {vdd}
+ {31.05n+d0m+55*stepm-850p} 0 {51.05n+d0m+11*stepm-900p} 0
+ {51.05n+d0m+11*stepm-850p} {vdd} {51.05n+d0m+20*stepm-900p} {vdd}
+ {51.05n+d0m+20*stepm-850p} 0 {51.05n+d0m+29*stepm-900p} 0
+ {51.05n+d0m+29*stepm-850p} {vdd} {51.05n+d0m+38*stepm-900p} {vdd}
+ {51.05n+d0m+38*stepm-850p} 0 {51.05n+d0m+47*stepm-900p} 0
+ {51.05n+d0m+47*stepm-850p} {vdd} {71.05n+d0m+3*stepm-900p} {vdd}
+ {71.05n+d0m+3*stepm-850p} 0 {71.05n+d0m+12*stepm-900p} 0
+ {71.05n+d0m+12*stepm-850p} {vdd} {71.05n+d0m+21*stepm-900p} {vdd}
+ {71.05n+d0m+21*stepm-850p} 0 {71.05n+d0m+30*stepm-900p} 0
+ {71.05n+d0m+30*stepm-850p} {vdd} {71.05n+d0m+39*stepm-900p} {vdd}
+ {71.05n+d0m+39*stepm-850p} 0 {71.05n+d0m+57*stepm-900p} 0
+ {71.05n+d0m+57*stepm-850p} {vdd} {91.05n+d0m+4*stepm-900p} {vdd}
+ {91.05n+d0m+4*stepm-850p} 0 {91.05n+d0m+13*stepm-900p} 0
+ {91.05n+d0m+13*stepm-850p} {vdd} {91.05n+d0m+22*stepm-900p} {vdd}
+ {91.05n+d0m+22*stepm-850p} 0 {91.05n+d0m+31*stepm-900p} 0
+ {91.05n+d0m+31*stepm-850p} {vdd} {91.05n+d0m+49*stepm-900p} {vdd}
+ {91.05n+d0m+49*stepm-850p} 0 {91.05n+d0m+58*stepm-900p} 0
+ {91.05n+d0m+58*stepm-850p} {vdd} {111.05n+d0m+5*stepm-900p} {vdd}
+ {111.05n+d0m+5*stepm-850p} 0 {111.05n+d0m+14*stepm-900p} 0
+ {111.05n+d0m+14*stepm-850p} {vdd} {111.05n+d0m+23*stepm-900p} {vdd}
+ {111.05n+d0m+23*stepm-850p} 0 {111.05n+d0m+41*stepm-900p} 0
+ {111.05n+d0m+41*stepm-850p} {vdd} {111.05n+d0m+50*stepm-900p} {vdd}
+ {111.05n+d0m+50*stepm-850p} 0 {111.05n+d0m+59*stepm-900p} 0
+ {111.05n+d0m+59*stepm-850p} {vdd} {131.05n+d0m+6*stepm-900p} {vdd}
+ {131.05n+d0m+6*stepm-850p} 0 {131.05n+d0m+15*stepm-900p} 0
+ {131.05n+d0m+15*stepm-850p} {vdd} {131.05n+d0m+33*stepm-900p} {vdd}
+ {131.05n+d0m+33*stepm-850p} 0 {131.05n+d0m+42*stepm-900p} 0
+ {131.05n+d0m+42*stepm-850p} {vdd} {131.05n+d0m+51*stepm-900p} {vdd}
+ {131.05n+d0m+51*stepm-850p} 0 {131.05n+d0m+60*stepm-900p} 0
+ {131.05n+d0m+60*stepm-850p} {vdd} {151.05n+d0m+7*stepm-900p} {vdd}
+ {151.05n+d0m+7*stepm-850p} 0 {151.05n+d0m+25*stepm-900p} 0
+ {151.05n+d0m+25*stepm-850p} {vdd} {151.05n+d0m+34*stepm-900p} {vdd}
+ {151.05n+d0m+34*stepm-850p} 0 {151.05n+d0m+43*stepm-900p} 0
+ {151.05n+d0m+43*stepm-850p} {vdd} {151.05n+d0m+52*stepm-900p} {vdd}
+ {151.05n+d0m+52*stepm-850p} 0 {151.05n+d0m+61*stepm-900p} 0
+ {151.05n+d0m+61*stepm-850p} {vdd} {171.05n+d0m+17*stepm-900p} {vdd}
+ {171.05n+d0m+17*stepm-850p} 0 {171.05n+d0m+26*stepm-900p} 0
+ {171.05n+d0m+26*stepm-850p} {vdd} {171.05n+d0m+35*stepm-900p} {vdd}
+ {171.05n+d0m+35*stepm-850p} 0 {171.05n+d0m+44*stepm-900p} 0
+ {171.05n+d0m+44*stepm-850p} {vdd} {171.05n+d0m+53*stepm-900p} {vdd}
+ {171.05n+d0m+53*stepm-850p} 0 {171.05n+d0m+62*stepm-900p} 0
+ {171.05n+d0m+62*stepm-850p} {vdd})
vsel4 sel4_src 0 pwl( 0 0 {11.05n+d0m+18*stepm-900p} 0
+ {11.05n+d0m+18*stepm-850p} {vdd} {11.05n+d0m+36*stepm-900p} {vdd}
+ {11.05n+d0m+36*stepm-850p} 0 {11.05n+d0m+54*stepm-900p} 0
+ {11.05n+d0m+54*stepm-850p} {vdd} {31.05n+d0m+1*stepm-900p} {vdd}
+ {31.05n+d0m+1*stepm-850p} 0 {31.05n+d0m+19*stepm-900p} 0
+ {31.05n+d0m+19*stepm-850p} {vdd} {31.05n+d0m+37*stepm-900p} {vdd}
+ {31.05n+d0m+37*stepm-850p} 0 {31.05n+d0m+55*stepm-900p} 0
+ {31.05n+d0m+55*stepm-850p} {vdd} {51.05n+d0m+2*stepm-900p} {vdd}
+ {51.05n+d0m+2*stepm-850p} 0 {51.05n+d0m+20*stepm-900p} 0
+ {51.05n+d0m+20*stepm-850p} {vdd} {51.05n+d0m+38*stepm-900p} {vdd}
+ {51.05n+d0m+38*stepm-850p} 0 {51.05n+d0m+56*stepm-900p} 0
+ {51.05n+d0m+56*stepm-850p} {vdd} {71.05n+d0m+3*stepm-900p} {vdd}
+ {71.05n+d0m+3*stepm-850p} 0 {71.05n+d0m+21*stepm-900p} 0
+ {71.05n+d0m+21*stepm-850p} {vdd} {71.05n+d0m+39*stepm-900p} {vdd}
+ {71.05n+d0m+39*stepm-850p} 0 {71.05n+d0m+48*stepm-900p} 0
+ {71.05n+d0m+48*stepm-850p} {vdd} {91.05n+d0m+4*stepm-900p} {vdd}
+ {91.05n+d0m+4*stepm-850p} 0 {91.05n+d0m+22*stepm-900p} 0
+ {91.05n+d0m+22*stepm-850p} {vdd} {91.05n+d0m+40*stepm-900p} {vdd}
+ {91.05n+d0m+40*stepm-850p} 0 {91.05n+d0m+49*stepm-900p} 0
+ {91.05n+d0m+49*stepm-850p} {vdd} {111.05n+d0m+5*stepm-900p} {vdd}
+ {111.05n+d0m+5*stepm-850p} 0 {111.05n+d0m+23*stepm-900p} 0
+ {111.05n+d0m+23*stepm-850p} {vdd} {111.05n+d0m+32*stepm-900p} {vdd}
+ {111.05n+d0m+32*stepm-850p} 0 {111.05n+d0m+50*stepm-900p} 0
+ {111.05n+d0m+50*stepm-850p} {vdd} {131.05n+d0m+6*stepm-900p} {vdd}
+ {131.05n+d0m+6*stepm-850p} 0 {131.05n+d0m+24*stepm-900p} 0
+ {131.05n+d0m+24*stepm-850p} {vdd} {131.05n+d0m+33*stepm-900p} {vdd}
+ {131.05n+d0m+33*stepm-850p} 0 {131.05n+d0m+51*stepm-900p} 0
+ {131.05n+d0m+51*stepm-850p} {vdd} {151.05n+d0m+7*stepm-900p} {vdd}
+ {151.05n+d0m+7*stepm-850p} 0 {151.05n+d0m+16*stepm-900p} 0
+ {151.05n+d0m+16*stepm-850p} {vdd} {151.05n+d0m+34*stepm-900p} {vdd}
+ {151.05n+d0m+34*stepm-850p} 0 {151.05n+d0m+52*stepm-900p} 0
+ {151.05n+d0m+52*stepm-850p} {vdd} {171.05n+d0m+8*stepm-900p} {vdd}
+ {171.05n+d0m+8*stepm-850p} 0 {171.05n+d0m+17*stepm-900p} 0
+ {171.05n+d0m+17*stepm-850p} {vdd} {171.05n+d0m+35*stepm-900p} {vdd}
+ {171.05n+d0m+35*stepm-850p} 0 {171.05n+d0m+53*stepm-900p} 0
+ {171.05n+d0m+53*stepm-850p} {vdd})
vsel5 sel5_src 0 pwl( 0 0 {11.05n+d0m+36*stepm-900p} 0
+ {11.05n+d0m+36*stepm-850p} {vdd} {31.05n+d0m+1*stepm-900p} {vdd}
+ {31.05n+d0m+1*stepm-850p} 0 {31.05n+d0m+37*stepm-900p} 0
+ {31.05n+d0m+37*stepm-850p} {vdd} {51.05n+d0m+2*stepm-900p} {vdd}
+ {51.05n+d0m+2*stepm-850p} 0 {51.05n+d0m+38*stepm-900p} 0
+ {51.05n+d0m+38*stepm-850p} {vdd} {71.05n+d0m+3*stepm-900p} {vdd}
+ {71.05n+d0m+3*stepm-850p} 0 {71.05n+d0m+39*stepm-900p} 0
+ {71.05n+d0m+39*stepm-850p} {vdd} {91.05n+d0m+4*stepm-900p} {vdd}
+ {91.05n+d0m+4*stepm-850p} 0 {91.05n+d0m+40*stepm-900p} 0
+ {91.05n+d0m+40*stepm-850p} {vdd} {111.05n+d0m+5*stepm-900p} {vdd}
+ {111.05n+d0m+5*stepm-850p} 0 {111.05n+d0m+32*stepm-900p} 0
+ {111.05n+d0m+32*stepm-850p} {vdd} {131.05n+d0m+6*stepm-900p} {vdd}
+ {131.05n+d0m+6*stepm-850p} 0 {131.05n+d0m+33*stepm-900p} 0
+ {131.05n+d0m+33*stepm-850p} {vdd} {151.05n+d0m+7*stepm-900p} {vdd}
+ {151.05n+d0m+7*stepm-850p} 0 {151.05n+d0m+34*stepm-900p} 0
+ {151.05n+d0m+34*stepm-850p} {vdd} {171.05n+d0m+8*stepm-900p} {vdd}
+ {171.05n+d0m+8*stepm-850p} 0 {171.05n+d0m+35*stepm-900p} 0
+ {171.05n+d0m+35*stepm-850p} {vdd})
xsel0 sel0 sel0_src vdd 0 sg13g2_buf_4
xsel1 sel1 sel1_src vdd 0 sg13g2_buf_4
xsel2 sel2 sel2_src vdd 0 sg13g2_buf_4
xsel3 sel3 sel3_src vdd 0 sg13g2_buf_4
xsel4 sel4 sel4_src vdd 0 sg13g2_buf_4
xsel5 sel5 sel5_src vdd 0 sg13g2_buf_4

xbias iref_pin range_b vbp vdd 0 bias
xlaunch clk cal_mode launch launch_ref vdd 0 launch
* estimated wire loads, as in the macro
cwire_launch launch 0 5f
cwire_launch_ref launch_ref 0 5f
xchain launch launch_ref iref_pin vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 
+ tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 
+ tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 
+ tap57 tap58 tap59 tap60 tap61 tap62 tap63 ref_tap vdd 0 delay_chain
* replica head output load: the arbiter's reference buffer, a tap buffer
xref_buffer ref_tap ref_buffer_out vdd 0 tap_tree_tap_buffer
xtree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 
+ tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 mux_out vdd 0 tap_tree

* tree output load: the output buffer and its flip-flop, and the arbiter's
* sharpening inverter input
xout mux_out edge_out vdd 0 out_buffer
xff ff_q ff_qn edge_out vdd vdd vdd 0 sg13g2_dfrbp_1
cload edge_out 0 30f
xshn sharp mux_out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xshp sharp mux_out vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) 
+ v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) 
+ v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) 
+ v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) 
+ v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39) 
+ v(tap40) v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47) 
+ v(tap48) v(tap49) v(tap50) v(tap51) v(tap52) v(tap53) v(tap54) v(tap55) 
+ v(tap56) v(tap57) v(tap58) v(tap59) v(tap60) v(tap61) v(tap62) v(tap63)
+ v(mux_out) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5)

* Measure this sample's line on the second launch edge
tran 20p 27n
let mid = 0.5*v(vdd)[0]
meas tran tap_first when v(tap0)=$&mid rise=2
meas tran tap_last when v(tap63)=$&mid rise=2
let start = tap_first - 11.05n
let step = (tap_last - tap_first)/63
let tstop = 171.05n + start + 62*step + 1n
let line_start_ps = start*1e12
let line_step_ps = step*1e12
echo "line_start_ps = $&line_start_ps"
echo "line_step_ps = $&line_step_ps"
rusage all

* Run the schedule for this sample
alterparam d0m = $&start
alterparam stepm = $&step
reset
tran 20p $&tstop
wrdata mux_b.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) 
+ v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) 
+ v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) 
+ v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) 
+ v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) 
+ v(tap39) v(tap40) v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) 
+ v(tap47) v(tap48) v(tap49) v(tap50) v(tap51) v(tap52) v(tap53) v(tap54) 
+ v(tap55) v(tap56) v(tap57) v(tap58) v(tap59) v(tap60) v(tap61) v(tap62) 
+ v(tap63)
+ v(mux_out) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5)
rusage all
.endc
.end
