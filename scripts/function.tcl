# Main function edge count

source [file join [file dirname [file normalize [info script]]] wave.tcl]

proc main {arguments} {
    lassign [wave::arguments $arguments {-vdd -min_step_ps}] options positional
    if {[llength $positional] < 2} {
        wave::fail "usage: function.tcl \[-vdd V\] \[-min_step_ps S\] FILE CODE:START_NS:STOP_NS ..."
    }
    set vdd [wave::vdd $options]
    set min_step 0.0
    if {[dict exists $options -min_step_ps]} {
        set min_step [expr {[wave::parse_number [dict get $options -min_step_ps] -min_step_ps] * 1e-12}]
        if {$min_step < 0} {
            wave::fail "-min_step_ps must not be negative"
        }
    }
    set windows [wave::windows [lrange $positional 1 end]]
    set codes [lmap window $windows {lindex $window 0}]
    if {$codes ne [lsort -integer $codes]} {
        wave::fail "windows must come in increasing code order, got codes [join $codes {, }]"
    }
    set wave [wave::load [lindex $positional 0]]
    wave::check_windows $wave $windows
    set times [dict get $wave times]
    set level [expr {$vdd / 2}]
    lassign [wave::crossings $times [wave::signal $wave clk] $level] clk_rises clk_falls
    lassign [wave::crossings $times [wave::signal $wave edge_out] $level] out_rises out_falls

    # count missing and extra edges in each burst
    set errors 0
    set delays {}
    foreach window $windows {
        lassign $window code start stop
        set clock_rises [wave::inside $clk_rises $start $stop]
        set clock_falls [wave::inside $clk_falls $start $stop]
        set output_rises [wave::inside $out_rises $start $stop]
        set output_falls [wave::inside $out_falls $start $stop]
        set window_errors [expr {abs([llength $output_rises] - [llength $clock_rises])
                + abs([llength $output_falls] - [llength $clock_falls])}]
        if {[llength $clock_rises] + [llength $clock_falls] == 0} {
            incr window_errors
        }
        if {[llength $clock_rises] > 0 && [llength $output_rises] > 0} {
            lappend delays [expr {[lindex $output_rises 0] - [lindex $clock_rises 0]}]
        } else {
            lappend delays {}
        }
        wave::note "code $code: clk [llength $clock_rises] rises [llength $clock_falls] falls,\
                edge_out [llength $output_rises] rises [llength $output_falls] falls"
        incr errors $window_errors
    }

    # check that the delay grows with the code
    # A burst without a delay cannot be shown to be in order, so it counts as
    # an error against each neighbour. With -min_step_ps the delay must grow
    # by more than that step for each code between the windows, so that a
    # tree stuck on one tap is not passed on noise.
    for {set i 1} {$i < [llength $windows]} {incr i} {
        set previous [lindex $delays $i-1]
        set delay [lindex $delays $i]
        set least [expr {([lindex $codes $i] - [lindex $codes $i-1]) * $min_step}]
        if {$previous eq "" || $delay eq "" || $delay - $previous <= $least} {
            wave::note "code [lindex $codes $i]: delay not above that of code [lindex $codes $i-1]"
            incr errors
        }
    }

    set figures [list errors $errors]
    foreach code $codes delay $delays {
        if {$delay ne ""} {
            lappend figures delay_c${code}_ns [expr {$delay * 1e9}]
        }
    }
    return $figures
}

wave::run main $argv
