# Calibration error, exit edges and path offset

source [file join [file dirname [file normalize [info script]]] wave.tcl]

set taps 64
set code_bits 6

# Find the first rising edge after a time
proc first_after {path list time what} {
    foreach item $list {
        if {$item > $time} {
            return $item
        }
    }
    wave::fail "$path: $what never rises after [wave::ns $time]"
}

# Find the smallest time from a trial's reference arrival to its read
# The FSM moves sel_tree on the falling edge after each read but the last,
# which ends the calibration with cal_mode's fall. The read is the last
# rising clk edge before each move. Trial n's reference is the first
# replica_out rise after the n-th launch_ref rise of the calibration.
proc read_margin {wave level period trials cal_start launch_refs replicas} {
    global code_bits
    set path [dict get $wave path]
    set times [dict get $wave times]
    set clock_rises [wave::rises $times [wave::signal $wave clk] $level]
    set cal_end ""
    foreach fall [wave::falls $times [wave::signal $wave cal_mode] $level] {
        if {$fall > $cal_start} {
            set cal_end $fall
            break
        }
    }
    if {$cal_end eq ""} {
        wave::fail "$path: cal_mode never falls after it rises at [wave::ns $cal_start]"
    }

    # group the sel_tree moves inside the calibration
    set crossings {}
    for {set bit 0} {$bit < $code_bits} {incr bit} {
        lassign [wave::crossings $times [wave::signal $wave sel_tree$bit] $level] up down
        foreach time [concat $up $down] {
            if {$time > $cal_start + $period / 4 && $time < $cal_end - $period / 4} {
                lappend crossings $time
            }
        }
    }
    set moves {}
    foreach time [lsort -real $crossings] {
        if {[llength $moves] == 0 || $time - [lindex $moves end] > $period / 4} {
            lappend moves $time
        }
    }
    if {[llength $moves] != $trials - 1} {
        wave::fail "$path: sel_tree moves [llength $moves] times during the calibration,\
                [expr {$trials - 1}] expected for $trials trials"
    }
    lappend moves $cal_end

    # pair each read with its reference
    set references [wave::inside $launch_refs $cal_start Inf]
    if {[llength $references] < $trials} {
        wave::fail "$path: launch_ref rises [llength $references] times during the calibration,\
                $trials expected"
    }
    set margin Inf
    foreach move $moves reference [lrange $references 0 $trials-1] {
        set read ""
        foreach rise $clock_rises {
            if {$rise < $move} {
                set read $rise
            }
        }
        if {$read eq ""} {
            wave::fail "$path: no rising clk edge before the sel_tree move at [wave::ns $move]"
        }
        set arrival [first_after $path $replicas $reference replica_out]
        set margin [expr {min($margin, $read - $arrival)}]
    }
    return [expr {$margin * 1e9}]
}

