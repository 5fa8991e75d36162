# Waveform helpers for the measurement scripts

namespace eval wave {
    # Accept decimal numbers as ngspice writes them. A leading zero before
    # more digits is refused, because Tcl would read 010 as octal.
    variable number {[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable row "^\\s*${number}(?:\\s+${number})*\\s*\$"
}

# Stop on a bad input
proc wave::fail {message} {
    return -code error -errorcode {WAVE INPUT} $message
}

proc wave::note {message} {
    puts stderr $message
}

# Run a script body and print its figures
# The body returns name/value pairs. Nothing reaches stdout until every figure
# has been computed and checked, so a failure never leaves part of a report.
proc wave::run {body arguments} {
    if {[catch {$body $arguments} figures options]} {
        if {[dict get $options -errorcode] eq {WAVE INPUT}} {
            puts stderr "error: $figures"
        } else {
            puts stderr "error: internal failure: $figures"
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }

    set lines {}
    foreach {name value} $figures {
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            puts stderr "error: $name is not a finite number ($value)"
            exit 1
        }
        lappend lines "$name = [format_number $value]"
    }
    puts [join $lines \n]
    exit 0
}

# Format a time in ns for messages
proc wave::ns {seconds} {
    return "[format %g [expr {$seconds * 1e9}]] ns"
}

proc wave::format_number {value} {
    if {[string is entier -strict $value]} {
        return $value
    }
    set text [format %.6g $value]
    if {[string match -nocase *e* $text]} {
        set text [string trimright [string trimright [format %.12f $value] 0] .]
    }
    return $text
}

# Split options from positional arguments
# Every option takes one value. Returns a dict of the options given and the
# list of positional arguments.
proc wave::arguments {arguments names} {
    set options {}
    set positional {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set argument [lindex $arguments $i]
        if {[string index $argument 0] ne "-"} {
            lappend positional $argument
            continue
        }
        if {$argument ni $names} {
            fail "unknown option $argument (known: [join $names {, }])"
        }
        if {$i + 1 >= [llength $arguments]} {
            fail "option $argument needs a value"
        }
        dict set options $argument [lindex $arguments [incr i]]
    }
    return [list $options $positional]
}

proc wave::parse_number {text what} {
    variable number
    if {![regexp "^${number}\$" $text]} {
        fail "$what must be a number, got '$text'"
    }
    return [expr {double($text)}]
}

# Convert a time argument from ns to seconds
# Divide rather than multiply by 1e-9, so that 100 ns becomes the same double
# as a sample written as 1.00000000e-07 and a boundary sample is not lost.
proc wave::parse_ns {text what} {
    return [expr {[parse_number $text $what] / 1e9}]
}

proc wave::parse_count {text what} {
    if {![regexp {^[0-9]+$} $text]} {
        fail "$what must be a whole number, got '$text'"
    }
    scan $text %d count
    return $count
}

# Take the supply from -vdd, else from SIGNOFF_VDD
proc wave::vdd {options} {
    if {[dict exists $options -vdd]} {
        set vdd [parse_number [dict get $options -vdd] "-vdd"]
    } elseif {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne ""} {
        set vdd [parse_number $::env(SIGNOFF_VDD) "SIGNOFF_VDD"]
    } else {
        fail "no supply given: pass -vdd V or set SIGNOFF_VDD"
    }
    if {$vdd <= 0} {
        fail "supply must be positive, got $vdd V"
    }
    return $vdd
}

# Parse CODE:START_NS:STOP_NS windows into {code start stop} in seconds
proc wave::windows {arguments} {
    if {[llength $arguments] == 0} {
        fail "no window given (CODE:START_NS:STOP_NS)"
    }
    set windows {}
    set codes {}
    foreach argument $arguments {
        set parts [split $argument :]
        if {[llength $parts] != 3} {
            fail "window '$argument' is not CODE:START_NS:STOP_NS"
        }
        lassign $parts code start stop
        set code [parse_count $code "code of window '$argument'"]
        set start [parse_ns $start "start of window '$argument'"]
        set stop [parse_ns $stop "stop of window '$argument'"]
        if {$stop <= $start} {
            fail "window '$argument' ends before it starts"
        }
        if {$code in $codes} {
            fail "code $code has more than one window"
        }
        lappend codes $code
        lappend windows [list $code $start $stop]
    }
    return $windows
}

# Check that every window lies inside the waveform
proc wave::check_windows {wave windows} {
    set first [lindex [dict get $wave times] 0]
    set last [lindex [dict get $wave times] end]
    foreach window $windows {
        lassign $window code start stop
        if {$start < $first || $stop > $last} {
            fail "[dict get $wave path]: window of code $code ([ns $start] to [ns $stop])\
                    lies outside the waveform ([ns $first] to [ns $last])"
        }
    }
}

# Resolve a file argument against the run folder
proc wave::input_path {name} {
    if {[file pathtype $name] eq "relative"
            && [info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

proc wave::read_text {name} {
    set path [input_path $name]
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {![file isfile $path]} {
        fail "$path: not a regular file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open ($channel)"
    }
    set text [read $channel]
    close $channel
    return [list $path $text]
}

# Read a wrdata file
# Returns a dict with the path, the header names, the rows and the time column.
proc wave::load {name} {
    variable number
    variable row
    lassign [read_text $name] path text
    note "reading $path"

    # find the header
    set lines [split $text \n]
    set line_number 0
    set header {}
    foreach line $lines {
        incr line_number
        if {[string trim $line] ne ""} {
            set header $line
            break
        }
    }
    if {$header eq ""} {
        fail "$path: file is empty"
    }
    if {[regexp $row $header]} {
        fail "$path: line $line_number holds numbers, the header of signal names is missing"
    }
    set names [regexp -all -inline {\S+} $header]
    if {[string tolower [lindex $names 0]] ne "time"} {
        fail "$path: first column is '[lindex $names 0]', not time"
    }
    if {[llength $names] < 2} {
        fail "$path: header names no signal"
    }

    # check every row
    set rows {}
    set width [llength $names]
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $row $line]} {
            set field 0
            foreach item [regexp -all -inline {\S+} $line] {
                incr field
                if {![regexp "^${number}\$" $item]} {
                    fail "$path: line $line_number, field $field: '$item' is not a number"
                }
            }
            fail "$path: line $line_number is not a row of numbers"
        }
        if {[llength $line] != $width} {
            fail "$path: line $line_number has [llength $line] fields, the header has $width"
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail "$path: [llength $rows] data row(s), at least 2 needed"
    }

    # check that time rises
    set times [lsearch -all -inline -subindices -index 0 $rows *]
    set previous [lindex $times 0]
    set index 0
    foreach time [lrange $times 1 end] {
        incr index
        if {$time <= $previous} {
            fail "$path: time does not increase at data row [expr {$index + 1}] ($previous s, then $time s)"
        }
        set previous $time
    }

    return [dict create path $path names $names rows $rows times $times]
}

# Strip v( ), instance prefixes and case from a signal name
proc wave::key {name} {
    set name [string tolower $name]
    regexp {^v\((.*)\)$} $name -> name
    return [lindex [split $name .] end]
}

proc wave::find {wave name} {
    set wanted [key $name]
    set columns [lsearch -all [lmap header [dict get $wave names] {key $header}] $wanted]
    set columns [lsearch -all -inline -not $columns 0]
    return $columns
}

proc wave::has {wave name} {
    return [expr {[llength [find $wave $name]] > 0}]
}

# Return the values of one signal
proc wave::signal {wave name} {
    set columns [find $wave $name]
    set path [dict get $wave path]
    if {[llength $columns] == 0} {
        fail "$path: no signal $name in the header"
    }
    if {[llength $columns] > 1} {
        set found [lmap column $columns {lindex [dict get $wave names] $column}]
        fail "$path: signal $name is ambiguous ([join $found {, }])"
    }
    return [lsearch -all -inline -subindices -index [lindex $columns 0] [dict get $wave rows] *]
}

# Find the rising and falling crossings of a level
# A sample exactly at the level counts as above it, so rises and falls
# alternate. Returns {rises falls}, each interpolated between samples.
proc wave::crossings {times values level} {
    set rises {}
    set falls {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    set high [expr {$last_value >= $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($value >= $level) != $high} {
            set crossing [expr {$last_time + ($level - $last_value)
                    / ($value - $last_value) * ($time - $last_time)}]
            if {$high} {
                lappend falls $crossing
            } else {
                lappend rises $crossing
            }
            set high [expr {!$high}]
        }
        set last_time $time
        set last_value $value
    }
    return [list $rises $falls]
}

proc wave::rises {times values level} {
    return [lindex [crossings $times $values $level] 0]
}

proc wave::falls {times values level} {
    return [lindex [crossings $times $values $level] 1]
}

# Find the full transitions between two levels
# Crossings of a low and a high level in time order, each {time kind} with
# kind low_rise, low_fall, high_rise or high_fall
proc wave::band_events {times values low high} {
    lassign [crossings $times $values $low] low_rises low_falls
    lassign [crossings $times $values $high] high_rises high_falls
    set events {}
    foreach {kind list} [list low_rise $low_rises low_fall $low_falls \
            high_rise $high_rises high_fall $high_falls] {
        foreach time $list {
            lappend events [list $time $kind]
        }
    }
    return [lsort -real -index 0 $events]
}

# Split a text into records of whitespace-separated fields, skipping blank
# lines. Returns {line_number fields} pairs.
proc wave::records {text} {
    set records {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] ne ""} {
            lappend records $line_number [regexp -all -inline {\S+} $line]
        }
    }
    return $records
}

# A rise runs from the last upward crossing of low to the next upward crossing
# of high, a fall from high down to low. A swing that turns back before the
# far level is not a transition. Returns {rise|fall start stop} triples.
proc wave::transitions {times values low high} {
    set events [band_events $times $values $low $high]

    set result {}
    set rise_start {}
    set fall_start {}
    foreach event $events {
        lassign $event time kind
        switch $kind {
            low_rise {
                set rise_start $time
            }
            high_rise {
                if {$rise_start ne ""} {
                    lappend result [list rise $rise_start $time]
                }
                set rise_start {}
                set fall_start {}
            }
            high_fall {
                set fall_start $time
            }
            low_fall {
                if {$fall_start ne ""} {
                    lappend result [list fall $fall_start $time]
                }
                set fall_start {}
                set rise_start {}
            }
        }
    }
    return $result
}

# Interpolate the value at a time
proc wave::value_at {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        fail "time $time s lies outside the waveform ($first s to $last s)"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Keep the times inside [start, stop]
proc wave::inside {list start stop} {
    return [lmap time $list {
        if {$time < $start || $time > $stop} continue
        set time
    }]
}
