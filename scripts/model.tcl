# todtap model bench

source [file join [file dirname [file normalize [info script]]] model_table.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # clock period in ns, range level and longest chain run per range
    variable period {a 5 b 10}
    variable level {a 0 b {{vdd}}}
    variable chain_stop {a 22 b 30}

    # Tree run timing in ns at tt, where the launch block rises in 180 ps:
    # the select settles, the taps ramp up, stay high, ramp down, and the
    # tree and the output buffer settle. Other corners scale it with the
    # launch block's rise delay, to no less than 0.6 times.
    variable lead 1.0
    variable tap_delay 0.4
    variable tap_width 0.6
    variable settle 1.0
    variable launch_tt 180.0

    # whole-circuit run: third clk rise and the change to code 63, in ns
    variable third_edge 11.0
    variable switch 15.0
}

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        wave::fail "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Find the kit from the model library lines of the header
proc bench::kit_root {header} {
    lassign [wave::read_text $header] path text
    if {![regexp -line {^\.lib\s+(\S+)/libs\.tech/ngspice/models/cornerMOSlv\.lib\s} $text -> kit]} {
        wave::fail "$path: no .lib line of cornerMOSlv.lib, cannot find the kit"
    }
    return $kit
}

# Write the deck of one run from its template
proc bench::write_deck {template name fields} {
    variable root
    lassign [wave::read_text [file join $root benches $template]] path text
    set text [string map $fields $text]
    if {[regexp {\$[A-Z][A-Z_]*} $text field]} {
        wave::fail "$path: field $field has no value"
    }
    set channel [open $name.sp w]
    puts -nonewline $channel $text
    close $channel
}

# Start ngspice runs side by side and wait for all of them
proc bench::simulate {names} {
    set channels {}
    foreach name $names {
        wave::note "model: running $name"
        lappend channels $name [open |[list ngspice -b $name.sp >& $name.log] w]
    }
    set failed {}
    foreach {name channel} $channels {
        if {[catch {close $channel} message options]} {
            lappend failed "$name ($message)"
        }
    }
    if {[llength $failed] > 0} {
        wave::fail "ngspice failed: [join $failed {, }], logs in [pwd]"
    }
    foreach name $names {
        model::check_log $name.log
    }
}

proc bench::cpu_seconds {names} {
    variable root
    set total 0.0
    foreach name $names {
        set output [exec [info nameofexecutable] [file join $root scripts cpu_time.tcl] $name.log 2>@1]
        if {![regexp {^cpu_s = (\S+)$} [string trim $output] -> seconds]} {
            wave::fail "cpu_time.tcl on $name.log: '$output'"
        }
        set total [expr {$total + $seconds}]
    }
    return $total
}

