# Synthetic delay tables for the macro model

namespace eval logic_table {}

# Draw the next value in [0, 1) from a fixed-seed generator
# A generator of its own keeps the tables the same on every Tcl build.
proc logic_table::draw {stateName} {
    upvar 1 $stateName state
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    return [expr {double($state) / 2147483648.0}]
}

proc logic_table::round {value} {
    return [expr {round($value * 10.0) / 10.0}]
}

# Delays of one range in ps
# Tap steps are step_ps times 1 - spread to 1 + spread, drawn from seed.
# Falls are 2% slower than rises, and every code gets its own tree path
# within 10 ps, as the drawn tree has.
proc logic_table::range_delays {step_ps {spread 0.0} {seed 1}} {
    set state $seed
    set tap_rise {}
    set tap_fall {}
    set tree_rise {}
    set tree_fall {}
    set delay 150.0
    for {set code 0} {$code < 64} {incr code} {
        if {$code > 0} {
            set delay [expr {$delay + $step_ps * (1.0 + $spread * (2.0 * [draw state] - 1.0))}]
        }
        lappend tap_rise [round $delay]
        lappend tap_fall [round [expr {$delay * 1.02}]]
        set tree [expr {420.0 + ($code * 7) % 11}]
        lappend tree_rise [round $tree]
        lappend tree_fall [round [expr {$tree + 5.0}]]
    }
    return [dict create launch {90.0 95.0} buffer {60.0 65.0} \
            tap_rise $tap_rise tap_fall $tap_fall tree_rise $tree_rise tree_fall $tree_fall]
}

# Table text for both ranges
proc logic_table::text {range_a range_b} {
    set lines {}
    foreach {range delays} [list a $range_a b $range_b] {
        lappend lines [list launch $range 0 {*}[dict get $delays launch]]
        for {set code 0} {$code < 64} {incr code} {
            lappend lines [list tap $range $code \
                    [lindex [dict get $delays tap_rise] $code] [lindex [dict get $delays tap_fall] $code]]
        }
        for {set code 0} {$code < 64} {incr code} {
            lappend lines [list tree $range $code \
                    [lindex [dict get $delays tree_rise] $code] [lindex [dict get $delays tree_fall] $code]]
        }
        lappend lines [list buffer $range 0 {*}[dict get $delays buffer]]
    }
    return "[join $lines \n]\n"
}

# Rising delay of code K through the tree, from tap 0 through code 0
proc logic_table::offset {delays code} {
    set tap [dict get $delays tap_rise]
    set tree [dict get $delays tree_rise]
    return [expr {[lindex $tap $code] + [lindex $tree $code] - [lindex $tap 0] - [lindex $tree 0]}]
}

# Code that a calibration must return
# It is the last code whose offset is at most one period, and 63 when the
# whole line is shorter than a period.
proc logic_table::expected_code {delays period_ps} {
    set result 0
    for {set code 0} {$code < 64} {incr code} {
        if {[offset $delays $code] <= $period_ps} {
            set result $code
        }
    }
    return $result
}

# Period of one range in ps
# A period given as {K +1} or {K -1} lies 1 ps above or below the offset of
# code K, and a lone number is the period itself.
proc logic_table::period {delays period} {
    if {[llength $period] == 1} {
        return $period
    }
    lassign $period code side
    return [round [expr {[offset $delays $code] + $side}]]
}
