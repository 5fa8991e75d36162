# Short-chain trials of the cell and the bias

source [file join [file dirname [file normalize [info script]]] wave.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set supplies {1.08 1.32}

# Design targets of the budget table and the stretch rows' limits
set target_span_b_min 10.9
set target_span_a_max 12.0
set target_ratio_min  1.3
set stretch_supply_pct 12.0
set stretch_step_ps    120.0

# Corners of the lock: name, process, temperature, res, cap, hbt
proc lock_corners {path} {
    lassign [wave::read_text $path] path text
    set corners {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {lappend corners $current}
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            continue
        }
        dict set current $key $value
    }
    if {$inside} {lappend corners $current}
    if {[llength $corners] == 0} {
        wave::fail "$path: no \[\[corner\]\]"
    }
    foreach corner $corners {
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                wave::fail "$path: a corner without $key"
            }
        }
    }
    return $corners
}

proc deck_header {kit corner vdd circuits} {
    set models [file join $kit libs.tech ngspice models]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set process [dict get $corner process]
    set lines [list "* short chain at [dict get $corner name], $vdd V, [dict get $corner temp] C"]
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerMOShv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerRES.lib] res_$res"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_$cap"
    lappend lines ".option seed=1 klu reltol=1e-4 method=gear rshunt=1e10"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=$vdd"
    lappend lines ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    foreach block {bias delay_chain} {
        lappend lines ".include [file normalize [file join $circuits $block.sp]]"
    }
    return [join $lines \n]
}

proc finished {channel} {
    read $channel
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr ::active -1
    }
}

proc run_trials {arguments} {
    global root supplies env
    lassign [wave::arguments $arguments {-circuits -out -jobs -base -macro}] options positional
    if {[llength $positional] != 0} {
        wave::fail "usage: short_chain.tcl run \[-circuits DIR\] \[-out DIR\] \[-jobs N\] \[-base RESULTS -macro STEPS\]"
    }
    set circuits [file normalize [expr {[dict exists $options -circuits] ? [dict get $options -circuits] : [file join $root circuits]}]]
    set out [file normalize [expr {[dict exists $options -out] ? [dict get $options -out] : [file join $root build short_chain]}]]
    set jobs [expr {[dict exists $options -jobs] ? [wave::parse_count [dict get $options -jobs] -jobs] : 4}]
    if {$jobs < 1} {wave::fail "-jobs must be at least 1"}
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        wave::fail "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    foreach block {bias delay_chain} {
        if {![file exists [file join $circuits $block.sp]]} {
            wave::fail "[file join $circuits $block.sp]: no such file"
        }
    }
    lassign [wave::read_text [file join $root benches short_chain.sp]] -> deck
    set deck [join [lrange [split $deck \n] 1 end] \n]

    file delete -force $out
    file mkdir $out
    set init [list "set ng_nomodcheck"]
    foreach osdi {psp103 psp103_nqs r3_cmc mosvar} {
        set library [file join $kit libs.tech ngspice osdi $osdi.osdi]
        if {![file exists $library]} {wave::fail "$library: no such file"}
        lappend init "osdi $library"
    }
    set runs {}
    foreach corner [lock_corners [file join $root signoff todtap.limits.toml]] {
        foreach vdd $supplies {
            set name [dict get $corner name]_$vdd
            set dir [file join $out $name]
            file mkdir $dir
            set channel [open [file join $dir .spiceinit] w]
            puts $channel [join $init \n]
            close $channel
            set channel [open [file join $dir run.sp] w]
            puts $channel [deck_header $kit $corner $vdd $circuits]
            puts $channel $deck
            close $channel
            lappend runs [list [dict get $corner name] $vdd $dir]
        }
    }

    # one ngspice a run, at most -jobs at once; each run's pipe closes
    # when its ngspice ends
    set ::active 0
    set pending $runs
    while {[llength $pending] || $::active} {
        while {[llength $pending] && $::active < $jobs} {
            set dir [lindex $pending 0 2]
            set pending [lrange $pending 1 end]
            set channel [open "|sh -c {cd '$dir' && exec ngspice -b run.sp > run.log 2>&1}" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list finished $channel]
            incr ::active
        }
        vwait ::active
    }

    set lines {}
    foreach run $runs {
        lassign $run name vdd dir
        lassign [wave::read_text [file join $dir run.log]] path text
        set row [list $name $vdd]
        foreach figure {step_a_ps step_b_ps step_on_ps} {
            if {![regexp -line "^${figure} = (\\S+)\\s*\$" $text -> value]} {
                wave::fail "$path: no $figure (the run failed; see the log)"
            }
            lappend row [wave::parse_number $value "$figure in $path"]
        }
        lappend lines [join $row " "]
    }
    set results [file join $out results.txt]
    set channel [open $results w]
    puts $channel [join $lines \n]
    close $channel
    puts "results: $results"
    set scaling {}
    foreach option {-base -macro} {
        if {[dict exists $options $option]} {
            lappend scaling $option [file normalize [dict get $options $option]]
        }
    }
    return [table [list $results {*}$scaling]]
}