proc bench::main {arguments} {
    variable root
    variable period
    variable level
    variable chain_stop
    variable lead
    variable tap_delay
    variable tap_width
    variable settle
    variable launch_tt
    variable third_edge
    variable switch
    if {[llength $arguments] != 0} {
        wave::fail "usage: model.tcl, with the SIGNOFF_* variables set"
    }

    # Set up the run folder
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [wave::vdd {}]
    cd $dir
    set kit [kit_root $header]
    set stdcell [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach osdi {psp103 psp103_nqs r3_cmc mosvar} {
        set library [file join $kit libs.tech ngspice osdi $osdi.osdi]
        if {![file exists $library]} {
            wave::fail "$library: no such file"
        }
        lappend init "osdi $library"
    }
    foreach file [list $stdcell [file join $root build todtap_cal.vvp]] {
        if {![file exists $file]} {
            wave::fail "$file: no such file (run make all first)"
        }
    }
    set channel [open .spiceinit w]
    puts $channel [join $init \n]
    close $channel
    set common [list \$HEADER $header \$NETLIST $netlist \$ROOT $root \$STDCELL $stdcell]

    # Run the chain in both ranges
    foreach range {a b} {
        set half [expr {[dict get $period $range] / 2.0}]
        set clock [format "0 0 1n 0 1.1n {vdd} %gn {vdd} %gn 0" [expr {1 + $half}] [expr {1.1 + $half}]]
        write_deck model_chain.sp chain_$range [concat $common [list \
                \$CLOCK $clock \$RANGE_LEVEL [dict get $level $range] \
                \$STOP [dict get $chain_stop $range]n \$OUTPUT chain_$range.txt \
                \$HIGH [format %.4f [expr {0.9 * $vdd}]] \$LOW [format %.4f [expr {0.1 * $vdd}]]]]
    }
    simulate {chain_a chain_b}
    foreach range {a b} {
        set chain($range) [model::chain_delays [wave::load chain_$range.txt] $vdd]
        wave::note "model: range $range launch [format {%.1f %.1f} {*}[dict get $chain($range) launch]] ps,\
                tap 63 [format {%.1f %.1f} {*}[dict get $chain($range) tap 63]] ps,\
                tap edges [format {%.1f %.1f} {*}[dict get $chain($range) tap_edge]] ps"
    }

    # Run the tree in both ranges with the chain's tap edges, and the whole circuit
    # The tap ramps last 1.25 times the chain's 10 to 90% edges. The whole run
    # ends 1.5 ns, stretched as the tree windows are, after the chain run's
    # tap 63 would rise, which leaves the tree, the output buffer and the
    # transistors' own spread.
    set stretch [expr {max(0.6, [lindex [dict get $chain(a) launch] 0] / $launch_tt)}]
    foreach range {a b} {
        lassign [dict get $chain($range) tap_edge] rise fall
        set rise [expr {1.25e-3 * $rise}]
        set fall [expr {1.25e-3 * $fall}]
        set window($range) [format %.4f [expr {$rise + $fall + $stretch * ($tap_delay + $tap_width + $settle)}]]
        set fields [list \$WINDOW $window($range)n \$LEAD ${lead}n]
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend fields \$SELECT$bit [model::select_points $model::tree_codes $bit \
                    $lead $window($range) $vdd]
        }
        write_deck model_tree.sp tree_$range [concat $common $fields [list \
                \$TAP_DELAY [format %.4fn [expr {$stretch * $tap_delay}]] \
                \$TAP_WIDTH [format %.4fn [expr {$stretch * $tap_width}]] \
                \$TAP_RISE [format %.4fn $rise] \$TAP_FALL [format %.4fn $fall] \
                \$STOP [format %.4fn [expr {$lead + [llength $model::tree_codes] * $window($range) + 0.1}]] \
                \$OUTPUT tree_$range.txt]]
    }
    set arrival [expr {[lindex [dict get $chain(a) launch] 0] + [lindex [dict get $chain(a) tap 63] 0]}]
    set stop [format %.2f [expr {$third_edge + $arrival / 1000 + 1.5 * $stretch}]]

    # Point the FSM at the run folder's copy of its .vvp file
    lassign [wave::read_text [file join $root benches todtap_cal_cosim.inc]] path cosim
    set cosim [string map [list {$ROOT/build/todtap_cal.vvp} ./todtap_cal.vvp] $cosim]
    if {[regexp -line {^[^*].*\$ROOT} $cosim] || ![regexp -line {^[^*].*"\./todtap_cal\.vvp"} $cosim]} {
        wave::fail "$path: no \$ROOT/build/todtap_cal.vvp to point at the run folder's copy"
    }
    file copy -force [file join $root build todtap_cal.vvp] todtap_cal.vvp
    set channel [open cosim.inc w]
    puts -nonewline $channel $cosim
    close $channel
    write_deck model_whole.sp whole [concat $common [list \
            \$COSIM cosim.inc \$STOP ${stop}n \$OUTPUT whole.txt]]
    simulate {tree_a tree_b whole}

    # Write the table
    set table {}
    foreach range {a b} {
        set tree [model::tree_delays [wave::load tree_$range.txt] $vdd \
                [expr {$lead * 1e-9}] [expr {$window($range) * 1e-9}] $model::tree_codes]
        set tree [model::tree_all_codes $tree]
        set check($range) [dict get $tree check_ps]
        wave::note "model: range $range tree edges [format {%.1f %.1f} {*}[dict get $tree tap_edge]] ps,\
                tree 0 [format {%.1f %.1f} {*}[dict get $tree tree 0]] ps,\
                buffer [format {%.1f %.1f} {*}[dict get $tree buffer]] ps,\
                codes run against the sum of their levels within [format %.3f $check($range)] ps"
        set table [dict merge $table [model::records $range $chain($range) $tree]]
    }
    model::write_table model_table.txt $table
    set table [model::read_table model_table.txt]

    # Carry every code through the model
    wave::note "model: running the model testbench in Icarus"
    if {[catch {exec iverilog -g2012 -Wall -o model_tb.vvp \
            [file join $root model todtap.sv] [file join $root model todtap_model_tb.sv] 2>@1} message]} {
        wave::fail "iverilog: [lindex [split [string trim $message] \n] 0]"
    }
    if {[catch {exec vvp -n model_tb.vvp 2>@1} output]} {
        set reason [lsearch -inline [split $output \n] *FATAL*]
        wave::fail "vvp: [expr {$reason ne "" ? [string trim $reason] : [lindex [split [string trim $output] \n] end]}]"
    }
    set sweep [model::parse_codes $output]
    set lines [list "# range code delay_ps duty_pct"]
    foreach range {a b} {
        for {set k 0} {$k < 64} {incr k} {
            lassign [dict get $sweep [list $range $k]] delay duty
            lappend lines [format "%s %d %.1f %.2f" $range $k $delay $duty]
        }
    }
    set channel [open model_codes.txt w]
    puts $channel [join $lines \n]
    close $channel

    # Compare the spans and find the duty extremes
    set model_span [model::model_span $sweep]
    set transistor_span [model::whole_span [wave::load whole.txt] $vdd \
            [expr {$switch * 1e-9}] [expr {$arrival * 1e-12}]]
    lassign [model::duty_extremes $sweep] low low_range low_code high high_range high_code
    wave::note "model: lowest duty at range $low_range code $low_code, highest at range $high_range code $high_code"

    return [list \
            span_a_error_pct [model::span_error $model_span $transistor_span] \
            duty_min_pct $low \
            duty_max_pct $high \
            span_a_model_ns $model_span \
            span_a_transistors_ns $transistor_span \
            taps_a [model::taps_per_period $table a [expr {[dict get $period a] * 1000.0}]] \
            tree_sum_error_ps [expr {max($check(a), $check(b))}] \
            taps_b [model::taps_per_period $table b [expr {[dict get $period b] * 1000.0}]] \
            cpu_s [cpu_seconds {chain_a chain_b tree_a tree_b whole}]]
}

wave::run bench::main $argv
