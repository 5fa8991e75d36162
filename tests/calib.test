# Calibration error, exit edges and path offset

source [file join [file dirname [file normalize [info script]]] common.tcl]

# One calibration run
# launch rises at 2 and 7 ns in normal operation, cal_mode rises at 9 ns and
# the first calibration launch follows at 12 ns. The chain steps by 80 ps for
# the two earlier edges and by 90 ps for the calibration edges, so the wrong
# edge shows in the ideal code. Tap 0 is 200 ps after launch, replica_out
# follows launch_ref (50 ps after launch) by 300 ps. The FSM code goes 0,
# 32, 48 and then final at 40 ns. After the calibration launch rises at 52
# and 57 ns again, with launch_ref low, and mux_out follows tap final after
# mux_delay ns. mux_out also has pulses during the calibration that follow
# no tap of the final code. cal_busy falls at busy_fall ns and edge_out
# rises every 5 ns from 3 ns, less the rises in drop, plus the
# {start width} pulses in extra.
proc calib_file {name args} {
    set settings [dict merge {
        final 56 drop {} extra {} busy_fall 50 stop 80 mux_delay 0.15
        skip {} short_tap {} mid_bit {} moves {18} cal_end 55 replica_delay 0.35
    } $args]
    dict with settings {}
    set ns 1e-9

    set launches {2 7 12 17}
    set normal {52 57}
    set clock {}
    for {set rise 0.5} {$rise < 80} {set rise [expr {$rise + 5}]} {
        lappend clock [list [expr {$rise * $ns}] [expr {($rise + 2.5) * $ns}]]
    }
    set signals [list v(clk) [pulses $clock]]
    lappend signals v(xdut.launch) [pulses [lmap rise [concat $launches $normal] {list [expr {$rise * $ns}] [expr {($rise + 2.5) * $ns}]}]]
    lappend signals v(xdut.launch_ref) [pulses [lmap rise $launches {list [expr {($rise + 0.05) * $ns}] [expr {($rise + 2.55) * $ns}]}]]
    lappend signals v(cal_mode) [pulses [list [list [expr {9 * $ns}] [expr {$cal_end * $ns}]] [list [expr {60 * $ns}] [expr {65 * $ns}]]]]
    if {$busy_fall eq ""} {
        lappend signals v(cal_busy) [pulses [list [list [expr {9.5 * $ns}] ""]]]
    } else {
        lappend signals v(cal_busy) [pulses [list [list [expr {9.5 * $ns}] [expr {$busy_fall * $ns}]]]]
    }

    # edge_out
    set output {}
    for {set rise 3} {$rise < 80} {incr rise 5} {
        if {$rise ni $drop} {
            lappend output [list $rise 2.5]
        }
    }
    set output [lsort -real -index 0 [concat $output $extra]]
    lappend signals v(xdut.edge_out) [pulses [lmap pulse $output {
        lassign $pulse start width
        list [expr {$start * $ns}] [expr {($start + $width) * $ns}]
    }]]

    # taps
    for {set k 0} {$k < 64} {incr k} {
        if {$k in $skip} {
            continue
        }
        set edges {}
        foreach launch [concat $launches $normal] {
            if {$k == $short_tap && $launch >= 12} {
                continue
            }
            set step [expr {$launch < 12 ? 0.08 : 0.09}]
            set rise [expr {$launch + 0.2 + $k * $step}]
            lappend edges [list [expr {$rise * $ns}] [expr {($rise + 2.5) * $ns}]]
        }
        lappend signals v(xdut.tap$k) [pulses $edges]
    }

    # tree and replica outputs
    set mux_pulses [list {4.0 6.5} {12.5 13.0} {15.3 17.0} {20.5 22.0}]
    foreach launch $normal {
        set rise [expr {$launch + 0.2 + $final * 0.09 + $mux_delay}]
        lappend mux_pulses [list $rise [expr {$rise + 2.5}]]
    }
    lappend signals v(xdut.mux_out) [pulses [lmap pulse $mux_pulses {
        lassign $pulse mux_rise mux_fall
        list [expr {$mux_rise * $ns}] [expr {$mux_fall * $ns}]
    }]]
    lappend signals v(xdut.replica_out) [pulses [lmap rise $launches {list [expr {($rise + $replica_delay) * $ns}] [expr {($rise + $replica_delay + 1) * $ns}]}]]

    # tree select: code 21 idle, 32 from 9 ns, one bit more at each move,
    # and 21 again when cal_mode falls
    set steps [list 9 32]
    set code 32
    set bit 4
    foreach move $moves {
        set code [expr {$code | (1 << $bit)}]
        incr bit -1
        lappend steps $move $code
    }
    lappend steps $cal_end 21
    for {set bit 0} {$bit < 6} {incr bit} {
        if {"sel_tree$bit" in $skip} {
            continue
        }
        set value [expr {(21 >> $bit) & 1 ? 1.2 : 0.0}]
        set points [list 0.0 $value]
        foreach {time code} $steps {
            set next [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
            lappend points [expr {$time * $ns}] $value [expr {($time + 0.05) * $ns}] $next
            set value $next
        }
        lappend signals v(sel_tree$bit) $points
    }

    # FSM code bits
    for {set bit 0} {$bit < 6} {incr bit} {
        if {"taps$bit" in $skip} {
            continue
        }
        set points {0.0 0.0}
        set value 0.0
        foreach {time code} [list 9 32 20 48 40 $final] {
            set next [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
            lappend points [expr {$time * $ns}] $value [expr {($time + 0.1) * $ns}] $next
            set value $next
        }
        if {$bit == $mid_bit} {
            lappend points [expr {70 * $ns}] $value [expr {70.1 * $ns}] 0.6
        }
        lappend signals v(xdut.taps$bit) $points
    }
    return [write_wave $name [expr {$stop * $ns}] $signals]
}

# Known answers
# The calibration edge reaches tap 55 after 4.95 ns and tap 56 after 5.04 ns,
# so the ideal code for a 5 ns period is 55. The path offset is
# 150 + 200 - 300 = 50 ps.
test calib-1.1 {code one above the ideal} -setup {
    calib_file good.txt
} -body {
    figures [run calib {-period_ns 5 good.txt}]
} -match figures -result {code 56 ideal_code 55 error_taps 1 exit_errors 0 path_offset_ps 50}

test calib-1.2 {code one below the ideal} -setup {
    calib_file below.txt final 54
} -body {
    figures [run calib {-vdd 1.2 -period_ns 5 below.txt}]
} -match figures -result {code 54 ideal_code 55 error_taps -1 exit_errors 0 path_offset_ps 50}

test calib-1.3 {tree path shorter than the replica gives a negative offset} -setup {
    calib_file fast_tree.txt mux_delay 0.05
} -body {
    figures [run calib {-period_ns 5 fast_tree.txt}]
} -match figures -result {code 56 ideal_code 55 error_taps 1 exit_errors 0 path_offset_ps -50}

test calib-1.4 {half the period, with every exit interval two periods long} -setup {
    calib_file good.txt
} -body {
    figures [run calib {-period_ns 2.5 good.txt}]
} -match figures -result {code 56 ideal_code 27 error_taps 29 exit_errors 6 path_offset_ps 50}

# Exit edges
test calib-2.1 {one edge missing after the calibration} -setup {
    calib_file one_missing.txt drop 63
} -body {
    figures [run calib {-period_ns 5 one_missing.txt}]
} -match figures -result {code 56 ideal_code 55 error_taps 1 exit_errors 1 path_offset_ps 50}

test calib-2.2 {two edges missing in a row} -setup {
    calib_file two_missing.txt drop {58 63}
} -body {
    figures [run calib {-period_ns 5 two_missing.txt}]
} -match figures -result {code 56 ideal_code 55 error_taps 1 exit_errors 2 path_offset_ps 50}

test calib-2.3 {first edge after cal_busy falls missing} -setup {
    calib_file first_missing.txt drop 53
} -body {
    figures [run calib {-period_ns 5 first_missing.txt}]
} -match figures -result {code 56 ideal_code 55 error_taps 1 exit_errors 1 path_offset_ps 50}

test calib-2.4 {runt pulse splits a period} -setup {
    calib_file runt.txt extra {{61 0.2}}
} -body {
    figures [run calib {-period_ns 5 runt.txt}]
} -match figures -result {code 56 ideal_code 55 error_taps 1 exit_errors 3 path_offset_ps 50}

test calib-2.5 {extra full pulse} -setup {
    calib_file extra.txt extra {{61 1.5}}
} -body {
    figures [run calib {-period_ns 5 extra.txt}]
} -match figures -result {code 56 ideal_code 55 error_taps 1 exit_errors 2 path_offset_ps 50}

# Bad inputs
test calib-3.1 {cal_busy never falls} -setup {
    calib_file busy.txt busy_fall ""
} -body {
    failure [run calib {-period_ns 5 busy.txt}]
} -match glob -result {error: *busy.txt: cal_busy never falls, so the calibration did not end}

test calib-3.2 {run too short after the calibration} -setup {
    calib_file short.txt stop 61
} -body {
    failure [run calib {-period_ns 5 short.txt}]
} -match glob -result {error: *short.txt: edge_out rises 2 times after cal_busy falls at 50 ns, at least 3 needed}

test calib-3.3 {tap without the calibration edge} -setup {
    calib_file short_tap.txt short_tap 40
} -body {
    failure [run calib {-period_ns 5 short_tap.txt}]
} -match glob -result {error: *short_tap.txt: tap40 has 2 rising edges, the first calibration edge is edge 3}

test calib-3.4 {code bit left between the levels} -setup {
    calib_file mid.txt mid_bit 3
} -body {
    failure [run calib {-period_ns 5 mid.txt}]
} -match glob -result {error: *mid.txt: taps3 ends at 6.00000000e-01 V, neither low nor high}

test calib-3.10 {mux_out after the calibration follows no edge of the calibrated tap} -setup {
    calib_file late_mux.txt mux_delay 3
} -body {
    failure [run calib {-period_ns 5 late_mux.txt}]
} -match glob -result {error: *late_mux.txt: mux_out at 60.24 ns follows no edge of tap56, the calibrated code, within half a period}

test calib-3.5 {missing code bit} -setup {
    calib_file no_bit.txt skip taps3
} -body {
    failure [run calib {-period_ns 5 no_bit.txt}]
} -match glob -result {error: *no_bit.txt: no signal taps3 in the header}

test calib-3.6 {missing tap} -setup {
    calib_file no_tap.txt skip 17
} -body {
    failure [run calib {-period_ns 5 no_tap.txt}]
} -match glob -result {error: *no_tap.txt: no signal tap17 in the header}

test calib-3.7 {missing file} -body {
    failure [run calib {-period_ns 5 absent.txt}]
} -match glob -result {error: *absent.txt: no such file}

test calib-3.8 {garbled file} -setup {
    calib_file good.txt
    garble good.txt garbled.txt 100 70 0.0e+0x
} -body {
    failure [run calib {-period_ns 5 garbled.txt}]
} -match glob -result {error: *garbled.txt: line 101, field 71: '0.0e+0x' is not a number}

test calib-3.9 {no period} -body {
    failure [run calib {good.txt}]
} -match glob -result {error: usage: calib.tcl *}

# Read margin
# Trial 1's reference reaches replica_out at 12.35 ns and sel_tree moves at
# 18 ns, so the read is the clk rise at 15.5 ns. Trial 2 ends with cal_mode's
# fall at 55 ns, read at 50.5 ns after its reference at 17.35 ns.
test calib-4.1 {margin of the first trial is the smaller} -setup {
    calib_file good.txt
} -body {
    figures [run calib {-period_ns 5 -trials 2 good.txt}]
} -match figures -result {code 56 ideal_code 55 error_taps 1 exit_errors 0 path_offset_ps 50 read_margin_ns 3.15}

test calib-4.2 {margin of the last trial is the smaller} -setup {
    calib_file early_end.txt cal_end 20
} -body {
    figures [run calib {-period_ns 5 -trials 2 early_end.txt}]
} -match figures -result {code 56 ideal_code 55 error_taps 1 exit_errors 0 path_offset_ps 50 read_margin_ns -1.85}

test calib-4.3 {reference after the read gives a negative margin} -setup {
    calib_file late_reference.txt replica_delay 3.6
} -body {
    figures [run calib {-period_ns 5 -trials 2 late_reference.txt}]
} -match figures -result {code 56 ideal_code 55 error_taps 1 exit_errors 0 path_offset_ps * read_margin_ns -0.1}

test calib-4.4 {sel_tree moves more often than the trials} -setup {
    calib_file extra_move.txt moves {18 30}
} -body {
    failure [run calib {-period_ns 5 -trials 2 extra_move.txt}]
} -match glob -result {error: *extra_move.txt: sel_tree moves 2 times during the calibration, 1 expected for 2 trials}

test calib-4.5 {more trials than launch_ref edges} -setup {
    calib_file good.txt moves {18 30}
} -body {
    failure [run calib {-period_ns 5 -trials 3 good.txt}]
} -match glob -result {error: *good.txt: launch_ref rises 2 times during the calibration, 3 expected}

test calib-4.6 {missing sel_tree bit} -setup {
    calib_file no_select.txt skip sel_tree2
} -body {
    failure [run calib {-period_ns 5 -trials 2 no_select.txt}]
} -match glob -result {error: *no_select.txt: no signal sel_tree2 in the header}

test calib-4.7 {-trials 0} -body {
    failure [run calib {-period_ns 5 -trials 0 good.txt}]
} -result {error: -trials counts from 1}

finish