# Read a results file: corner, supply and three steps on every line
proc read_results {path} {
    lassign [wave::read_text $path] path text
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            wave::fail "$path line $number: expected corner vdd step_a step_b step_on, got '$line'"
        }
        lassign $fields corner vdd a b on
        set vdd [wave::parse_number $vdd "supply on line $number"]
        foreach name {a b on} {
            set $name [wave::parse_number [set $name] "step on line $number"]
            if {[set $name] <= 0} {
                wave::fail "$path line $number: steps must be positive"
            }
        }
        if {!($on < $a && $a < $b)} {
            wave::fail "$path line $number: expected fully-on step < range-A step < range-B step"
        }
        if {[dict exists $rows [list $corner $vdd]]} {
            wave::fail "$path line $number: $corner at $vdd V given twice"
        }
        dict set rows [list $corner $vdd] [list $a $b $on]
    }
    if {[dict size $rows] == 0} {
        wave::fail "$path: no results"
    }
    return $rows
}

# With -base and -macro, every step is scaled by the macro's step over the
# short chain's step of the built circuits at the same corner, supply end
# and range, so that the figures predict the macro's rows.
proc table {arguments} {
    global target_span_b_min target_span_a_max target_ratio_min
    lassign [wave::arguments $arguments {-base -macro}] options positional
    if {[llength $positional] != 1} {
        wave::fail "usage: short_chain.tcl table RESULTS \[-base RESULTS -macro STEPS\]"
    }
    set rows [read_results [lindex $positional 0]]
    if {[dict exists $options -base] != [dict exists $options -macro]} {
        wave::fail "-base and -macro go together"
    }
    if {[dict exists $options -base]} {
        set base [read_results [dict get $options -base]]
        set macro [read_results [dict get $options -macro]]
        set scaled {}
        dict for {key steps} $rows {
            foreach name {base macro} {
                if {![dict exists [set $name] $key]} {
                    wave::fail "-$name has no [lindex $key 0] at [lindex $key 1] V"
                }
            }
            set row {}
            foreach step $steps built [dict get $base $key] drawn [dict get $macro $key] {
                lappend row [expr {$step * $drawn / $built}]
            }
            dict set scaled $key $row
        }
        set rows $scaled
    }

    set span_b_min {}
    set span_a_max {}
    set ratio_min {}
    wave::note [format "%-8s %5s %8s %8s %8s %8s %8s %6s %7s %7s" \
            corner vdd step_a step_b t0 ts_a ts_b ratio span_a span_b]
    dict for {key steps} $rows {
        lassign $key corner vdd
        lassign $steps a b on
        set span_a [expr {63 * $a / 1000.0}]
        set span_b [expr {63 * $b / 1000.0}]
        set ratio [expr {$b / $a}]
        wave::note [format "%-8s %5.2f %8.2f %8.2f %8.2f %8.2f %8.2f %6.3f %7.3f %7.3f" \
                $corner $vdd $a $b $on [expr {$a - $on}] [expr {$b - $on}] $ratio $span_a $span_b]
        if {$span_b_min eq "" || $span_b < [lindex $span_b_min 0]} {
            set span_b_min [list $span_b $corner $vdd]
        }
        if {$span_a_max eq "" || $span_a > [lindex $span_a_max 0]} {
            set span_a_max [list $span_a $corner $vdd]
        }
        if {$ratio_min eq "" || $ratio < [lindex $ratio_min 0]} {
            set ratio_min [list $ratio $corner $vdd]
        }
    }
    foreach {name worst} [list span_b_min $span_b_min span_a_max $span_a_max ratio_min $ratio_min] {
        wave::note "$name at [lindex $worst 1], [lindex $worst 2] V"
    }
    set met [expr {[lindex $span_b_min 0] >= $target_span_b_min
            && [lindex $span_a_max 0] <= $target_span_a_max
            && [lindex $ratio_min 0] >= $target_ratio_min}]
    set figures [list span_b_min_ns [lindex $span_b_min 0] span_a_max_ns [lindex $span_a_max 0] \
            ratio_min [lindex $ratio_min 0] targets_met $met]

    # the stretch rows' corners: the supply change at tt, the step at ss
    if {[dict exists $rows {tt 1.08}] && [dict exists $rows {tt 1.32}]} {
        set low [lindex [dict get $rows {tt 1.08}] 0]
        set high [lindex [dict get $rows {tt 1.32}] 0]
        lappend figures supply_change_a_pct [expr {100.0 * abs($low - $high) / (0.5 * ($low + $high))}]
        set low [lindex [dict get $rows {tt 1.08}] 1]
        set high [lindex [dict get $rows {tt 1.32}] 1]
        lappend figures supply_change_b_pct [expr {100.0 * abs($low - $high) / (0.5 * ($low + $high))}]
    } else {
        wave::fail "no tt results at 1.08 and 1.32 V for the supply change"
    }
    if {[dict exists $rows {ss 1.08}]} {
        lappend figures step_a_ss_ps [lindex [dict get $rows {ss 1.08}] 0]
    } else {
        wave::fail "no ss result at 1.08 V for the step"
    }
    return $figures
}

proc main {arguments} {
    set command [lindex $arguments 0]
    switch -- $command {
        run {return [run_trials [lrange $arguments 1 end]]}
        table {return [table [lrange $arguments 1 end]]}
        default {wave::fail "usage: short_chain.tcl run|table ..."}
    }
}

wave::run main $argv
