# Report parsing of the OpenROAD flow

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Build a reports folder from case files
# files maps the flow's report names to files in tests/cases, and a name
# mapped to "" is left out.
proc reports {name files} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set defaults {
        5_route_drc.rpt empty.txt
        6_drc.lyrdb flow_drc.lyrdb
        6_drc_count.rpt 3
        sta_slow.rpt flow_sta_slow.rpt
        sta_fast.rpt flow_sta_fast.rpt
        cpu_time.txt flow_cpu_time.txt
    }
    foreach {report source} [dict merge $defaults $files] {
        if {$source eq ""} {
            continue
        }
        if {[string is integer -strict $source]} {
            set channel [open [file join $folder $report] w]
            puts $channel $source
            close $channel
        } else {
            file copy [file join $cases $source] [file join $folder $report]
        }
    }
    return $name
}

# Known answers
test flow-1.1 {clean route, setup worst at slow and hold worst at fast} -setup {
    reports clean {}
} -body {
    figures [run flow {-reports clean}]
} -match figures -result {violations 1 density_violations 2 setup_slack_ns 0.1958
    hold_slack_ns 0.096 cpu_s 102.79}

test flow-1.2 {two router violations add to the DRC marker} -setup {
    reports routed {5_route_drc.rpt flow_route_drc.rpt}
} -body {
    figures [run flow {-reports routed}]
} -match figures -result {violations 3 density_violations 2 setup_slack_ns 0.1958
    hold_slack_ns 0.096 cpu_s 102.79}

test flow-1.3 {no DRC marker at all} -setup {
    reports drc_clean {6_drc.lyrdb flow_drc_clean.lyrdb 6_drc_count.rpt 0}
} -body {
    figures [run flow {-reports drc_clean}]
} -match figures -result {violations 0 density_violations 0 setup_slack_ns 0.1958
    hold_slack_ns 0.096 cpu_s 102.79}

# Worst slack in both orders
test flow-2.1 {setup worst at fast, negative, and hold worst at slow} -setup {
    reports late {sta_slow.rpt flow_sta_slow_late.rpt sta_fast.rpt flow_sta_fast_late.rpt}
} -body {
    figures [run flow {-reports late}]
} -match figures -result {violations 1 density_violations 2 setup_slack_ns -0.0123
    hold_slack_ns 0.041 cpu_s 102.79}

# Missing and garbled reports
test flow-3.1 {missing fast timing report} -setup {
    reports no_fast {sta_fast.rpt ""}
} -body {
    failure [run flow {-reports no_fast}]
} -match glob -result {error: *sta_fast.rpt: no such file}

test flow-3.2 {slow report in the fast corner's place} -setup {
    reports swapped {sta_fast.rpt flow_sta_slow.rpt}
} -body {
    failure [run flow {-reports swapped}]
} -match glob -result {error: *sta_fast.rpt: no 'corner fast' line}

test flow-3.3 {infinite slack of an unclocked design} -setup {
    reports infinite {sta_fast.rpt flow_sta_inf.rpt}
} -body {
    failure [run flow {-reports infinite}]
} -match glob -result {error: worst setup slack in *sta_fast.rpt must be a number, got 'INF'}

test flow-3.4 {unconstrained endpoints} -setup {
    reports unconstrained {sta_fast.rpt flow_sta_unconstrained.rpt}
} -body {
    failure [run flow {-reports unconstrained}]
} -match glob -result {error: *sta_fast.rpt: check_setup: Warning: There are 2 unconstrained endpoints.}

test flow-3.5 {garbled router report} -setup {
    reports garbled {5_route_drc.rpt flow_route_garbled.rpt}
} -body {
    failure [run flow {-reports garbled}]
} -match glob -result {error: *5_route_drc.rpt: unexpected line 'Segmentation fault'}

test flow-3.6 {DRC markers that disagree with the flow's count} -setup {
    reports miscounted {6_drc_count.rpt 2}
} -body {
    failure [run flow {-reports miscounted}]
} -match glob -result {error: *6_drc.lyrdb: 3 markers against 2 in *6_drc_count.rpt}

test flow-3.7 {missing DRC database} -setup {
    reports no_drc {6_drc.lyrdb ""}
} -body {
    failure [run flow {-reports no_drc}]
} -match glob -result {error: *6_drc.lyrdb: no such file}

test flow-3.8 {DRC database that is not one} -setup {
    reports bad_drc {6_drc.lyrdb flow_cpu_time.txt}
} -body {
    failure [run flow {-reports bad_drc}]
} -match glob -result {error: *6_drc.lyrdb: not a KLayout report database}

test flow-3.9 {empty CPU time file} -setup {
    reports no_time {cpu_time.txt empty.txt}
} -body {
    failure [run flow {-reports no_time}]
} -match glob -result {error: *cpu_time.txt: no step times}

test flow-3.10 {timing report cut off before the hold slack} -setup {
    reports cut {sta_fast.rpt flow_sta_fast_cut.rpt}
} -body {
    failure [run flow {-reports cut}]
} -match glob -result {error: *sta_fast.rpt: expected one 'worst slack min' line}

test flow-3.11 {missing router report} -setup {
    reports no_route {5_route_drc.rpt ""}
} -body {
    failure [run flow {-reports no_route}]
} -match glob -result {error: *5_route_drc.rpt: no such file}

test flow-3.12 {garbled DRC count} -setup {
    reports bad_count {6_drc_count.rpt flow_cpu_time.txt}
} -body {
    failure [run flow {-reports bad_count}]
} -match glob -result {error: *6_drc_count.rpt: expected one count, got 4 line(s) beginning 'user 75.46 system 16.93'}

test flow-3.13 {garbled CPU time file} -setup {
    reports bad_time {cpu_time.txt flow_route_drc.rpt}
} -body {
    failure [run flow {-reports bad_time}]
} -match glob -result {error: *cpu_time.txt: unexpected line 'violation type: Short'}

test flow-3.14 {missing reports folder} -body {
    failure [run flow {-reports nowhere}]
} -match glob -result {error: *nowhere: no such folder}

test flow-3.15 {no run folder} -body {
    failure [run flow {} {SIGNOFF_DIR ""}]
} -match glob -result {error: SIGNOFF_DIR is not set}

finish
