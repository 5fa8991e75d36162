# Output pulses around select changes

source [file join [file dirname [file normalize [info script]]] wave.tcl]

# Select bit crossings closer than this belong to one change
set skew 200e-12

# Find the select changes
# Returns the time of each change's first bit crossing.
proc select_changes {wave level} {
    global skew
    set times [dict get $wave times]
    set crossings {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lassign [wave::crossings $times [wave::signal $wave sel$bit] $level] rises falls
        lappend crossings {*}$rises {*}$falls
    }
    set changes {}
    set last -1e9
    foreach time [lsort -real $crossings] {
        if {$time - $last > $skew} {
            lappend changes $time
        }
        set last $time
    }
    return $changes
}

# Read the select code at a time
proc code_at {wave level time} {
    set code 0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {[wave::value_at [dict get $wave times] [wave::signal $wave sel$bit] $time] > $level} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Find swings that leave a rail band and return to it
# Returns the time each such swing leaves its band.
proc partial_swings {times values low high} {
    set result {}
    set left {}
    foreach event [wave::band_events $times $values $low $high] {
        lassign $event time kind
        switch $kind {
            low_rise - high_fall {
                set left [list $time $kind]
            }
            high_rise - low_fall {
                if {$left ne ""} {
                    lassign $left start start_kind
                    if {($start_kind eq "low_rise" && $kind eq "low_fall")
                            || ($start_kind eq "high_fall" && $kind eq "high_rise")} {
                        lappend result $start
                    }
                }
                set left {}
            }
        }
    }
    return $result
}

# Count the window index that a time falls in
# Window k runs from change k to change k+1; -1 is before the first change.
proc window_of {changes time} {
    return [lsearch -sorted -real -bisect $changes $time]
}

# Add to one kind of event after one change
proc tally {countsName window kind {amount 1}} {
    upvar 1 $countsName counts
    set count [lindex $counts $window]
    dict incr count $kind $amount
    lset counts $window $count
}

proc main {arguments} {
    lassign [wave::arguments $arguments {-vdd -period_ns -phases -min_pulse_ns}] options files
    if {[llength $files] != 1} {
        wave::fail "usage: runts.tcl \[-vdd V\] -period_ns NS -phases N -min_pulse_ns NS WAVE"
    }
    foreach name {-period_ns -phases -min_pulse_ns} {
        if {![dict exists $options $name]} {
            wave::fail "option $name is required"
        }
    }
    set vdd [wave::vdd $options]
    set period [wave::parse_ns [dict get $options -period_ns] "-period_ns"]
    set phases [wave::parse_count [dict get $options -phases] "-phases"]
    set min_pulse [wave::parse_ns [dict get $options -min_pulse_ns] "-min_pulse_ns"]
    if {$period <= 0 || $min_pulse <= 0 || $phases < 1} {
        wave::fail "-period_ns, -min_pulse_ns and -phases must be positive"
    }
    set level [expr {$vdd / 2}]

    set wave [wave::load [lindex $files 0]]
    set path [dict get $wave path]
    set times [dict get $wave times]
    set output [wave::signal $wave edge_out]
    set clock_rises [wave::rises $times [wave::signal $wave clk] $level]
    set changes [select_changes $wave $level]
    if {[llength $changes] == 0} {
        wave::fail "$path: the select never changes"
    }

    # label each change with its clock phase and codes
    set labels {}
    foreach change $changes {
        set index [lsearch -sorted -real -bisect $clock_rises $change]
        if {$index < 0} {
            wave::fail "$path: select change at [wave::ns $change] comes before the first clock edge"
        }
        set offset [expr {$change - [lindex $clock_rises $index]}]
        set phase [expr {round($offset / $period * $phases) % $phases}]
        set before [code_at $wave $level [expr {$change - 1e-12}]]
        set after [code_at $wave $level [expr {$change + 2 * $::skew}]]
        lappend labels [list $phase $before $after]
    }

    # check the output swings and pulses after each change
    set counts [lrepeat [llength $changes] [dict create runts 0 partial 0 extra 0 missing 0]]
    foreach time [partial_swings $times $output [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]] {
        set window [window_of $changes $time]
        if {$window >= 0} {
            tally counts $window partial
        }
    }
    lassign [wave::crossings $times $output $level] rises falls
    set edges [lsort -real [concat $rises $falls]]
    set narrowest {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set window [window_of $changes $stop]
        if {$window < 0} {
            continue
        }
        set width [expr {$stop - $start}]
        if {$narrowest eq "" || $width < $narrowest} {
            set narrowest $width
        }
        if {$width < $min_pulse} {
            tally counts $window runts
        }
    }

    # compare each rise-to-rise interval with the clock period
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set window [window_of $changes $stop]
        if {$window < 0} {
            continue
        }
        set interval [expr {$stop - $start}]
        if {$interval < $period / 2} {
            tally counts $window extra
        } elseif {$interval > 1.5 * $period} {
            set lost [expr {round($interval / $period) - 1}]
            tally counts $window missing $lost
        }
    }
    if {$narrowest eq ""} {
        wave::fail "$path: edge_out does not switch after the first select change"
    }

    # add up by phase
    set totals [dict create runts 0 partial 0 extra 0 missing 0]
    set by_phase [lrepeat $phases 0]
    foreach label $labels count $counts change $changes {
        lassign $label phase before after
        set events 0
        dict for {kind value} $count {
            dict incr totals $kind $value
            incr events $value
        }
        lset by_phase $phase [expr {[lindex $by_phase $phase] + $events}]
        wave::note [format "change at %s, phase %d/%d, code %d to %d: %d runts, %d partial swings, %d extra, %d missing" \
            [wave::ns $change] $phase $phases $before $after [dict get $count runts] \
            [dict get $count partial] [dict get $count extra] [dict get $count missing]]
    }

    set figures [list changes [llength $changes] \
        runts [dict get $totals runts] \
        partial_swings [dict get $totals partial] \
        extra_edges [dict get $totals extra] \
        missing_edges [dict get $totals missing] \
        min_pulse_ns [expr {$narrowest * 1e9}]]
    for {set phase 0} {$phase < $phases} {incr phase} {
        lappend figures phase${phase}_events [lindex $by_phase $phase]
    }
    return $figures
}

wave::run main $argv
