# Logic bench of the calibration FSM around the macro model

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here logic_table.tcl]

namespace eval logic {}

# Cases: name, then step, spread and seed of each range, then the periods
# A period given as {K +1} or {K -1} is placed 1 ps above or below the
# offset of code K, so the code boundary is tried on both sides.
proc logic::cases {} {
    set uneven_a {105 0.4 11}
    set uneven_b {200 0.4 23}
    return [list \
        uniform   {110 0.0 1} {190 0.0 1} 5000.0 10000.0 \
        uneven    $uneven_a $uneven_b 5000.0 10000.0 \
        short     {70 0.0 1} {150 0.0 1} 5000.0 10000.0 \
        tap_above $uneven_a $uneven_b {37 +1} {50 +1} \
        tap_below $uneven_a $uneven_b {37 -1} {50 -1} \
        end_above $uneven_a $uneven_b {63 +1} {63 +1} \
        end_below $uneven_a $uneven_b {63 -1} {63 -1}]
}

# Run one command under /usr/bin/time
# The child's user and system time are appended to cpu_time.txt.
proc logic::timed {folder log arguments} {
    set times [file join $folder cpu_time.txt]
    set status [catch {
        exec /usr/bin/time -a -o $times -f "user %U system %S" {*}$arguments \
                < /dev/null > $log 2>@1
    } message]
    if {$status} {
        show_tail $log
        wave::fail "[file tail [lindex $arguments 0]] failed, see $log ($message)"
    }
}

proc logic::show_tail {log} {
    if {[file exists $log]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-20 end] \n]
    }
}

proc logic::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Compile one testbench with the FSM and the model
proc logic::compile {root folder top} {
    set log [file join $folder $top.compile.log]
    set sources [list [file join $root rtl todtap_cal.sv] [file join $root model todtap.sv] \
            [file join $root benches $top.sv]]
    if {[catch {
        exec iverilog -g2012 -s $top -o [file join $folder $top.vvp] {*}$sources \
                < /dev/null > $log 2>@1
    } message]} {
        show_tail $log
        wave::fail "iverilog failed on $top, see $log ($message)"
    }
}

# Simulate one testbench in its own folder, where its table is
proc logic::simulate {folder case top plusargs} {
    set log [file join $folder $case.log]
    set here [pwd]
    cd [file join $folder $case]
    try {
        timed $folder $log [list vvp -n [file join $folder $top.vvp] {*}$plusargs]
    } finally {
        cd $here
    }
    return $log
}

# Read the lines of a log
proc logic::read_log {path} {
    lassign [wave::read_text $path] path text
    return [list $path [split $text \n]]
}

# Read one count printed as "NAME = N", exactly once
proc logic::count {path lines name} {
    set values {}
    foreach line $lines {
        if {[regexp "^$name = (.*)\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        wave::fail "$path: expected one '$name = N' line, found [llength $values]"
    }
    return [wave::parse_count [lindex $values 0] "$name in $path"]
}

# Failures of one run of the bench
# Every failure has its own line, and their number must match the count.
proc logic::bench_failures {name} {
    lassign [read_log $name] path lines
    set failures [count $path $lines failures]
    if {[count $path $lines checks] == 0} {
        wave::fail "$path: no checks were made"
    }
    set listed [llength [lsearch -all -regexp $lines {^FAIL at }]]
    if {$listed != $failures} {
        wave::fail "$path: $listed FAIL lines against failures = $failures"
    }
    return $failures
}

# Unknown outputs of the reset test
proc logic::reset_unknowns {name} {
    lassign [read_log $name] path lines
    set unknowns [count $path $lines unknown_outputs]
    if {[count $path $lines checks] == 0} {
        wave::fail "$path: no checks were made"
    }
    set listed [llength [lsearch -all -regexp $lines {^UNKNOWN at }]]
    if {$listed != $unknowns} {
        wave::fail "$path: $listed UNKNOWN lines against unknown_outputs = $unknowns"
    }
    return $unknowns
}

# Add up the CPU time of the simulations
proc logic::cpu_time {name} {
    lassign [read_log $name] path lines
    set seconds 0.0
    set runs 0
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^user (\S+) system (\S+)$} $line -> user system]} {
            wave::fail "$path: unexpected line '$line'"
        }
        set seconds [expr {$seconds + [wave::parse_number $user "user time in $path"]
                + [wave::parse_number $system "system time in $path"]}]
        incr runs
    }
    if {$runs == 0} {
        wave::fail "$path: no run times"
    }
    return $seconds
}

