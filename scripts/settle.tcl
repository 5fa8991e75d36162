# Bias settling

source [file join [file dirname [file normalize [info script]]] wave.tcl]

set minimum_samples 10

# Find the first and last sample inside [start, stop]
proc segment {times start stop} {
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 0 || [lindex $times $first] < $start} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $times $stop]
    return [list $first $last]
}

# Measure how long a signal takes to stay inside the band
# The band edge is interpolated between the last sample outside it and the
# next one. Returns the time from the segment start and the final value.
proc settling {times values start stop band} {
    set final [wave::value_at $times $values $stop]
    lassign [segment $times $start $stop] first last
    set segment_times [lrange $times $first $last]
    set segment_values [lrange $values $first $last]
    if {[lindex $segment_times end] < $stop} {
        lappend segment_times $stop
        lappend segment_values $final
    }

    set outside -1
    set index 0
    foreach value $segment_values {
        if {abs($value - $final) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return [list 0.0 $final]
    }
    set t0 [lindex $segment_times $outside]
    set t1 [lindex $segment_times $outside+1]
    set e0 [expr {[lindex $segment_values $outside] - $final}]
    set e1 [expr {[lindex $segment_values $outside+1] - $final}]
    set edge [expr {$e0 > 0 ? $band : -$band}]
    set crossing [expr {$t0 + ($e0 - $edge) / ($e0 - $e1) * ($t1 - $t0)}]
    return [list [expr {$crossing - $start}] $final]
}

proc main {arguments} {
    global minimum_samples
    lassign [wave::arguments $arguments {-vdd -band_mv}] options positional
    if {[llength $positional] < 3 || ![dict exists $options -band_mv]} {
        wave::fail "usage: settle.tcl \[-vdd V\] -band_mv B FILE T1_NS T2_NS ..."
    }

    # check a given supply
    # No crossing is taken here, so the supply is optional.
    if {[dict exists $options -vdd]} {
        wave::vdd $options
    }
    set band [expr {[wave::parse_number [dict get $options -band_mv] "-band_mv"] / 1e3}]
    if {$band <= 0} {
        wave::fail "-band_mv must be positive"
    }
    set events {}
    foreach argument [lrange $positional 1 end] {
        set event [wave::parse_ns $argument "event time"]
        if {[llength $events] > 0 && $event <= [lindex $events end]} {
            wave::fail "event times must increase, got $argument ns after [wave::ns [lindex $events end]]"
        }
        lappend events $event
    }

    set wave [wave::load [lindex $positional 0]]
    set path [dict get $wave path]
    set times [dict get $wave times]
    set signals [dict create vbn [wave::signal $wave vbn] vbp [wave::signal $wave vbp]]
    set end [lindex $times end]
    if {[lindex $events 0] < [lindex $times 0] || [lindex $events end] >= $end} {
        wave::fail "$path: event times must lie inside the waveform\
                ([wave::ns [lindex $times 0]] to [wave::ns $end])"
    }

    # measure each segment
    set figures {}
    set finals {}
    set toggles {}
    set number 0
    foreach start $events stop [concat [lrange $events 1 end] $end] {
        incr number
        lassign [segment $times $start $stop] first last
        set samples [expr {$last - $first + 1}]
        if {$samples < $minimum_samples} {
            wave::fail "$path: segment $number ([wave::ns $start] to [wave::ns $stop])\
                    holds $samples samples, at least $minimum_samples needed"
        }
        set slowest 0.0
        foreach name {vbn vbp} {
            lassign [settling $times [dict get $signals $name] $start $stop $band] time final
            set slowest [expr {max($slowest, $time)}]
            lappend finals ${name}_${number}_v $final
        }
        lappend figures settle_${number}_ns [expr {$slowest * 1e9}]
        if {$number > 1} {
            lappend toggles $slowest
        }
    }
    lappend figures settle_max_ns [expr {[tcl::mathfunc::max {*}$toggles] * 1e9}]
    return [concat $figures $finals]
}

wave::run main $argv
