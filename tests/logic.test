# Logic bench: log parsing and the synthetic tables

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts logic_table.tcl]

# Build a log folder from case files
# files maps the log names to files in tests/cases, and a name mapped to ""
# is left out.
proc logs {name files} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set defaults {
        bench_uniform.log logic_bench_pass.txt
        bench_uneven.log logic_bench_pass.txt
        bench_short.log logic_bench_pass.txt
        bench_tap_above.log logic_bench_pass.txt
        bench_tap_below.log logic_bench_pass.txt
        bench_end_above.log logic_bench_pass.txt
        bench_end_below.log logic_bench_pass.txt
        reset.log logic_reset_pass.txt
        cpu_time.txt logic_cpu_time.txt
    }
    foreach {log source} [dict merge $defaults $files] {
        if {$source ne ""} {
            file copy [file join $cases $source] [file join $folder $log]
        }
    }
    return $name
}

# Known answers
test logic-1.1 {clean runs} -setup {
    logs clean {}
} -body {
    figures [run logic {-logs clean}]
} -match figures -result {failures 0 unknown_outputs 0 cpu_s 0.5}

test logic-1.2 {twelve failures in one case and three unknown outputs are read exactly} -setup {
    logs failing {bench_uneven.log logic_bench_fail.txt reset.log logic_reset_unknown.txt}
} -body {
    figures [run logic {-logs failing}]
} -match figures -result {failures 12 unknown_outputs 3 cpu_s 0.5}

test logic-1.3 {failures of every case add up} -setup {
    logs twice {bench_uniform.log logic_bench_fail.txt bench_uneven.log logic_bench_fail.txt}
} -body {
    figures [run logic {-logs twice}]
} -match figures -result {failures 24 unknown_outputs 0 cpu_s 0.5}

# Missing and garbled logs
test logic-2.1 {a run that stopped before its count} -setup {
    logs truncated {bench_uneven.log logic_bench_truncated.txt}
} -body {
    failure [run logic {-logs truncated}]
} -match glob -result {error: *bench_uneven.log: expected one 'failures = N' line, found 0}

test logic-2.2 {FAIL lines that disagree with the count} -setup {
    logs miscounted {bench_uneven.log logic_bench_miscount.txt}
} -body {
    failure [run logic {-logs miscounted}]
} -match glob -result {error: *bench_uneven.log: 5 FAIL lines against failures = 3}

test logic-2.3 {a bench that checked nothing} -setup {
    logs unchecked {bench_uneven.log logic_bench_no_checks.txt}
} -body {
    failure [run logic {-logs unchecked}]
} -match glob -result {error: *bench_uneven.log: no checks were made}

test logic-2.4 {garbled unknown count} -setup {
    logs garbled {reset.log logic_reset_garbled.txt}
} -body {
    failure [run logic {-logs garbled}]
} -match glob -result {error: unknown_outputs in *reset.log must be a whole number, got '2x'}

test logic-2.5 {missing reset log} -setup {
    logs no_reset {reset.log ""}
} -body {
    failure [run logic {-logs no_reset}]
} -match glob -result {error: *reset.log: no such file}

test logic-2.6 {a case without its log} -setup {
    logs no_case {bench_end_below.log ""}
} -body {
    failure [run logic {-logs no_case}]
} -match glob -result {error: *no_case/bench_end_below.log: no such file}

test logic-2.7 {a bench log of no known case} -setup {
    logs extra_case {bench_other.log logic_bench_pass.txt}
} -body {
    failure [run logic {-logs extra_case}]
} -match glob -result {error: *extra_case/bench_other.log: no case of that name}

test logic-2.8 {empty CPU time file} -setup {
    logs no_time {cpu_time.txt empty.txt}
} -body {
    failure [run logic {-logs no_time}]
} -match glob -result {error: *cpu_time.txt: no run times}

test logic-2.9 {no run folder} -body {
    failure [run logic {} {SIGNOFF_DIR ""}]
} -match glob -result {error: SIGNOFF_DIR is not set}

# Synthetic tables
# With 100 ps steps, code K is 100 K ps plus (7 K mod 11) ps of tree after
# code 0, so code 50 lies at 5009 ps and code 49 at 4902 ps.
test logic-3.1 {the tree path moves the code below the tap count} -body {
    logic_table::expected_code [logic_table::range_delays 100] 5000
} -result 49

test logic-3.2 {a period equal to a code's offset includes that code} -body {
    list [logic_table::expected_code [logic_table::range_delays 100] 5009] \
            [logic_table::expected_code [logic_table::range_delays 100] 5008.9]
} -result {50 49}

test logic-3.3 {a line shorter than one period returns 63} -body {
    logic_table::expected_code [logic_table::range_delays 70] 5000
} -result 63

# Code 37 lies at 3706 ps, 3700 ps of taps and 6 ps of tree.
test logic-3.4 {a period 1 ps above or below a code's offset takes that code or the one below} -body {
    set delays [logic_table::range_delays 100]
    set above [logic_table::period $delays {37 +1}]
    set below [logic_table::period $delays {37 -1}]
    list $above $below [logic_table::expected_code $delays $above] \
            [logic_table::expected_code $delays $below] [logic_table::period $delays 5000.0]
} -result {3707.0 3705.0 37 36 5000.0}

test logic-3.5 {rise offsets, not falls, set the code} -body {
    set delays [logic_table::range_delays 100]
    list [logic_table::offset $delays 1] [lindex [dict get $delays tap_fall] 1] \
            [lindex [dict get $delays tree_fall] 1]
} -result {107.0 255.0 432.0}

test logic-3.6 {uneven steps stay within their spread and repeat with the seed} -body {
    set first [dict get [logic_table::range_delays 105 0.4 11] tap_rise]
    set again [dict get [logic_table::range_delays 105 0.4 11] tap_rise]
    set steps [lmap later [lrange $first 1 end] earlier [lrange $first 0 end-1] {
        expr {$later - $earlier}
    }]
    set sorted [lsort -real $steps]
    list [expr {$first eq $again}] [expr {[lindex $sorted 0] >= 62.9}] \
            [expr {[lindex $sorted end] <= 147.1}] [expr {[lindex $sorted end] - [lindex $sorted 0] > 40}]
} -result {1 1 1 1}

test logic-3.7 {a table holds every record of both ranges once} -body {
    set lines [split [string trimright [logic_table::text [logic_table::range_delays 100] \
            [logic_table::range_delays 200]] \n] \n]
    set keys [lsort -unique [lmap line $lines {lrange $line 0 2}]]
    list [llength $lines] [llength $keys] [lindex $lines 0] [lindex $lines 130] [lindex $lines 194]
} -result {260 260 {launch a 0 90.0 95.0} {launch b 0 90.0 95.0} {tap b 63 12750.0 13005.0}}

finish
