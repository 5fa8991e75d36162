# todtap model table and figures

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval model {
    variable ranges {a b}
    variable codes 64
}

# First time in a sorted list after a given time, or "" if none
proc model::next_time {times time {before ""}} {
    foreach candidate $times {
        if {$candidate > $time} {
            if {$before ne "" && $candidate >= $before} {
                return ""
            }
            return $candidate
        }
    }
    return ""
}

proc model::ps {seconds} {
    return [expr {$seconds * 1e12}]
}

# First rise of a node and the first fall after it, in seconds
proc model::pulse {wave name level} {
    set path [dict get $wave path]
    lassign [wave::crossings [dict get $wave times] [wave::signal $wave $name] $level] rises falls
    if {[llength $rises] == 0} {
        wave::fail "$path: $name never rises through [format %g $level] V"
    }
    set rise [lindex $rises 0]
    set fall [next_time $falls $rise]
    if {$fall eq ""} {
        wave::fail "$path: $name does not fall after its rise at [wave::ns $rise]"
    }
    return [list $rise $fall]
}

# 10 to 90% times in ps of the rise and fall that bound a pulse
proc model::edge_times {wave name vdd rise fall} {
    set path [dict get $wave path]
    set transitions [wave::transitions [dict get $wave times] [wave::signal $wave $name] \
            [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
    set result {}
    foreach {kind time} [list rise $rise fall $fall] {
        set found ""
        foreach transition $transitions {
            lassign $transition direction start stop
            if {$direction eq $kind && $start <= $time && $stop >= $time} {
                set found [ps [expr {$stop - $start}]]
            }
        }
        if {$found eq ""} {
            wave::fail "$path: the $kind of $name at [wave::ns $time] is not a full 10 to 90% transition"
        }
        lappend result $found
    }
    return $result
}

proc model::positive {path what rise fall} {
    if {!($rise > 0 && $fall > 0)} {
        wave::fail "$path: $what delay not positive\
                (rise [format %.2f $rise] ps, fall [format %.2f $fall] ps)"
    }
}

# Launch and tap delays of one chain run
# The file holds clk, launch and tap0 to tap63. The first clk rise and the
# fall after it are carried through every node. Returns a dict with launch
# {rise fall}, tap {K {rise fall}} in ps, and tap_edge {rise fall}, the 10 to
# 90% times of tap 32 in ps.
proc model::chain_delays {wave vdd} {
    variable codes
    set path [dict get $wave path]
    set level [expr {$vdd / 2}]

    # clk pin to the chain input
    lassign [pulse $wave clk $level] clk_rise clk_fall
    lassign [pulse $wave launch $level] launch_rise launch_fall
    set rise [ps [expr {$launch_rise - $clk_rise}]]
    set fall [ps [expr {$launch_fall - $clk_fall}]]
    positive $path launch $rise $fall
    set result [dict create launch [list $rise $fall]]

    # chain input to every tap
    for {set k 0} {$k < $codes} {incr k} {
        lassign [pulse $wave tap$k $level] tap_rise tap_fall
        set rise [ps [expr {$tap_rise - $launch_rise}]]
        set fall [ps [expr {$tap_fall - $launch_fall}]]
        positive $path "tap $k" $rise $fall
        dict set result tap $k [list $rise $fall]
        if {$k == 32} {
            dict set result tap_edge [edge_times $wave tap$k $vdd $tap_rise $tap_fall]
        }
    }
    return $result
}

# Codes of the tree run, one window each
# Code 0 and the six codes with one select bit set give every level on both
# sides, and 42, 63 and 21 check the sum below. A check code takes the first
# window, because the first edge after the operating point comes 0.4 ps
# early at tt, and in code 0 that offset would enter every sum six times.
# The select's own settling moves a window's delay by about 0.2 ps, so a sum
# of six levels can be 1 ps off at tt. The check allows 5 ps, half the tree
# spread row, which a level that adds more than its own share still breaks.
namespace eval model {
    variable tree_codes {42 0 1 2 4 8 16 32 63 21}
    variable tree_check_ps 5.0
}

# Select level of one bit in every window, as PWL points in ns
# The select moves at the start of each window with a 100 ps ramp.
proc model::select_points {codes bit lead window high} {
    set level [expr {([lindex $codes 0] >> $bit) & 1}]
    set points [list 0 [format %g [expr {$level * $high}]]]
    for {set i 1} {$i < [llength $codes]} {incr i} {
        set next [expr {([lindex $codes $i] >> $bit) & 1}]
        if {$next != $level} {
            set start [expr {$lead + $i * $window}]
            lappend points [format %.4fn $start] [format %g [expr {$level * $high}]] \
                    [format %.4fn [expr {$start + 0.1}]] [format %g [expr {$next * $high}]]
            set level $next
        }
    }
    return [join $points " "]
}

# Tree and output buffer delays of one tree run
# Window I, from lead + I * window, holds code I of codes. In it, every tap
# rises and falls, and mux_out and edge_out follow the selected one. Returns
# a dict with tree {K {rise fall}} for each code run and buffer {rise fall},
# the mean over the windows, in ps, and tap_edge {rise fall}, the 10 to 90%
# times of the first window's tap in ps.
proc model::tree_delays {wave vdd lead window codes} {
    set path [dict get $wave path]
    set level [expr {$vdd / 2}]
    set times [dict get $wave times]
    set count [llength $codes]
    if {[lindex $times end] < $lead + $count * $window - 1e-12} {
        wave::fail "$path: ends at [wave::ns [lindex $times end]],\
                before the window of code [lindex $codes end] closes"
    }
    lassign [wave::crossings $times [wave::signal $wave mux_out] $level] mux_rises mux_falls
    lassign [wave::crossings $times [wave::signal $wave edge_out] $level] out_rises out_falls

    set result {}
    set buffer_rise 0.0
    set buffer_fall 0.0
    for {set i 0} {$i < $count} {incr i} {
        set k [lindex $codes $i]
        if {[dict exists $result tree $k]} {
            wave::fail "$path: code $k runs twice"
        }
        set start [expr {$lead + $i * $window}]
        set stop [expr {$start + $window}]
        lassign [wave::crossings $times [wave::signal $wave tap$k] $level] tap_rises tap_falls
        set tap_rise [next_time $tap_rises $start $stop]
        if {$tap_rise eq ""} {
            wave::fail "$path: tap$k does not rise in the window of code $k"
        }
        set tap_fall [next_time $tap_falls $tap_rise $stop]
        set mux_rise [next_time $mux_rises $tap_rise $stop]
        set mux_fall ""
        if {$tap_fall ne "" && $mux_rise ne ""} {
            set mux_fall [next_time $mux_falls [expr {max($tap_fall, $mux_rise)}] $stop]
        }
        set out_rise [expr {$mux_rise eq "" ? "" : [next_time $out_rises $mux_rise $stop]}]
        set out_fall [expr {$mux_fall eq "" ? "" : [next_time $out_falls $mux_fall $stop]}]
        foreach {name value} [list "tap$k fall" $tap_fall "mux_out rise" $mux_rise \
                "mux_out fall" $mux_fall "edge_out rise" $out_rise "edge_out fall" $out_fall] {
            if {$value eq ""} {
                wave::fail "$path: no $name in order in the window of code $k"
            }
        }
        set rise [ps [expr {$mux_rise - $tap_rise}]]
        set fall [ps [expr {$mux_fall - $tap_fall}]]
        positive $path "tree $k" $rise $fall
        dict set result tree $k [list $rise $fall]
        set buffer_rise [expr {$buffer_rise + [ps [expr {$out_rise - $mux_rise}]]}]
        set buffer_fall [expr {$buffer_fall + [ps [expr {$out_fall - $mux_fall}]]}]
        if {$i == 0} {
            dict set result tap_edge [edge_times $wave tap$k $vdd $tap_rise $tap_fall]
        }
    }
    dict set result buffer [list [expr {$buffer_rise / $count}] [expr {$buffer_fall / $count}]]
    return $result
}

# Tree delay of every code from the codes run
# A path's delay is code 0's plus, for each select bit set, what setting
# that bit alone adds, because each level's mux passes its own side's edge
# to the next level. Codes run keep their own delays. Each code run beyond
# the basis must lie within tree_check_ps of its sum, on both edges.
# Returns the tree dict with all 64 codes and check_ps, the largest
# difference seen.
proc model::tree_all_codes {tree} {
    variable codes
    variable tree_check_ps
    set measured [dict get $tree tree]
    set bits [expr {int(round(log($codes) / log(2)))}]
    set basis [list 0]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend basis [expr {1 << $bit}]
    }
    foreach k $basis {
        if {![dict exists $measured $k]} {
            wave::fail "tree run: code $k not run, cannot build the other codes"
        }
    }
    set worst 0.0
    for {set k 0} {$k < $codes} {incr k} {
        set sum [dict get $measured 0]
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {($k >> $bit) & 1} {
                set sum [lmap total $sum single [dict get $measured [expr {1 << $bit}]] zero [dict get $measured 0] {
                    expr {$total + $single - $zero}
                }]
            }
        }
        if {[dict exists $measured $k]} {
            foreach edge {rise fall} own [dict get $measured $k] built $sum {
                set difference [expr {abs($own - $built)}]
                if {$difference > $worst} {
                    set worst $difference
                }
                if {$difference > $tree_check_ps} {
                    wave::fail "tree run: code $k $edge delay [format %.2f $own] ps is\
                            [format %.2f $difference] ps from the sum of its levels\
                            ([format %.2f $built] ps), more than $tree_check_ps ps"
                }
            }
            dict set tree tree $k [dict get $measured $k]
        } else {
            dict set tree tree $k $sum
        }
    }
    dict set tree check_ps $worst
    return $tree
}

