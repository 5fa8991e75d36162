# Run every script test file

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set channel [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    set counted 0
    set file_failed 0
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\t([0-9]+)\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)} \
                $line -> total file_passed skipped file_failed]} {
            incr passed $file_passed
            incr failed $file_failed
            set counted 1
        }
    }

    # a file that stops early or prints no totals is a failure
    if {([catch {close $channel}] && $file_failed == 0) || !$counted} {
        lappend broken $name
    }
}

if {[llength $broken] > 0} {
    puts "test files that did not finish cleanly: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
