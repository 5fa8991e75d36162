# Calibration FSM through the stock OpenROAD flow

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval flow {
    variable corners {slow fast}
    variable liberty {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

# Run one command under /usr/bin/time
# The child's user and system time, its own and that of every process it
# waited for, are appended to cpu_time.txt in the reports folder.
proc flow::timed {label reports log arguments} {
    set times [file join $reports cpu_time.txt]
    wave::note "flow: $label"
    if {[catch {
        exec /usr/bin/time -a -o $times -f "user %U system %S" {*}$arguments \
                < /dev/null > $log 2>@1
    } message]} {
        if {[file exists $log]} {
            set channel [open $log r]
            set lines [split [string trimright [read $channel]] \n]
            close $channel
            puts stderr [join [lrange $lines end-20 end] \n]
        }
        wave::fail "$label failed, see $log ($message)"
    }
}

# Take the flow from RTL to the final DRC, then time each corner
proc flow::run_flow {root work} {
    variable corners
    variable liberty

    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        wave::fail "FLOW_HOME is not set or not a folder"
    }
    set config [file join $root flow config.mk]
    if {![file exists $config]} {
        wave::fail "$config: no such file"
    }

    # Start from an empty work folder
    file delete -force $work
    file mkdir $work
    set reports [file join $work reports ihp-sg13g2 todtap_cal base]
    set results [file join $work results ihp-sg13g2 todtap_cal base]
    file mkdir $reports
    set ::env(TODTAP_ROOT) $root

    # Run the flow on one thread, from the work folder
    set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=1]
    set here [pwd]
    cd $work
    try {
        timed "synthesis to final report" $reports [file join $work make_finish.log] \
                [list {*}$make finish]
        timed "KLayout DRC" $reports [file join $work make_drc.log] [list {*}$make drc]
    } finally {
        cd $here
    }

    # Time the final database one corner at a time
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    foreach corner $corners {
        set ::env(STA_CORNER) $corner
        set ::env(STA_LIBERTY) [file join $platform lib [dict get $liberty $corner]]
        set ::env(STA_ODB) [file join $results 6_final.odb]
        set ::env(STA_SPEF) [file join $results 6_final.spef]
        set ::env(STA_SDC) [file join $root flow constraint.sdc]
        timed "timing at the $corner corner" $reports [file join $reports sta_$corner.rpt] \
                [list openroad -no_init -no_splash -exit -threads 1 [file join $root flow sta.tcl]]
    }
    if {[regexp -line {^die (\S+) (\S+) um$} [read_report [file join $reports sta_slow.rpt]] -> width height]} {
        wave::note "flow: die $width um by $height um"
    }
    return $reports
}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        wave::fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Count the detailed router's violations
# The router writes one "violation type:" line for each violation, with
# indented lines below it, and an empty file when there is none.
proc flow::route_violations {path} {
    set count 0
    foreach line [split [read_report $path] \n] {
        if {[string trim $line] eq "" || [regexp {^\s} $line]} {
            continue
        }
        if {![regexp {^violation type:} $line]} {
            wave::fail "$path: unexpected line '$line'"
        }
        incr count
    }
    return $count
}

# Count KLayout's DRC markers, apart from the density rules
# The kit's global density and coverage rules hold for a whole chip after
# its fill, which this block does not have, so they are counted on their own.
# The total must match the flow's own count in 6_drc_count.rpt.
proc flow::final_drc {database count_path} {
    set text [read_report $database]
    if {![regexp {<report-database>} $text]} {
        wave::fail "$database: not a KLayout report database"
    }
    if {[regexp {<items\s*/>} $text]} {
        set items ""
    } elseif {![regexp {<items>(.*)</items>} $text -> items]} {
        wave::fail "$database: no items section"
    }
    set density {}
    foreach {-> name description} [regexp -all -inline \
            {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
        if {[regexp -nocase {density|coverage ratio} $description]} {
            lappend density $name
        }
    }
    set rules 0
    set density_count 0
    foreach {-> category} [regexp -all -inline {<category>'?([^<']*)'?</category>} $items] {
        if {$category in $density} {
            incr density_count
        } else {
            incr rules
        }
    }

    set total [string trim [read_report $count_path]]
    set lines [split $total \n]
    if {[llength $lines] != 1 || ![regexp {^[0-9]+$} $total]} {
        wave::fail "$count_path: expected one count, got [llength $lines] line(s)\
                beginning '[lindex $lines 0]'"
    }
    if {[wave::parse_count $total "DRC count in $count_path"] != $rules + $density_count} {
        wave::fail "$database: [expr {$rules + $density_count}] markers against $total in $count_path"
    }
    return [list $rules $density_count]
}

# Read the worst setup and hold slack of one corner
proc flow::slacks {path corner} {
    set text [read_report $path]
    if {![regexp -line "^corner (\\S+)\$" $text -> named] || $named ne $corner} {
        wave::fail "$path: no 'corner $corner' line"
    }
    if {[regexp -line {^Warning: There (is|are) [0-9]+ .*$} $text warning]} {
        wave::fail "$path: check_setup: $warning"
    }
    set slack {}
    foreach {kind name} {max setup min hold} {
        set lines [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $text]
        if {[llength $lines] != 2} {
            wave::fail "$path: expected one 'worst slack $kind' line"
        }
        dict set slack $name [wave::parse_number [lindex $lines 1] "worst $name slack in $path"]
    }
    return $slack
}

# Add up the CPU time of every step
proc flow::cpu_time {path} {
    set seconds 0.0
    set steps 0
    foreach line [split [read_report $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^user (\S+) system (\S+)$} $line -> user system]} {
            wave::fail "$path: unexpected line '$line'"
        }
        set seconds [expr {$seconds + [wave::parse_number $user "user time in $path"]
                + [wave::parse_number $system "system time in $path"]}]
        incr steps
    }
    if {$steps == 0} {
        wave::fail "$path: no step times"
    }
    return $seconds
}

# Figures from a reports folder
proc flow::figures {reports} {
    variable corners

    lassign [final_drc [file join $reports 6_drc.lyrdb] [file join $reports 6_drc_count.rpt]] \
            rules density
    set violations [expr {[route_violations [file join $reports 5_route_drc.rpt]] + $rules}]
    set setup {}
    set hold {}
    foreach corner $corners {
        set slack [slacks [file join $reports sta_$corner.rpt] $corner]
        if {$setup eq {} || [dict get $slack setup] < $setup} {
            set setup [dict get $slack setup]
        }
        if {$hold eq {} || [dict get $slack hold] < $hold} {
            set hold [dict get $slack hold]
        }
    }
    return [list violations $violations density_violations $density \
            setup_slack_ns $setup hold_slack_ns $hold \
            cpu_s [cpu_time [file join $reports cpu_time.txt]]]
}

# Run the flow in SIGNOFF_DIR, or only read the reports of an earlier run with -reports
proc flow::main {arguments} {
    lassign [wave::arguments $arguments {-reports}] options positional
    if {[llength $positional] != 0} {
        wave::fail "usage: flow.tcl ?-reports FOLDER?"
    }
    if {[dict exists $options -reports]} {
        set reports [wave::input_path [dict get $options -reports]]
        if {![file isdirectory $reports]} {
            wave::fail "$reports: no such folder"
        }
    } else {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            wave::fail "SIGNOFF_DIR is not set"
        }
        set reports [run_flow [pwd] [file join [file normalize $::env(SIGNOFF_DIR)] flow]]
    }
    return [figures $reports]
}

wave::run flow::main $argv