proc main {arguments} {
    global taps code_bits
    lassign [wave::arguments $arguments {-vdd -period_ns -trials}] options positional
    if {[llength $positional] != 1 || ![dict exists $options -period_ns]} {
        wave::fail "usage: calib.tcl \[-vdd V\] -period_ns T \[-trials N\] FILE"
    }
    set trials 0
    if {[dict exists $options -trials]} {
        set trials [wave::parse_count [dict get $options -trials] "-trials"]
        if {$trials < 1} {
            wave::fail "-trials counts from 1"
        }
    }
    set vdd [wave::vdd $options]
    set period [wave::parse_ns [dict get $options -period_ns] "-period_ns"]
    if {$period <= 0} {
        wave::fail "-period_ns must be positive"
    }
    set wave [wave::load [lindex $positional 0]]
    set path [dict get $wave path]
    set times [dict get $wave times]
    set level [expr {$vdd / 2}]
    foreach name {launch launch_ref cal_mode mux_out replica_out} {
        set rises($name) [wave::rises $times [wave::signal $wave $name] $level]
    }

    # find the first calibration launch
    if {[llength $rises(cal_mode)] == 0} {
        wave::fail "$path: cal_mode never rises"
    }
    set cal_start [lindex $rises(cal_mode) 0]
    set earlier 0
    foreach launch $rises(launch) {
        if {$launch > $cal_start} {
            break
        }
        incr earlier
    }
    if {$earlier == [llength $rises(launch)]} {
        wave::fail "$path: launch never rises after cal_mode rises at [wave::ns $cal_start]"
    }
    set launch [lindex $rises(launch) $earlier]

    # take the same edge at every tap
    # The chain is first in, first out, so the edge that left launch after
    # $earlier others is edge $earlier + 1 at every tap, even while earlier
    # edges are still in flight further down the chain.
    for {set k 0} {$k < $taps} {incr k} {
        set tap_rises [wave::rises $times [wave::signal $wave tap$k] $level]
        if {[llength $tap_rises] <= $earlier} {
            wave::fail "$path: tap$k has [llength $tap_rises] rising edges,\
                    the first calibration edge is edge [expr {$earlier + 1}]"
        }
        lappend tap_times [lindex $tap_rises $earlier]
    }
    set tap0 [lindex $tap_times 0]

    # find the last tap within one period of tap 0
    set ideal 0
    for {set k 0} {$k < $taps} {incr k} {
        if {[lindex $tap_times $k] - $tap0 <= $period} {
            set ideal $k
        }
    }

    # read the code left by the FSM
    # A bit that ends between a quarter and three quarters of the supply is
    # refused, because the code it gives would be a guess.
    set code 0
    for {set bit 0} {$bit < $code_bits} {incr bit} {
        set value [lindex [wave::signal $wave taps$bit] end]
        if {$value > 0.25 * $vdd && $value < 0.75 * $vdd} {
            wave::fail "$path: taps$bit ends at $value V, neither low nor high"
        }
        if {$value > $level} {
            incr code [expr {1 << $bit}]
        }
    }

    # count missing, extra and runt edges after the calibration
    set falls [wave::falls $times [wave::signal $wave cal_busy] $level]
    if {[llength $falls] == 0} {
        wave::fail "$path: cal_busy never falls, so the calibration did not end"
    }
    set busy_end [lindex $falls end]
    lassign [wave::crossings $times [wave::signal $wave edge_out] $level] out_rises out_falls
    set before {}
    set after {}
    foreach rise $out_rises {
        if {$rise > $busy_end} {
            lappend after $rise
        } else {
            lappend before $rise
        }
    }
    if {[llength $after] < 3} {
        wave::fail "$path: edge_out rises [llength $after] times after cal_busy falls\
                at [wave::ns $busy_end], at least 3 needed"
    }
    set edges [concat [lrange $before end end] $after]
    set exit_errors 0
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set interval [expr {$next - $edge}]
        set periods [expr {round($interval / $period)}]
        if {$interval < 0.75 * $period} {
            wave::note "extra edge_out edge at [wave::ns $next]"
            incr exit_errors
        } elseif {$periods >= 2} {
            wave::note "[expr {$periods - 1}] edge_out edges missing before [wave::ns $next]"
            incr exit_errors [expr {$periods - 1}]
        }
    }
    foreach rise $after {
        set fall [lindex [wave::inside $out_falls $rise Inf] 0]
        if {$fall ne "" && $fall - $rise < 0.25 * $period} {
            wave::note "runt edge_out pulse at [wave::ns $rise]"
            incr exit_errors
        }
    }

    # measure the data path against the reference path
    # The reference path is launch_ref to replica_out on the first
    # calibration edge. The data path is taken after cal_busy falls, when the
    # tree has held the calibrated code for four cycles: tap 0 after launch,
    # plus the first mux_out rise after cal_busy falls less the rise of the
    # selected tap that it follows. A trial's own edge cannot serve, because
    # at a slow corner the FSM has moved the select on before a late tap's
    # edge reaches the tree. Every path of the tree is built alike, so the
    # calibrated code's path stands in for that of code 0.
    set reference [first_after $path $rises(launch_ref) $launch launch_ref]
    set replica [first_after $path $rises(replica_out) $reference replica_out]
    set mux [first_after $path $rises(mux_out) $busy_end mux_out]
    set data_tap ""
    foreach rise [wave::rises $times [wave::signal $wave tap$code] $level] {
        if {$rise < $mux} {
            set data_tap $rise
        }
    }
    if {$data_tap eq "" || $mux - $data_tap > 0.5 * $period} {
        wave::fail "$path: mux_out at [wave::ns $mux] follows no edge of tap$code,\
                the calibrated code, within half a period"
    }
    set offset [expr {($mux - $data_tap) + ($tap0 - $launch) - ($replica - $reference)}]

    set figures [list \
        code $code \
        ideal_code $ideal \
        error_taps [expr {$code - $ideal}] \
        exit_errors $exit_errors \
        path_offset_ps [expr {$offset * 1e12}]]
    if {$trials > 0} {
        lappend figures read_margin_ns [read_margin $wave $level $period $trials $cal_start $rises(launch_ref) $rises(replica_out)]
    }
    return $figures
}

wave::run main $argv