# Figures from the logs in one folder
# Every case must have its log, and no other bench log may be there.
proc logic::figures {folder} {
    set expected [lmap {name spec_a spec_b period_a period_b} [cases] {
        set name bench_$name.log
    }]
    foreach log [lsort [glob -nocomplain -directory $folder bench_*.log]] {
        if {[file tail $log] ni $expected} {
            wave::fail "$log: no case of that name"
        }
    }
    set failures 0
    foreach log $expected {
        incr failures [bench_failures [file join $folder $log]]
    }
    return [list failures $failures \
            unknown_outputs [reset_unknowns [file join $folder reset.log]] \
            cpu_s [cpu_time [file join $folder cpu_time.txt]]]
}

# Write the tables, run every case and the reset test
proc logic::run_all {root folder} {
    file delete -force [file join $folder cpu_time.txt] [file join $folder reset.log] \
            {*}[glob -nocomplain -directory $folder bench_*.log]
    foreach top {logic_tb logic_reset_tb} {
        compile $root $folder $top
    }

    foreach {name spec_a spec_b period_a period_b} [cases] {
        set delays_a [logic_table::range_delays {*}$spec_a]
        set delays_b [logic_table::range_delays {*}$spec_b]
        set period_a [logic_table::period $delays_a $period_a]
        set period_b [logic_table::period $delays_b $period_b]
        set expect_a [logic_table::expected_code $delays_a $period_a]
        set expect_b [logic_table::expected_code $delays_b $period_b]
        wave::note "logic: case $name, range a $period_a ps code $expect_a,\
                range b $period_b ps code $expect_b"

        set case bench_$name
        file mkdir [file join $folder $case]
        write_file [file join $folder $case model_table.txt] \
                [logic_table::text $delays_a $delays_b]
        set log [simulate $folder $case logic_tb [list +period_a_ps=$period_a \
                +period_b_ps=$period_b +expect_a=$expect_a +expect_b=$expect_b]]
        set failures [bench_failures $log]
        if {$failures > 0} {
            foreach line [lsearch -all -inline -regexp [lindex [read_log $log] 1] {^FAIL at }] {
                wave::note "logic: $name: $line"
            }
        }
    }

    # Reset test on the uniform table
    wave::note "logic: reset test"
    file mkdir [file join $folder reset]
    write_file [file join $folder reset model_table.txt] [logic_table::text \
            [logic_table::range_delays 110] [logic_table::range_delays 190]]
    simulate $folder reset logic_reset_tb {}
}

# Run the bench in SIGNOFF_DIR, or only read the logs of an earlier run with -logs
proc logic::main {arguments} {
    lassign [wave::arguments $arguments {-logs}] options positional
    if {[llength $positional] != 0} {
        wave::fail "usage: logic.tcl ?-logs FOLDER?"
    }
    if {[dict exists $options -logs]} {
        set folder [wave::input_path [dict get $options -logs]]
        if {![file isdirectory $folder]} {
            wave::fail "$folder: no such folder"
        }
    } else {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            wave::fail "SIGNOFF_DIR is not set"
        }
        set folder [file normalize $::env(SIGNOFF_DIR)]
        run_all [pwd] $folder
    }
    return [figures $folder]
}

wave::run logic::main $argv