# Table records of one range from its chain and tree delays
# Returns a dict from "kind range index" to {rise fall} in ps.
proc model::records {range chain tree} {
    variable codes
    set table {}
    dict set table [list launch $range 0] [dict get $chain launch]
    for {set k 0} {$k < $codes} {incr k} {
        dict set table [list tap $range $k] [dict get $chain tap $k]
    }
    for {set k 0} {$k < $codes} {incr k} {
        dict set table [list tree $range $k] [dict get $tree tree $k]
    }
    dict set table [list buffer $range 0] [dict get $tree buffer]
    return $table
}

# Write a table in the model's order
proc model::write_table {path table} {
    variable ranges
    variable codes
    set lines {}
    foreach range $ranges {
        foreach kind {launch tap tree buffer} {
            set count [expr {$kind in {launch buffer} ? 1 : $codes}]
            for {set k 0} {$k < $count} {incr k} {
                set key [list $kind $range $k]
                if {![dict exists $table $key]} {
                    wave::fail "no record for $kind $range $k"
                }
                lassign [dict get $table $key] rise fall
                lappend lines [format "%s %s %d %.3f %.3f" $kind $range $k $rise $fall]
            }
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read and check a table as the model does
# Every line is "kind range index rise fall". A missing, repeated or
# unreadable record is an error.
proc model::read_table {name} {
    variable ranges
    variable codes
    lassign [wave::read_text $name] path text
    set table {}
    foreach {line_number fields} [wave::records $text] {
        if {[llength $fields] != 5} {
            wave::fail "$path: line $line_number has [llength $fields] fields, expected 5"
        }
        lassign $fields kind range index rise fall
        if {$kind ni {launch tap tree buffer}} {
            wave::fail "$path: line $line_number: unknown kind '$kind'"
        }
        if {$range ni $ranges} {
            wave::fail "$path: line $line_number: unknown range '$range'"
        }
        set index [wave::parse_count $index "$path: line $line_number: index"]
        set last [expr {$kind in {launch buffer} ? 0 : $codes - 1}]
        if {$index > $last} {
            wave::fail "$path: line $line_number: $kind index $index out of range"
        }
        set rise [wave::parse_number $rise "$path: line $line_number: rise delay"]
        set fall [wave::parse_number $fall "$path: line $line_number: fall delay"]
        if {!($rise > 0 && $fall > 0)} {
            wave::fail "$path: line $line_number: delay not positive"
        }
        set key [list $kind $range $index]
        if {[dict exists $table $key]} {
            wave::fail "$path: line $line_number: $kind $range $index repeated"
        }
        dict set table $key [list $rise $fall]
    }
    set expected [expr {[llength $ranges] * (2 + 2 * $codes)}]
    if {[dict size $table] != $expected} {
        wave::fail "$path: [dict size $table] of $expected records"
    }
    return $table
}

# Taps per period
# The last code whose tap-plus-tree rise delay exceeds code 0's by at most
# one period, 63 when the whole line is shorter.
proc model::taps_per_period {table range period_ps} {
    variable codes
    set base [expr {[lindex [dict get $table [list tap $range 0]] 0]
            + [lindex [dict get $table [list tree $range 0]] 0]}]
    set last 0
    for {set k 1} {$k < $codes} {incr k} {
        set delay [expr {[lindex [dict get $table [list tap $range $k]] 0]
                + [lindex [dict get $table [list tree $range $k]] 0]}]
        if {$delay - $base <= $period_ps} {
            set last $k
        }
    }
    return $last
}

# Read the model testbench's output
# Every line is "code RANGE CODE DELAY_PS DUTY_PCT" and the last is
# "model_tb done". Returns a dict from {range code} to {delay duty}.
proc model::parse_codes {text} {
    variable ranges
    variable codes
    set number $wave::number
    set result {}
    set done 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$done} {
            wave::fail "model testbench: line $line_number after the end: '$line'"
        }
        if {$line eq "model_tb done"} {
            set done 1
            continue
        }
        if {![regexp "^code (\[ab\]) (\[0-9\]+) ($number) ($number)\$" $line -> range code delay duty]} {
            wave::fail "model testbench: unparsed line $line_number: '$line'"
        }
        set code [wave::parse_count $code "model testbench: line $line_number: code"]
        if {$code >= $codes} {
            wave::fail "model testbench: line $line_number: code $code out of range"
        }
        set key [list $range $code]
        if {[dict exists $result $key]} {
            wave::fail "model testbench: range $range code $code given twice"
        }
        dict set result $key [list [expr {double($delay)}] [expr {double($duty)}]]
    }
    if {!$done} {
        wave::fail "model testbench: no end line, the output is cut short"
    }
    foreach range $ranges {
        for {set k 0} {$k < $codes} {incr k} {
            if {![dict exists $result [list $range $k]]} {
                wave::fail "model testbench: range $range code $k missing"
            }
        }
    }
    return $result
}

# Lowest and highest duty over every code
# Returns {min_pct min_range min_code max_pct max_range max_code}; the first
# code wins a tie.
proc model::duty_extremes {sweep} {
    set low ""
    set high ""
    dict for {key value} $sweep {
        set duty [lindex $value 1]
        if {$low eq "" || $duty < [lindex $low 0]} {
            set low [list $duty {*}$key]
        }
        if {$high eq "" || $duty > [lindex $high 0]} {
            set high [list $duty {*}$key]
        }
    }
    return [concat $low $high]
}

# Range-A span of the model from code 0 to code 63 in ns
proc model::model_span {sweep} {
    variable codes
    set last [expr {$codes - 1}]
    return [expr {([lindex [dict get $sweep [list a $last]] 0]
            - [lindex [dict get $sweep [list a 0]] 0]) / 1000.0}]
}

# Range-A span of the whole circuit in ns
# The clock rises three times and code 63 replaces code 0 at switch. The
# code-0 edge is the first edge_out rise after the third clk rise, before the
# switch, and the code-63 edge of the same clk edge is the last edge_out rise.
# That edge must trail the third clk rise by at least earliest (the chain
# run's launch and tap-63 delay), or else the run ended too soon and the last
# rise came from the second clk edge.
proc model::whole_span {wave vdd switch earliest} {
    set path [dict get $wave path]
    set level [expr {$vdd / 2}]
    set times [dict get $wave times]
    set clk_rises [wave::rises $times [wave::signal $wave clk] $level]
    if {[llength $clk_rises] != 3} {
        wave::fail "$path: clk rises [llength $clk_rises] times, expected 3"
    }
    set out_rises [wave::rises $times [wave::signal $wave edge_out] $level]
    set first [next_time $out_rises [lindex $clk_rises 2] $switch]
    if {$first eq ""} {
        wave::fail "$path: no edge_out rise at code 0 between the third clk rise and [wave::ns $switch]"
    }
    set last [lindex $out_rises end]
    if {$last <= $switch} {
        wave::fail "$path: no edge_out rise at code 63 after [wave::ns $switch]"
    }
    if {$last - [lindex $clk_rises 2] < $earliest} {
        wave::fail "$path: last edge_out rise [wave::ns $last] is less than\
                [wave::ns $earliest] after the third clk rise, the run ends too soon"
    }
    return [expr {($last - $first) * 1e9}]
}

proc model::span_error {model transistors} {
    if {!($transistors > 0)} {
        wave::fail "transistor span not positive ($transistors ns)"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# Check an ngspice log
# An error line, an unknown command, a failed step or a missing rusage
# report all void the run.
proc model::check_log {name} {
    lassign [wave::read_text $name] path text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|\merror\s*:|timestep too small|aborted|cannot|not found|no such command|unknown (subckt|model|device)} $line]} {
            wave::fail "$path: ngspice reports '[string trim $line]'"
        }
    }
    if {![regexp {Total analysis time \(seconds\)} $text]} {
        wave::fail "$path: no analysis time, the run did not finish"
    }
}
