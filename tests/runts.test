# Output pulses around select changes

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Clock rising at 1.05 ns and every 5 ns after, to 60 ns
proc clock_points {} {
    set list {}
    for {set n 0} {$n < 12} {incr n} {
        lappend list [list [expr {1.05e-9 + $n * 5e-9}] [expr {3.55e-9 + $n * 5e-9}]]
    }
    return [pulses $list]
}

# Select bits from a first code and {time code} changes
proc select_signals {first changes} {
    set signals {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($first >> $bit) & 1 ? 1.2 : 0.0}]
        set points [list 0.0 $level]
        foreach change $changes {
            lassign $change time code
            set next [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
            if {$next != $level} {
                lappend points [expr {$time - 10e-12}] $level [expr {$time + 10e-12}] $next
                set level $next
            }
        }
        lappend signals v(sel$bit) $points
    }
    return $signals
}

# Write a run with the output as ns pulse pairs
proc run_file {name changes output} {
    set edges [lmap pair $output {lmap time $pair {expr {$time * 1e-9}}}]
    set signals [list v(clk) [clock_points] v(xdut.edge_out) [pulses $edges]]
    return [write_wave $name 60e-9 [concat $signals [select_signals 8 $changes]]]
}

# Regular output before the change, at 2 ns after each clock
set steady {{2 4.5} {7 9.5} {12 14.5}}
set options {-period_ns 5 -phases 8 -min_pulse_ns 1}

# Known answers
test runts-1.1 {clean change at phase 2} -setup {
    run_file clean.txt {{17.3e-9 55}} [concat $steady {{17 19.5} {23 25.5} {28 30.5} {33 35.5}}]
} -body {
    figures [run runts [concat $options clean.txt]]
} -match figures -result {changes 1 runts 0 partial_swings 0 extra_edges 0 missing_edges 0 min_pulse_ns 2.5
    phase0_events 0 phase1_events 0 phase2_events 0 phase3_events 0 phase4_events 0 phase5_events 0 phase6_events 0 phase7_events 0}

test runts-1.2 {runt and extra edge at phase 5} -setup {
    run_file runt.txt {{19.175e-9 55}} [concat $steady {{17 19.2} {19.3 19.6} {23 25.5} {28 30.5}}]
} -body {
    figures [run runts [concat $options runt.txt]]
} -match figures -result {changes 1 runts 2 partial_swings 0 extra_edges 1 missing_edges 0 min_pulse_ns 0.1
    phase0_events 0 phase1_events 0 phase2_events 0 phase3_events 0 phase4_events 0 phase5_events 3 phase6_events 0 phase7_events 0}

test runts-1.3 {the bound is a pulse width, not a period} -setup {
    run_file runt.txt {{19.175e-9 55}} [concat $steady {{17 19.2} {19.3 19.6} {23 25.5} {28 30.5}}]
} -body {
    figures [run runts {-period_ns 5 -phases 8 -min_pulse_ns 0.2 runt.txt}]
} -match figures -result {changes 1 runts 1 partial_swings 0 extra_edges 1 missing_edges 0 min_pulse_ns 0.1
    phase0_events 0 phase1_events 0 phase2_events 0 phase3_events 0 phase4_events 0 phase5_events 2 phase6_events 0 phase7_events 0}

test runts-1.4 {two periods without an edge and a swing short of mid-supply} -setup {
    set signals [list v(clk) [clock_points] v(edge_out) \
        [concat [pulses {{2e-9 4.5e-9} {7e-9 9.5e-9} {12e-9 14.5e-9}}] \
            {19.9e-9 0.0 20e-9 0.4 20.1e-9 0.0} \
            [lrange [pulses {{27e-9 29.5e-9} {32e-9 34.5e-9}}] 2 end]]]
    write_wave swing.txt 60e-9 [concat $signals [select_signals 8 {{16.05e-9 55}}]]
} -body {
    figures [run runts [concat $options swing.txt]]
} -match figures -result {changes 1 runts 0 partial_swings 1 extra_edges 0 missing_edges 2 min_pulse_ns 2.5
    phase0_events 3 phase1_events 0 phase2_events 0 phase3_events 0 phase4_events 0 phase5_events 0 phase6_events 0 phase7_events 0}

# Narrowest pulse first and last
test runts-2.1 {narrowest pulse after the first change} -setup {
    run_file first.txt {{17.3e-9 55} {32.3e-9 8}} \
        [concat $steady {{17 19.5} {19.9 20.2} {23 25.5} {28 30.5} {33 35.5} {36.0 36.6} {39 41.5}}]
} -body {
    figures [run runts [concat $options first.txt]]
} -match figures -result {changes 2 runts 4 partial_swings 0 extra_edges 0 missing_edges 0 min_pulse_ns 0.3
    phase0_events 0 phase1_events 0 phase2_events 4 phase3_events 0 phase4_events 0 phase5_events 0 phase6_events 0 phase7_events 0}

test runts-2.2 {narrowest pulse after the last change} -setup {
    run_file last.txt {{17.3e-9 55} {32.3e-9 8}} \
        [concat $steady {{17 19.5} {20.0 20.6} {23 25.5} {28 30.5} {33 35.5} {35.9 36.1} {38.5 41}}]
} -body {
    figures [run runts [concat $options last.txt]]
} -match figures -result {changes 2 runts 4 partial_swings 0 extra_edges 0 missing_edges 0 min_pulse_ns 0.2
    phase0_events 0 phase1_events 0 phase2_events 4 phase3_events 0 phase4_events 0 phase5_events 0 phase6_events 0 phase7_events 0}

# Bad inputs
test runts-3.1 {missing file} -body {
    failure [run runts [concat $options absent.txt]]
} -match glob -result {error: *absent.txt: no such file}

test runts-3.2 {a select bit missing} -setup {
    set signals [list v(clk) [clock_points] v(edge_out) [pulses {{2e-9 4.5e-9}}]]
    set select [select_signals 8 {{17.3e-9 55}}]
    write_wave gap.txt 60e-9 [concat $signals [lreplace $select 6 7]]
} -body {
    failure [run runts [concat $options gap.txt]]
} -match glob -result {error: *gap.txt: no signal sel3 in the header}

test runts-3.3 {select never changes} -setup {
    run_file still.txt {} $steady
} -body {
    failure [run runts [concat $options still.txt]]
} -match glob -result {error: *still.txt: the select never changes}

test runts-3.4 {output stuck after the change} -setup {
    run_file stuck.txt {{17.3e-9 55}} $steady
} -body {
    failure [run runts [concat $options stuck.txt]]
} -match glob -result {error: *stuck.txt: edge_out does not switch after the first select change}

test runts-3.5 {garbled line} -setup {
    run_file clean.txt {{17.3e-9 55}} [concat $steady {{17 19.5} {23 25.5} {28 30.5} {33 35.5}}]
    garble clean.txt garbled.txt 12 2 0.6x
} -body {
    failure [run runts [concat $options garbled.txt]]
} -match glob -result {error: *garbled.txt: line 13, field 3: '0.6x' is not a number}

test runts-3.6 {phases left out} -body {
    failure [run runts {-period_ns 5 -min_pulse_ns 1 clean.txt}]
} -result {error: option -phases is required}

test runts-3.7 {no supply} -body {
    failure [run runts [concat $options clean.txt] {SIGNOFF_VDD ""}]
} -result {error: no supply given: pass -vdd V or set SIGNOFF_VDD}

finish
