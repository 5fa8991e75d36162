# Delay line linearity

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Taps file with two rising edges at every tap
# Edge 1 steps by 50 ps and the falling edge between by 30 ps, so taking
# the wrong edge shows in the step. Edge 2 steps by step_ps, moved by the
# per-tap offsets in ps. Columns go in reverse order behind an instance
# prefix. Taps named in skip are left out, and taps in single have edge 1 only.
proc taps_file {name {offsets {}} {step_ps 100} {skip {}} {single {}}} {
    set signals [list v(xdut.vbn) [level 0.5]]
    for {set k 63} {$k >= 0} {incr k -1} {
        if {$k in $skip} {
            continue
        }
        set offset [expr {[dict exists $offsets $k] ? [dict get $offsets $k] : 0}]
        set edges [list [list [expr {1e-9 + $k * 50e-12}] [expr {4.5e-9 + $k * 30e-12}]]]
        if {$k ni $single} {
            lappend edges [list [expr {7e-9 + ($k * $step_ps + $offset) * 1e-12}] ""]
        }
        lappend signals v(xdut.tap$k) [pulses $edges]
    }
    return [write_wave $name 21e-9 $signals]
}

# Known answers
test linearity-1.1 {even 100 ps step} -setup {
    taps_file even.txt
} -body {
    figures [run linearity even.txt]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0 dnl_worst_code * inl_max_lsb 0 inl_worst_code *}

