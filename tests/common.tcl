# Shared setup for the script tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Make a scratch folder for generated waveforms
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        todtap_scripts_[pid]_[clock clicks]]
file mkdir $scratch

# Run a script as the sign-off tool does
# Relative file arguments resolve against SIGNOFF_DIR, which points at the
# scratch folder unless the test passes its own environment.
proc run {script arguments {environment {}}} {
    global root scratch env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_DIR) $scratch
    set env(SIGNOFF_VDD) 1.2
    foreach {name value} $environment {
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $root scripts $script.tcl] {*}$arguments \
                < /dev/null > $out 2> $err
    } message options]
    array unset env SIGNOFF_*
    array set env $saved
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "cannot run $script: $message"
        }
        set code [lindex $errorcode 2]
    }
    return [dict create code $code stdout [slurp $out] stderr [slurp $err]]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures of a successful run as a dict
proc figures {result} {
    if {[dict get $result code] != 0} {
        return "exit [dict get $result code]: [string trim [dict get $result stderr]]"
    }
    if {[string match *error:* [dict get $result stderr]]} {
        return "error on stderr: [string trim [dict get $result stderr]]"
    }
    set figures {}
    foreach line [split [string trimright [dict get $result stdout] \n] \n] {
        if {![regexp {^([a-z0-9_]+) = (-?[0-9]+(?:\.[0-9]+)?)$} $line -> name value]} {
            return "bad figure line '$line'"
        }
        if {[dict exists $figures $name]} {
            return "figure $name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Error line of a failed run
# The run must exit 1 with no figure on stdout and one error line on stderr.
proc failure {result} {
    set code [dict get $result code]
    set stdout [dict get $result stdout]
    if {$code != 1 || $stdout ne ""} {
        return "expected a failure, got exit $code and stdout '[string trim $stdout]'"
    }
    set lines [lsearch -all -inline [split [dict get $result stderr] \n] error:*]
    if {[llength $lines] != 1} {
        return "expected one error line, got: [string trim [dict get $result stderr]]"
    }
    return [lindex $lines 0]
}

# Compare figures with a tight tolerance
# An expected value of * accepts any number. Names must match exactly.
proc match_figures {expected actual} {
    if {[catch {dict size $actual}] || [llength $actual] % 2} {
        return 0
    }
    if {[lsort [dict keys $expected]] ne [lsort [dict keys $actual]]} {
        return 0
    }
    dict for {name value} $expected {
        set got [dict get $actual $name]
        if {$value eq "*"} {
            continue
        }
        if {![string is double -strict $got]
                || abs($got - $value) > 1e-9 + 2e-6 * abs($value)} {
            return 0
        }
    }
    return 1
}
customMatch figures match_figures

# Finish a test file and exit non-zero on any failure
proc finish {} {
    global scratch
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    file delete -force $scratch
    exit [expr {$failed > 0}]
}

# Synthetic waveforms
# A signal is a piecewise-linear list of time/value points. The file is
# sampled at every breakpoint of every signal, so linear interpolation
# between samples gives back the exact crossing times.

# Pulse train with edges at the 50% points
# Each pulse is {rise fall}, a fall of "" leaves the signal high, and ramp is
# the full 0 to 100% transition time, which may differ per edge through
# {rise fall rise_ramp fall_ramp}.
proc pulses {list {high 1.2} {ramp 20e-12}} {
    set points [list 0.0 0.0]
    foreach pulse $list {
        lassign $pulse rise fall rise_ramp fall_ramp
        if {$rise_ramp eq ""} {
            set rise_ramp $ramp
        }
        if {$fall_ramp eq ""} {
            set fall_ramp $ramp
        }
        lappend points [expr {$rise - $rise_ramp / 2}] 0.0 [expr {$rise + $rise_ramp / 2}] $high
        if {$fall ne ""} {
            lappend points [expr {$fall - $fall_ramp / 2}] $high [expr {$fall + $fall_ramp / 2}] 0.0
        }
    }
    return $points
}

# Constant level
proc level {value} {
    return [list 0.0 $value]
}

# Write a wrdata-style file from name/points pairs
# Extra sample times can be given to model a finer simulator grid.
proc write_wave {name stop signals {extra {}}} {
    global scratch written

    # skip a file already written with the same content
    set recipe [list $stop $signals $extra]
    if {[info exists written($name)] && $written($name) eq $recipe} {
        return $name
    }
    set written($name) $recipe

    set times [list 0.0 $stop {*}$extra]
    foreach {signal points} $signals {
        foreach {time value} $points {
            if {$time >= 0 && $time <= $stop} {
                lappend times $time
            }
        }
    }
    # round to 1 fs so that no two rows print the same time
    set times [lsort -real -unique [lmap time $times {expr {round($time * 1e15) * 1e-15}}]]

    # sample each signal along the common grid
    # Formatted levels are kept, because most samples sit on a flat stretch.
    set columns {}
    foreach {signal points} $signals {
        set point_times [lmap {time value} $points {set time}]
        set point_values [lmap {time value} $points {set value}]
        set last [expr {[llength $point_times] - 1}]
        set index 0
        set column {}
        array unset text
        foreach time $times {
            while {$index < $last && [lindex $point_times $index+1] <= $time} {
                incr index
            }
            set v0 [lindex $point_values $index]
            if {$index == $last || $time <= [lindex $point_times $index]
                    || $v0 == [lindex $point_values $index+1]} {
                if {![info exists text($v0)]} {
                    set text($v0) [format %.8e $v0]
                }
                lappend column $text($v0)
                continue
            }
            set t0 [lindex $point_times $index]
            set t1 [lindex $point_times $index+1]
            set v1 [lindex $point_values $index+1]
            lappend column [format %.8e [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]]
        }
        lappend columns $column
    }

    set header [format " %-15s" time]
    foreach {signal points} $signals {
        append header [format " %-15s" $signal]
    }
    set lines [list $header]
    set row 0
    foreach time $times {
        lappend lines " [format %.8e $time]  [join [lmap column $columns {lindex $column $row}] {  }] "
        incr row
    }
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $name
}

# Copy a generated file with one field of a data line replaced
proc garble {name copy line field text} {
    global scratch written
    unset -nocomplain written($copy)
    set lines [split [slurp [file join $scratch $name]] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $line]]
    lset fields $field $text
    lset lines $line " [join $fields {  }]"
    set channel [open [file join $scratch $copy] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $copy
}
