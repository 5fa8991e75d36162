# Output duty cycle

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Pulse train of edge_out
# The period is 5 ns. Pulses before 45 ns are high for 40% and those after
# for 55%. Ramps are 200 ps, so a threshold other than vdd/2 moves the duty.
proc edge_pulses {} {
    set list {}
    for {set rise 9.0} {$rise < 45} {set rise [expr {$rise + 5}]} {
        lappend list [list [expr {$rise * 1e-9}] [expr {($rise + 2.0) * 1e-9}]]
    }
    for {set rise 49.0} {$rise < 99} {set rise [expr {$rise + 5}]} {
        lappend list [list [expr {$rise * 1e-9}] [expr {($rise + 2.75) * 1e-9}]]
    }
    return $list
}

# Same pulses on mux_out with 50 ps ramps, some of them slower
# Without slow, duty_file writes no mux_out. Otherwise slow is a dict from rise time in ns to {rise_ramp fall_ramp} in ps.
proc mux_pulses {slow} {
    set list {}
    foreach pulse [edge_pulses] {
        lassign $pulse rise fall
        set key [format %g [expr {$rise * 1e9}]]
        lassign {50 50} rise_ramp fall_ramp
        if {[dict exists $slow $key]} {
            lassign [dict get $slow $key] rise_ramp fall_ramp
        }
        lappend list [list $rise $fall [expr {$rise_ramp * 1e-12}] [expr {$fall_ramp * 1e-12}]]
    }
    return $list
}

proc duty_file {name {slow none} {with_edge 1}} {
    set signals {}
    if {$with_edge} {
        lappend signals v(edge_out) [pulses [edge_pulses] 1.2 200e-12]
    }
    if {$slow ne "none"} {
        lappend signals v(xdut.mux_out) [pulses [mux_pulses $slow]]
    }
    return [write_wave $name 100e-9 $signals]
}

# Known answers
# Window 0 opens while edge_out is high, so only whole periods may count.
test duty-1.1 {40% and 55% windows} -setup {
    duty_file duty.txt
} -body {
    figures [run duty {duty.txt 0:10:40 32:50:99}]
} -match figures -result {c0_pct 40 c32_pct 55}

test duty-1.2 {-vdd wins over SIGNOFF_VDD} -setup {
    duty_file duty.txt
} -body {
    figures [run duty {-vdd 1.2 duty.txt 0:10:40 32:50:99} {SIGNOFF_VDD 2.4}]
} -match figures -result {c0_pct 40 c32_pct 55}

test duty-1.3 {a quarter-swing threshold widens each pulse by half a ramp} -setup {
    duty_file duty.txt
} -body {
    figures [run duty {-vdd 0.6 duty.txt 0:10:40 32:50:99}]
} -match figures -result {c0_pct 42 c32_pct 57}

test duty-1.4 {window order does not matter} -setup {
    duty_file duty.txt
} -body {
    figures [run duty {duty.txt 63:50:99 0:10:40}]
} -match figures -result {c63_pct 55 c0_pct 40}

# Slowest mux_out transition
# The 500 ps ramps at 44 ns lie between the windows and must not count.
test duty-2.1 {slowest transition in the first window} -setup {
    duty_file first.txt {24 {100 50} 44 {500 500}}
} -body {
    figures [run duty {first.txt 0:10:40 32:50:99}]
} -match figures -result {c0_pct 40 c32_pct 55 mux_out_10_90_ps 80}

test duty-2.2 {slowest transition, a fall, in the last window} -setup {
    duty_file last.txt {24 {100 50} 44 {500 500} 74 {50 150}}
} -body {
    figures [run duty {last.txt 0:10:40 32:50:99}]
} -match figures -result {c0_pct 40 c32_pct 55 mux_out_10_90_ps 120}

test duty-2.3 {even transitions} -setup {
    duty_file even.txt {}
} -body {
    figures [run duty {even.txt 0:10:40 32:50:99}]
} -match figures -result {c0_pct 40 c32_pct 55 mux_out_10_90_ps 40}

# Bad inputs
test duty-3.1 {a window with one whole period} -setup {
    duty_file duty.txt
} -body {
    failure [run duty {duty.txt 0:10:40 32:10:20}]
} -match glob -result {error: *duty.txt: window of code 32 holds 1 whole periods of edge_out, at least 2 needed}

test duty-3.2 {a window past the end of the file} -setup {
    duty_file duty.txt
} -body {
    failure [run duty {duty.txt 0:10:40 32:50:120}]
} -match glob -result {error: *duty.txt: window of code 32 (50 ns to 120 ns) lies outside the waveform (0 ns to 100 ns)}

test duty-3.3 {missing file} -body {
    failure [run duty {absent.txt 0:10:40}]
} -match glob -result {error: *absent.txt: no such file}

test duty-3.4 {missing edge_out} -setup {
    duty_file mux_only.txt {} 0
} -body {
    failure [run duty {mux_only.txt 0:10:40}]
} -match glob -result {error: *mux_only.txt: no signal edge_out in the header}

test duty-3.5 {garbled file} -setup {
    duty_file duty.txt
    garble duty.txt garbled.txt 30 1 0.6V
} -body {
    failure [run duty {garbled.txt 0:10:40}]
} -match glob -result {error: *garbled.txt: line 31, field 2: '0.6V' is not a number}

test duty-3.6 {no window} -body {
    failure [run duty {duty.txt}]
} -match glob -result {error: usage: duty.tcl *}

test duty-3.7 {malformed window} -body {
    failure [run duty {duty.txt 0:10}]
} -result {error: window '0:10' is not CODE:START_NS:STOP_NS}

test duty-3.8 {mux_out without a transition in a window} -setup {
    write_wave quiet_mux.txt 100e-9 [list v(edge_out) [pulses [edge_pulses] 1.2 200e-12] v(mux_out) [level 0]]
} -body {
    failure [run duty {quiet_mux.txt 0:10:40}]
} -match glob -result {error: *quiet_mux.txt: mux_out makes no full 10 to 90% transition in the window of code 0}

finish
