# Output duty cycle

source [file join [file dirname [file normalize [info script]]] wave.tcl]

proc main {arguments} {
    lassign [wave::arguments $arguments {-vdd}] options positional
    if {[llength $positional] < 2} {
        wave::fail "usage: duty.tcl \[-vdd V\] FILE CODE:START_NS:STOP_NS ..."
    }
    set vdd [wave::vdd $options]
    set windows [wave::windows [lrange $positional 1 end]]
    set wave [wave::load [lindex $positional 0]]
    wave::check_windows $wave $windows
    set path [dict get $wave path]
    set times [dict get $wave times]
    lassign [wave::crossings $times [wave::signal $wave edge_out] [expr {$vdd / 2}]] rises falls

    # average the duty over the whole periods of each window
    set figures {}
    foreach window $windows {
        lassign $window code start stop
        set window_rises [wave::inside $rises $start $stop]
        if {[llength $window_rises] < 3} {
            wave::fail "$path: window of code $code holds\
                    [expr {max([llength $window_rises] - 1, 0)}] whole periods of edge_out, at least 2 needed"
        }
        set high 0.0
        set period 0.0
        foreach rise [lrange $window_rises 0 end-1] next [lrange $window_rises 1 end] {
            set fall [wave::inside $falls $rise $next]
            if {[llength $fall] != 1} {
                wave::fail "$path: edge_out has [llength $fall] falling edges between rises at $rise s and $next s"
            }
            set high [expr {$high + $fall - $rise}]
            set period [expr {$period + $next - $rise}]
        }
        lappend figures c${code}_pct [expr {100 * $high / $period}]
    }

    # find the slowest mux_out transition inside the windows
    if {[wave::has $wave mux_out]} {
        set transitions [wave::transitions $times [wave::signal $wave mux_out] \
                [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
        set slowest 0.0
        foreach window $windows {
            lassign $window code start stop
            set count 0
            foreach transition $transitions {
                lassign $transition direction begin end
                if {$begin >= $start && $end <= $stop} {
                    incr count
                    set slowest [expr {max($slowest, $end - $begin)}]
                }
            }
            if {$count == 0} {
                wave::fail "$path: mux_out makes no full 10 to 90% transition in the window of code $code"
            }
        }
        lappend figures mux_out_10_90_ps [expr {$slowest * 1e12}]
    }
    return $figures
}

wave::run main $argv
