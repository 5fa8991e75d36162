# CPU time from an ngspice log

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc log_file {name lines} {
    global scratch
    set channel [open [file join $scratch $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# Known answers
test cpu_time-1.1 {one analysis line} -setup {
    log_file run.log {{No. of Data Rows : 4826} {Total analysis time (seconds) = 51.2}}
} -body {
    figures [run cpu_time run.log]
} -match figures -result {cpu_s 51.2}

# A deck prints once before each reset and once at its end.
test cpu_time-1.2 {two prints, the second the larger, add up} -setup {
    log_file two.log {{Total analysis time (seconds) = 3.5} {x = 1} {Total analysis time (seconds) = 120.25}}
} -body {
    figures [run cpu_time two.log]
} -match figures -result {cpu_s 123.75}

test cpu_time-1.3 {two prints, the second the smaller, add up} -setup {
    log_file back.log {{Total analysis time (seconds) = 9.5} {Total analysis time (seconds) = 2}}
} -body {
    figures [run cpu_time back.log]
} -match figures -result {cpu_s 11.5}

# Bad inputs
test cpu_time-2.1 {missing log} -body {
    failure [run cpu_time nothing.log]
} -match glob -result {*no such file*}

test cpu_time-2.2 {log without an analysis time} -setup {
    log_file none.log {{Note: Simulation executed from .control section}}
} -body {
    failure [run cpu_time none.log]
} -match glob -result {*no 'Total analysis time' line*}

test cpu_time-2.3 {garbled analysis time} -setup {
    log_file bad.log {{Total analysis time (seconds) = 1.2.3}}
} -body {
    failure [run cpu_time bad.log]
} -match glob -result {*must be a number*}

cleanupTests