test linearity-1.2 {tap 20 late by 40 ps and tap 21 by 10 ps} -setup {
    taps_file late.txt {20 40 21 10}
} -body {
    figures [run linearity {-vdd 1.2 late.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0.4 dnl_worst_code 20 inl_max_lsb 0.4 inl_worst_code 20}

test linearity-1.3 {one tap 40 ps late ties DNL at two codes, the lower is reported} -setup {
    taps_file one_late.txt {20 40}
} -body {
    figures [run linearity {one_late.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0.4 dnl_worst_code 20 inl_max_lsb 0.4 inl_worst_code 20}

test linearity-1.4 {tap 30 early gives the largest magnitude, not the largest value} -setup {
    taps_file early.txt {30 -45 31 -10}
} -body {
    figures [run linearity {early.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0.45 dnl_worst_code 30 inl_max_lsb 0.45 inl_worst_code 30}

test linearity-1.5 {tap 63 late moves the end-point step} -setup {
    taps_file end.txt {63 63}
} -body {
    figures [run linearity {end.txt}]
} -match figures -result {span_ns 6.363 step_ps 101 dnl_max_lsb 0.6138614 dnl_worst_code 63 inl_max_lsb 0.6138614 inl_worst_code 62}

test linearity-1.6 {-edge 1 takes the first rising edge} -setup {
    taps_file even.txt
} -body {
    figures [run linearity {-edge 1 even.txt}]
} -match figures -result {span_ns 3.15 step_ps 50 dnl_max_lsb 0 dnl_worst_code * inl_max_lsb 0 inl_worst_code *}

test linearity-1.7 {taps out of order give a DNL beyond 1 and no error} -setup {
    taps_file order.txt {40 -150 41 -20}
} -body {
    figures [run linearity {order.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 1.5 dnl_worst_code 40 inl_max_lsb 1.5 inl_worst_code 40}

test linearity-1.8 {the threshold follows the supply} -setup {
    taps_file even.txt
} -body {
    failure [run linearity {-vdd 2.6 even.txt}]
} -match glob -result {error: *even.txt: tap0 has 0 rising edges, edge 2 is needed}

# Worst first and worst last
test linearity-2.1 {worst tap first} -setup {
    taps_file first.txt {10 40 11 10 50 20 51 5}
} -body {
    figures [run linearity {first.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0.4 dnl_worst_code 10 inl_max_lsb 0.4 inl_worst_code 10}

test linearity-2.2 {worst tap last} -setup {
    taps_file last.txt {10 20 11 5 50 40 51 10}
} -body {
    figures [run linearity {last.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0.4 dnl_worst_code 50 inl_max_lsb 0.4 inl_worst_code 50}

# Two ranges: span ratio and the worse DNL and INL
test linearity-3.1 {span against a range with twice the step} -setup {
    taps_file even.txt
    taps_file double.txt {} 200
} -body {
    figures [run linearity {even.txt double.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0 dnl_worst_code * inl_max_lsb 0 inl_worst_code * span_ratio 0.5 other_span_ns 12.6 dnl_worst_file 1 inl_worst_file 1}

test linearity-3.3 {worse DNL and INL in the first file} -setup {
    taps_file late.txt {20 40 21 10}
    taps_file double_late.txt {30 40} 200
} -body {
    figures [run linearity {late.txt double_late.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0.4 dnl_worst_code 20 inl_max_lsb 0.4 inl_worst_code 20 span_ratio 0.5 other_span_ns 12.6 dnl_worst_file 1 inl_worst_file 1}

test linearity-3.4 {worse DNL and INL in the second file} -setup {
    taps_file late.txt {20 20}
    taps_file double_late.txt {30 120} 200
} -body {
    figures [run linearity {late.txt double_late.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0.6 dnl_worst_code 30 inl_max_lsb 0.6 inl_worst_code 30 span_ratio 0.5 other_span_ns 12.6 dnl_worst_file 2 inl_worst_file 2}

test linearity-3.2 {the other range is checked like the first} -setup {
    taps_file even.txt
    taps_file fewer.txt {} 200 {} {12}
} -body {
    failure [run linearity {even.txt fewer.txt}]
} -match glob -result {error: *fewer.txt: tap12 has 1 rising edges, edge 2 is needed}

# Tree output
# The chain is even, tree paths are 500 ps, code 7 is 30 ps slower and
# code 63 is 63 ps slower, so the end-point step at the tree output is 101 ps.
proc delays_file {name lines} {
    global scratch
    set channel [open [file join $scratch $name] w]
    puts $channel [join $lines \n]
    close $channel
    return $name
}
proc tree_delays {} {
    set lines {}
    for {set k 63} {$k >= 0} {incr k -1} {
        set delay [expr {500e-12 + ($k == 7 ? 30e-12 : 0) + ($k == 63 ? 63e-12 : 0)}]
        lappend lines [format "%d %.6e" $k $delay]
    }
    return $lines
}

test linearity-4.1 {INL at the tree output uses its own end points} -setup {
    taps_file even.txt
    delays_file tree.txt [tree_delays]
} -body {
    figures [run linearity {-tree_delays tree.txt even.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0 dnl_worst_code * inl_max_lsb 0 inl_worst_code * inl_mux_max_lsb 0.6138614}

test linearity-4.2 {tree delays with a code missing} -setup {
    taps_file even.txt
    delays_file tree.txt [lsearch -all -inline -not [tree_delays] {17 *}]
} -body {
    failure [run linearity {-tree_delays tree.txt even.txt}]
} -match glob -result {error: *tree.txt: no delay for code 17}

test linearity-4.3 {tree delays with a code twice} -setup {
    taps_file even.txt
    delays_file tree.txt [concat [tree_delays] {{5 1e-10}}]
} -body {
    failure [run linearity {-tree_delays tree.txt even.txt}]
} -match glob -result {error: *tree.txt: line 65: code 5 appears twice}

test linearity-4.4 {tree delays with a code out of range} -setup {
    taps_file even.txt
    delays_file tree.txt [concat [tree_delays] {{64 1e-10}}]
} -body {
    failure [run linearity {-tree_delays tree.txt even.txt}]
} -match glob -result {error: *tree.txt: line 65: code 64 is out of range 0 to 63}

test linearity-4.5 {tree delays with a garbled delay} -setup {
    taps_file even.txt
    delays_file tree.txt [lreplace [tree_delays] 3 3 {60 5.0e-1O}]
} -body {
    failure [run linearity {-tree_delays tree.txt even.txt}]
} -match glob -result {error: *tree.txt: line 4: delay must be a number, got '5.0e-1O'}

test linearity-4.6 {tree delays with a third field} -setup {
    taps_file even.txt
    delays_file tree.txt [lreplace [tree_delays] 0 0 {63 5e-10 ps}]
} -body {
    failure [run linearity {-tree_delays tree.txt even.txt}]
} -match glob -result {error: *tree.txt: line 1 has 3 fields, expected 'code delay_seconds'}

test linearity-4.7 {tree delays file missing} -setup {
    taps_file even.txt
} -body {
    failure [run linearity {-tree_delays nothing.txt even.txt}]
} -match glob -result {error: *nothing.txt: no such file}

# Bad inputs
test linearity-5.1 {missing taps file} -body {
    failure [run linearity {absent.txt}]
} -match glob -result {error: *absent.txt: no such file}

test linearity-5.2 {missing tap signal} -setup {
    taps_file gap.txt {} 100 {37}
} -body {
    failure [run linearity {gap.txt}]
} -match glob -result {error: *gap.txt: no signal tap37 in the header}

test linearity-5.3 {garbled taps file} -setup {
    taps_file even.txt
    garble even.txt garbled.txt 40 12 1.2.3e-01
} -body {
    failure [run linearity {garbled.txt}]
} -match glob -result {error: *garbled.txt: line 41, field 13: '1.2.3e-01' is not a number}

test linearity-5.4 {a tap without the chosen edge} -setup {
    taps_file single.txt {} 100 {} {5}
} -body {
    failure [run linearity {single.txt}]
} -match glob -result {error: *single.txt: tap5 has 1 rising edges, edge 2 is needed}

test linearity-5.5 {edge beyond the file} -setup {
    taps_file even.txt
} -body {
    failure [run linearity {-edge 3 even.txt}]
} -match glob -result {error: *even.txt: tap0 has 2 rising edges, edge 3 is needed}

test linearity-5.6 {tap 63 before tap 0} -setup {
    taps_file reversed.txt {63 -6400}
} -body {
    failure [run linearity {reversed.txt}]
} -match glob -result {error: *reversed.txt: tap63 is not later than tap0, so the step is not positive}

test linearity-5.7 {no supply} -setup {
    taps_file even.txt
} -body {
    failure [run linearity {even.txt} {SIGNOFF_VDD ""}]
} -result {error: no supply given: pass -vdd V or set SIGNOFF_VDD}

test linearity-5.8 {too many files} -body {
    failure [run linearity {a.txt b.txt c.txt}]
} -match glob -result {error: usage: linearity.tcl *}

test linearity-5.9 {-edge 0} -body {
    failure [run linearity {-edge 0 even.txt}]
} -result {error: -edge counts from 1}

# Rise against fall
# Edge 2 steps by 100 ps and the falling edge after it by fall_ps. Taps in
# open stay high after edge 2.
proc rise_fall_file {name fall_ps {open {}}} {
    set signals [list v(xdut.vbn) [level 0.5]]
    for {set k 63} {$k >= 0} {incr k -1} {
        set fall [expr {$k in $open ? "" : 9.5e-9 + $k * $fall_ps * 1e-12}]
        set edges [list [list [expr {1e-9 + $k * 50e-12}] [expr {4.5e-9 + $k * 30e-12}]] \
            [list [expr {7e-9 + $k * 100e-12}] $fall]]
        lappend signals v(xdut.tap$k) [pulses $edges]
    }
    return [write_wave $name 21e-9 $signals]
}

test linearity-6.1 {falling edge slower than the rising edge} -setup {
    rise_fall_file slow_fall.txt 110
} -body {
    figures [run linearity {-fall_span 1 slow_fall.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0 dnl_worst_code * inl_max_lsb 0 inl_worst_code * rise_fall_span_ps -630}

test linearity-6.2 {falling edge faster than the rising edge} -setup {
    rise_fall_file fast_fall.txt 90
} -body {
    figures [run linearity {-fall_span 1 fast_fall.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0 dnl_worst_code * inl_max_lsb 0 inl_worst_code * rise_fall_span_ps 630}

test linearity-6.3 {-fall_span 0 leaves the figure out} -setup {
    rise_fall_file slow_fall.txt 110
} -body {
    figures [run linearity {-fall_span 0 slow_fall.txt}]
} -match figures -result {span_ns 6.3 step_ps 100 dnl_max_lsb 0 dnl_worst_code * inl_max_lsb 0 inl_worst_code *}

test linearity-6.4 {a tap with no falling edge after the chosen rise} -setup {
    rise_fall_file open.txt 100 {40}
} -body {
    failure [run linearity {-fall_span 1 open.txt}]
} -match glob -result {error: *open.txt: tap40 has no falling edge after its chosen rising edge}

test linearity-6.5 {-fall_span takes only 0 or 1} -body {
    failure [run linearity {-fall_span yes even.txt}]
} -result {error: -fall_span takes 0 or 1, not 'yes'}

# Codes at mux_out
# Every tap rises at 1 + 0.05k ns and at 7 + 0.1k ns (edge 2), and once more
# at 20 + k ns, where the select holds code k from 0.4 ns before the tap edge
# to 0.6 ns after it. mux_out rises 0.4 ns after that edge, moved by the
# per-code offsets in ps, and falls 0.5 ns after it. Codes in skip are never
# selected, and a code in early has mux_out rise 0.1 ns before its tap.
# The tap of a code in again falls at 20.15 + k ns and rises once more at
# 20.55 + k ns, 50 ps before the select moves on, with no mux_out edge.
proc mux_file {name {offsets {}} {skip {}} {early {}} {again {}}} {
    set signals [list v(xdut.vbn) [level 0.5]]
    set output {}
    set select {}
    for {set k 0} {$k < 64} {incr k} {
        set edges [list [list [expr {1e-9 + $k * 50e-12}] [expr {4.5e-9 + $k * 30e-12}]] \
            [list [expr {7e-9 + $k * 100e-12}] [expr {13e-9 + $k * 100e-12}]] \
            [list [expr {20e-9 + $k * 1e-9}] ""]]
        if {$k in $again} {
            lset edges 2 [list [expr {20e-9 + $k * 1e-9}] [expr {20.15e-9 + $k * 1e-9}]]
            lappend edges [list [expr {20.55e-9 + $k * 1e-9}] ""]
        }
        lappend signals v(tap$k) [pulses $edges]
        if {$k in $skip} {
            continue
        }
        set offset [expr {[dict exists $offsets $k] ? [dict get $offsets $k] : 0}]
        set rise [expr {20.4e-9 + $k * 1e-9 + $offset * 1e-12}]
        if {$k in $early} {
            set rise [expr {19.9e-9 + $k * 1e-9}]
        }
        lappend output [list $rise [expr {20.5e-9 + $k * 1e-9}]]
        lappend select [list [expr {19.6e-9 + $k * 1e-9}] $k]
    }
    lappend signals v(mux_out) [pulses $output]
    for {set bit 0} {$bit < 6} {incr bit} {
        set value 0.0
        set points [list 0.0 0.0]
        foreach change $select {
            lassign $change time code
            set next [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
            if {$next != $value} {
                lappend points [expr {$time - 10e-12}] $value [expr {$time + 10e-12}] $next
                set value $next
            }
        }
        lappend signals v(sel$bit) $points
    }
    return [write_wave $name 90e-9 $signals]
}

set mux_even {span_ns 6.3 step_ps 100 dnl_max_lsb 0 dnl_worst_code * inl_max_lsb 0 inl_worst_code *}

test linearity-7.1 {every code through the tree with one delay} -setup {
    mux_file mux.txt
} -body {
    figures [run linearity {-mux_out 1 mux.txt}]
} -match figures -result [concat $mux_even {mux_span_ns 6.3 mux_step_ps 100 mux_dnl_max_lsb 0 mux_dnl_worst_code *
    mux_inl_max_lsb 0 mux_inl_worst_code * tree_delay_min_ps 400 tree_delay_spread_ps 0
    select_setup_min_ps 400 select_hold_min_ps 200 tree_cut_edges 0}]

test linearity-7.2 {code 20 slow through the tree} -setup {
    mux_file mux_slow.txt {20 40}
} -body {
    figures [run linearity {-mux_out 1 mux_slow.txt}]
} -match figures -result [concat $mux_even {mux_span_ns 6.3 mux_step_ps 100 mux_dnl_max_lsb 0.4 mux_dnl_worst_code 20
    mux_inl_max_lsb 0.4 mux_inl_worst_code 20 tree_delay_min_ps 400 tree_delay_spread_ps 40
    select_setup_min_ps 400 select_hold_min_ps 160 tree_cut_edges 0}]

test linearity-7.3 {worst tree path first} -setup {
    mux_file mux_first.txt {10 -45 50 30}
} -body {
    figures [run linearity {-mux_out 1 mux_first.txt}]
} -match figures -result [concat $mux_even {mux_span_ns 6.3 mux_step_ps 100 mux_dnl_max_lsb 0.45 mux_dnl_worst_code 10
    mux_inl_max_lsb 0.45 mux_inl_worst_code 10 tree_delay_min_ps 355 tree_delay_spread_ps 75
    select_setup_min_ps 400 select_hold_min_ps 170 tree_cut_edges 0}]

test linearity-7.4 {worst tree path last} -setup {
    mux_file mux_last.txt {10 -30 50 45}
} -body {
    figures [run linearity {-mux_out 1 mux_last.txt}]
} -match figures -result [concat $mux_even {mux_span_ns 6.3 mux_step_ps 100 mux_dnl_max_lsb 0.45 mux_dnl_worst_code 50
    mux_inl_max_lsb 0.45 mux_inl_worst_code 50 tree_delay_min_ps 370 tree_delay_spread_ps 75
    select_setup_min_ps 400 select_hold_min_ps 155 tree_cut_edges 0}]

test linearity-7.5 {tap 63 at mux_out moves the end-point step} -setup {
    mux_file mux_end.txt {63 63}
} -body {
    figures [run linearity {-mux_out 1 mux_end.txt}]
} -match figures -result [concat $mux_even {mux_span_ns 6.363 mux_step_ps 101 mux_dnl_max_lsb 0.6138614 mux_dnl_worst_code 63
    mux_inl_max_lsb 0.6138614 mux_inl_worst_code 62 tree_delay_min_ps 400 tree_delay_spread_ps 63
    select_setup_min_ps 400 select_hold_min_ps 200 tree_cut_edges 0}]

test linearity-7.6 {per-code table} -setup {
    mux_file mux_slow.txt {20 40}
} -body {
    set result [run linearity {-mux_out 1 -codes codes.txt mux_slow.txt}]
    set lines [split [slurp [file join $scratch codes.txt]] \n]
    list [dict get $result code] [lindex $lines 0] [lindex $lines 1] [lindex $lines 21] [lindex $lines 22] [lindex $lines 64]
} -result [list 0 {# code delay_ps dnl_lsb inl_lsb mux_delay_ps mux_dnl_lsb mux_inl_lsb} \
    {0 0.000 0.00000 0.00000 0.000 0.00000 0.00000} \
    {20 2000.000 0.00000 0.00000 2040.000 0.40000 0.40000} \
    {21 2100.000 0.00000 0.00000 2100.000 -0.40000 0.00000} \
    {63 6300.000 0.00000 0.00000 6300.000 0.00000 0.00000}]

test linearity-7.7 {per-code table of the taps alone, with the signs kept} -setup {
    taps_file early.txt {30 -45 31 -10}
} -body {
    set result [run linearity {-codes tap_codes.txt early.txt}]
    set lines [split [slurp [file join $scratch tap_codes.txt]] \n]
    list [dict get $result code] [lindex $lines 0] [lindex $lines 31] [lindex $lines 32] [lindex $lines 33] [llength [lsearch -all -inline -not $lines {}]]
} -result [list 0 {# code delay_ps dnl_lsb inl_lsb} {30 2955.000 -0.45000 -0.45000} \
    {31 3090.000 0.35000 -0.10000} {32 3200.000 0.10000 0.00000} 65]

test linearity-7.8 {a code never selected} -setup {
    mux_file mux_gap.txt {} {37}
} -body {
    failure [run linearity {-mux_out 1 mux_gap.txt}]
} -match glob -result {error: *mux_gap.txt: code 37 never passes the tree (no rising edge of tap37 while the select holds 37)}

test linearity-7.9 {mux_out already high at the tap edge} -setup {
    mux_file mux_early.txt {} {} {12}
} -body {
    failure [run linearity {-mux_out 1 mux_early.txt}]
} -match glob -result {error: *mux_early.txt: mux_out is at 1.2 V, not settled low, when tap12 rises at 32 ns with the select at 12}

# mux_out held at 0.3 V across the edge of tap 20
test linearity-7.14 {mux_out still falling at the tap edge} -setup {
    mux_file mux_falling.txt
    set path [file join $scratch mux_falling.txt]
    set wave [slurp $path]
    set lines [split $wave \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set column [lsearch $header v(mux_out)]
    set edited {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == [llength $header] && [string is double [lindex $fields 0]]
                && (abs([lindex $fields 0] - 39.99e-9) < 1e-15 || abs([lindex $fields 0] - 40.01e-9) < 1e-15)} {
            lset fields $column 0.3
            set line " [join $fields {  }]"
        }
        lappend edited $line
    }
    set channel [open $path w]
    puts -nonewline $channel [join $edited \n]
    close $channel
} -body {
    failure [run linearity {-mux_out 1 mux_falling.txt}]
} -match glob -result {error: *mux_falling.txt: mux_out is at 0.3 V, not settled low, when tap20 rises at 40 ns with the select at 20}

test linearity-7.10 {mux_out rising after the select has moved on} -setup {
    mux_file mux_late.txt {44 700}
} -body {
    failure [run linearity {-mux_out 1 mux_late.txt}]
} -match glob -result {error: *mux_late.txt: mux_out does not rise after tap44 at 64 ns before the select changes}

test linearity-7.15 {a later tap edge cut short by the select change is no passage} -setup {
    mux_file mux_again.txt {} {} {} {30 50}
} -body {
    figures [run linearity {-mux_out 1 mux_again.txt}]
} -match figures -result [concat $mux_even {mux_span_ns 6.3 mux_step_ps 100 mux_dnl_max_lsb 0 mux_dnl_worst_code *
    mux_inl_max_lsb 0 mux_inl_worst_code * tree_delay_min_ps 400 tree_delay_spread_ps 0
    select_setup_min_ps 400 select_hold_min_ps 200 tree_cut_edges 2}]

test linearity-7.16 {the only passage of a code cut short, after a cut edge of another code} -setup {
    mux_file mux_late_again.txt {44 700} {} {} {30}
} -body {
    failure [run linearity {-mux_out 1 mux_late_again.txt}]
} -match glob -result {error: *mux_late_again.txt: mux_out does not rise after tap44 at 64 ns before the select changes}

test linearity-7.11 {no mux_out in the file} -setup {
    taps_file even.txt
} -body {
    failure [run linearity {-mux_out 1 even.txt}]
} -match glob -result {error: *even.txt: no signal mux_out in the header}

test linearity-7.12 {-mux_out takes only 0 or 1} -body {
    failure [run linearity {-mux_out 2 even.txt}]
} -result {error: -mux_out takes 0 or 1, not '2'}

test linearity-7.13 {per-code table into a missing folder} -setup {
    taps_file even.txt
} -body {
    failure [run linearity {-codes nowhere/codes.txt even.txt}]
} -match glob -result {error: *nowhere/codes.txt: cannot write *}

finish
