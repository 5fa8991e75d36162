* tap tree timing testbench

.include ../circuits/tap_tree.sp
.include sg13g2_stdcell.spice
.include benches/tree_taps.inc

.control
set num_threads=1

* supply level
op
let vs = v(vdd)
set vsupply = $&vs
destroy

* Timing at one code in each quarter of the tree, in one run: code 0 until
* 10.5 ns, 21 until 18.5 ns, 42 until 26.5 ns, then 63. Each code is measured
* on the first full clock of its tap after the switch. A second run repeats
* code 0 on the first clock with slow tap edges.
setplot const
let vs = $vsupply
let mid = 0.5*vs
let high = 0.9*vs
let low = 0.1*vs
set worst_rise = 0
set worst_fall = 0
set worst_skew = 0
set worst_edge = 0
set measured = 0
alter vstep dc = 1
foreach run 1 2
  if $run = 1
    echo "timing, codes 0 21 42 63"
    set codes = ( 0 21 42 63 )
    tran 2p 35n 0 20p
  else
    echo "timing, code 0, slow tap edges"
    foreach resistor rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15 rs16 rs17 rs18 rs19 rs20 rs21 rs22 rs23 rs24 rs25 rs26 rs27 rs28 rs29 rs30 rs31 rs32 rs33 rs34 rs35 rs36 rs37 rs38 rs39 rs40 rs41 rs42 rs43 rs44 rs45 rs46 rs47 rs48 rs49 rs50 rs51 rs52 rs53 rs54 rs55 rs56 rs57 rs58 rs59 rs60 rs61 rs62 rs63
      alter $resistor = 38k
    end
    set codes = ( 0 )
    tran 2p 6.5n 0 20p
  end

  foreach code $codes
    if $code = 0
      set after = 5.5n
      if $run = 2
        set after = 0.5n
      end
    end
    if $code = 21
      set after = 13n
    end
    if $code = 42
      set after = 21n
    end
    if $code = 63
      set after = 29.5n
    end
    if $run = 1
      set name = c{$code}
    else
      set name = slow
    end

    unlet t_tap_rise t_tap_fall t_out_rise t_out_fall out_rise out_fall tap_rise tap_fall
    meas tran t_tap_rise when v(tap$code)=$&mid rise=1 td=$after
    meas tran t_tap_fall when v(tap$code)=$&mid fall=1 td=$after
    meas tran t_out_rise when v(mux_out)=$&mid rise=1 td=$&t_tap_rise
    meas tran t_out_fall when v(mux_out)=$&mid fall=1 td=$&t_tap_fall
    meas tran out_rise trig v(mux_out) val=$&low rise=1 td=$&t_tap_rise targ v(mux_out) val=$&high rise=1 td=$&t_tap_rise
    meas tran out_fall trig v(mux_out) val=$&high fall=1 td=$&t_tap_fall targ v(mux_out) val=$&low fall=1 td=$&t_tap_fall
    meas tran tap_rise trig v(tap$code) val=$&low rise=1 td=$after targ v(tap$code) val=$&high rise=1 td=$after
    meas tran tap_fall trig v(tap$code) val=$&high fall=1 td=$after targ v(tap$code) val=$&low fall=1 td=$after

    * each figure is set only if its measures succeeded
    unset delay_rise delay_fall skew edge_rise edge_fall tap_edge_rise tap_edge_fall
    unlet x
    let x = (t_out_rise - t_tap_rise)*1e12
    set delay_rise = $&x
    unlet x
    let x = (t_out_fall - t_tap_fall)*1e12
    set delay_fall = $&x
    unlet x
    let x = (t_out_rise - t_tap_rise - t_out_fall + t_tap_fall)*1e12
    set skew = $&x
    unlet x
    let x = out_rise*1e12
    set edge_rise = $&x
    unlet x
    let x = out_fall*1e12
    set edge_fall = $&x
    unlet x
    let x = tap_rise*1e12
    set tap_edge_rise = $&x
    unlet x
    let x = tap_fall*1e12
    set tap_edge_fall = $&x

    if $?tap_edge_rise
      echo "{$name}_tap_edge_rise_ps = $tap_edge_rise"
    end
    if $?tap_edge_fall
      echo "{$name}_tap_edge_fall_ps = $tap_edge_fall"
    end
    if $?delay_rise
      echo "{$name}_delay_rise_ps = $delay_rise"
    end
    if $?delay_fall
      echo "{$name}_delay_fall_ps = $delay_fall"
    end
    if $?skew
      echo "{$name}_rise_fall_skew_ps = $skew"
    end
    if $?edge_rise
      echo "{$name}_edge_rise_10_90_ps = $edge_rise"
    end
    if $?edge_fall
      echo "{$name}_edge_fall_10_90_ps = $edge_fall"
    end

    * worst over the four codes
    if $run = 1
      if $?delay_rise & $?delay_fall & $?skew & $?edge_rise & $?edge_fall
        unlet x
        let x = $measured + 1
        set measured = $&x
        if $delay_rise > $worst_rise
          set worst_rise = $delay_rise
        end
        if $delay_fall > $worst_fall
          set worst_fall = $delay_fall
        end
        let x = abs($skew)
        if x > $worst_skew
          set worst_skew = $&x
        end
        if $edge_rise > $worst_edge
          set worst_edge = $edge_rise
        end
        if $edge_fall > $worst_edge
          set worst_edge = $edge_fall
        end
      end
    end
  end

  * power over one clock at code 0, every tap toggling
  if $run = 1
    unlet itree_avg
    let itree = -i(vtree)
    meas tran itree_avg avg itree from=5n to=10n
    unset power
    unlet x
    let x = itree_avg*vs*1e6
    set power = $&x
  end
  destroy
end

if $measured = 4
  echo "delay_rise_ps = $worst_rise"
  echo "delay_fall_ps = $worst_fall"
  echo "rise_fall_skew_ps = $worst_skew"
  echo "edge_10_90_ps = $worst_edge"
else
  echo "timing incomplete, $measured of 4 codes measured"
end
if $?power
  echo "power_uw = $power"
end

rusage time
.endc

.end
