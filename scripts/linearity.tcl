# Delay line linearity

source [file join [file dirname [file normalize [info script]]] wave.tcl]

set taps 64

# Values closer than this, in LSB, count as a tie, so rounding in the
# crossing times cannot move the worst code.
set tie 1e-9

# Take the chosen rising edge at every tap
proc tap_times {name vdd edge} {
    global taps
    set wave [wave::load $name]
    set times [dict get $wave times]
    set result {}
    for {set k 0} {$k < $taps} {incr k} {
        set rises [wave::rises $times [wave::signal $wave tap$k] [expr {$vdd / 2}]]
        if {[llength $rises] < $edge} {
            wave::fail "[dict get $wave path]: tap$k has [llength $rises] rising edges, edge $edge is needed"
        }
        lappend result [lindex $rises $edge-1]
    }
    return $result
}

# Take the first falling edge after each tap's chosen rising edge
proc fall_times {name vdd rise_times} {
    global taps
    set wave [wave::load $name]
    set times [dict get $wave times]
    set result {}
    for {set k 0} {$k < $taps} {incr k} {
        set rise [lindex $rise_times $k]
        set falls [wave::falls $times [wave::signal $wave tap$k] [expr {$vdd / 2}]]
        set fall ""
        foreach time $falls {
            if {$time > $rise} {
                set fall $time
                break
            }
        }
        if {$fall eq ""} {
            wave::fail "[dict get $wave path]: tap$k has no falling edge after its chosen rising edge"
        }
        lappend result $fall
    }
    return $result
}

# Compute the end-point average step
proc step {where times} {
    set lsb [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    if {$lsb <= 0} {
        wave::fail "$where: tap63 is not later than tap0, so the step is not positive"
    }
    return $lsb
}

# Find the largest |INL| against the end-point line
# Ties go to the lower code.
proc inl {times lsb} {
    global tie
    set worst 0.0
    set worst_code 0
    set first [lindex $times 0]
    set k 0
    foreach time $times {
        set error [expr {abs(($time - $first) / $lsb - $k)}]
        if {$error > $worst + $tie} {
            set worst $error
            set worst_code $k
        }
        incr k
    }
    return [list $worst $worst_code]
}

# Find the largest |DNL|
# A tap that crosses before the one ahead of it gives a step of zero or less,
# which shows as a DNL of -1 or below and is reported, not refused. Ties go
# to the lower code.
proc dnl {times lsb} {
    global tie
    set worst 0.0
    set worst_code 1
    for {set k 1} {$k < [llength $times]} {incr k} {
        set error [expr {abs(([lindex $times $k] - [lindex $times $k-1]) / $lsb - 1)}]
        if {$error > $worst + $tie} {
            set worst $error
            set worst_code $k
        }
    }
    return [list $worst $worst_code]
}

# Read the tree delays, one code and delay a line
proc tree_delays {name} {
    global taps
    lassign [wave::read_text $name] path text
    wave::note "reading $path"
    set delays [dict create]
    foreach {line_number fields} [wave::records $text] {
        if {[llength $fields] != 2} {
            wave::fail "$path: line $line_number has [llength $fields] fields, expected 'code delay_seconds'"
        }
        lassign $fields code delay
        set code [wave::parse_count $code "$path: line $line_number: code"]
        set delay [wave::parse_number $delay "$path: line $line_number: delay"]
        if {$code >= $taps} {
            wave::fail "$path: line $line_number: code $code is out of range 0 to [expr {$taps - 1}]"
        }
        if {[dict exists $delays $code]} {
            wave::fail "$path: line $line_number: code $code appears twice"
        }
        dict set delays $code $delay
    }
    for {set k 0} {$k < $taps} {incr k} {
        if {![dict exists $delays $k]} {
            wave::fail "$path: no delay for code $k"
        }
    }
    return [lmap k [lsort -integer [dict keys $delays]] {dict get $delays $k}]
}

# Find each code's passage through the tree
# The select is read from sel0 to sel5, and a passage is a rising edge of the
# code's tap while the select holds that code, with mux_out within 10% of
# ground at the tap edge and rising before the select changes. mux_out
# falls slowly after a select change, and a tap edge that overtakes the
# fall would pass early. A tap edge whose mux_out does not rise before the
# select changes is cut short by the change: on a line longer than a
# period, the edge of the next launch can reach the code's tap just before
# its select window closes. Such an edge is no passage and is counted, and
# a code with no other passage fails. Where a code passes more than once,
# the passage with the longest stable select before the tap edge is kept.
# Returns the list of one {delay setup hold} a code, in seconds, and the
# count of cut edges.
proc tree_passages {name vdd} {
    global taps
    set wave [wave::load $name]
    set path [dict get $wave path]
    set times [dict get $wave times]
    set level [expr {$vdd / 2}]
    set settled [expr {0.1 * $vdd}]
    set mux [wave::signal $wave mux_out]
    set mux_rises [wave::rises $times $mux $level]

    # split the run where any select bit crosses
    set changes {}
    set bits {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set values [wave::signal $wave sel$bit]
        lappend bits $values
        lassign [wave::crossings $times $values $level] rises falls
        lappend changes {*}$rises {*}$falls
    }
    set bounds [lsort -real -unique [list [lindex $times 0] {*}$changes [lindex $times end]]]

    # take the code held in each interval
    set intervals {}
    foreach start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] {
        set middle [expr {($start + $stop) / 2}]
        set code 0
        for {set bit 0} {$bit < 6} {incr bit} {
            if {[wave::value_at $times [lindex $bits $bit] $middle] > $level} {
                incr code [expr {1 << $bit}]
            }
        }
        lappend intervals [list $code $start $stop]
    }

    set result {}
    set cut_edges 0
    for {set k 0} {$k < $taps} {incr k} {
        set tap_rises [wave::rises $times [wave::signal $wave tap$k] $level]
        set best {}
        set cut {}
        foreach interval $intervals {
            lassign $interval code start stop
            if {$code != $k} {
                continue
            }
            foreach rise [wave::inside $tap_rises $start $stop] {
                set before [wave::value_at $times $mux $rise]
                if {$before > $settled} {
                    wave::fail "$path: mux_out is at [format %.3g $before] V, not settled low, when tap$k rises at [wave::ns $rise] with the select at $k"
                }
                set index [lsearch -sorted -real -bisect $mux_rises $rise]
                set output [lindex $mux_rises $index+1]
                if {$output eq "" || $output > $stop} {
                    incr cut_edges
                    if {$cut eq ""} {
                        set cut "$path: mux_out does not rise after tap$k at [wave::ns $rise] before the select changes"
                    }
                    continue
                }
                set setup [expr {$rise - $start}]
                if {$best eq "" || $setup > [lindex $best 1]} {
                    set best [list [expr {$output - $rise}] $setup [expr {$stop - $output}]]
                }
            }
        }
        if {$best eq "" && $cut ne ""} {
            wave::fail $cut
        }
        if {$best eq ""} {
            wave::fail "$path: code $k never passes the tree (no rising edge of tap$k while the select holds $k)"
        }
        lappend result $best
    }
    return [list $result $cut_edges]
}

# Give the signed DNL and INL of every code
# DNL of code 0 is 0 by definition.
proc profile {times lsb} {
    set first [lindex $times 0]
    set dnl [list 0.0]
    set inl {}
    set k 0
    foreach time $times {
        if {$k > 0} {
            lappend dnl [expr {($time - [lindex $times $k-1]) / $lsb - 1}]
        }
        lappend inl [expr {($time - $first) / $lsb - $k}]
        incr k
    }
    return [list $dnl $inl]
}

# Write every code's delay from code 0, DNL and INL
proc write_codes {name columns} {
    set path [wave::input_path $name]
    set header "# code"
    foreach {label times} $columns {
        append header " ${label}delay_ps ${label}dnl_lsb ${label}inl_lsb"
    }
    set lines [list $header]
    set tables {}
    foreach {label times} $columns {
        set lsb [step $name $times]
        lassign [profile $times $lsb] dnl inl
        lappend tables [list $times $dnl $inl]
    }
    set count [llength [lindex $columns 1]]
    for {set k 0} {$k < $count} {incr k} {
        set line $k
        foreach table $tables {
            lassign $table times dnl inl
            foreach value [list [expr {([lindex $times $k] - [lindex $times 0]) * 1e12}] \
                    [lindex $dnl $k] [lindex $inl $k]] digits {3 5 5} {
                # print a rounded zero without its sign
                set text [format %.${digits}f $value]
                if {$text == 0} {
                    set text [format %.${digits}f 0]
                }
                append line " $text"
            }
        }
        lappend lines $line
    }
    if {[catch {
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    } message]} {
        wave::fail "$path: cannot write ($message)"
    }
    wave::note "wrote $path"
}

proc main {arguments} {
    global tie
    lassign [wave::arguments $arguments {-vdd -edge -tree_delays -fall_span -mux_out -codes}] options files
    if {[llength $files] < 1 || [llength $files] > 2} {
        wave::fail "usage: linearity.tcl \[-vdd V\] \[-edge N\] \[-tree_delays FILE\] \[-fall_span 0|1\] \[-mux_out 0|1\] \[-codes FILE\] TAPS \[TAPS_OTHER\]"
    }
    set fall_span 0
    if {[dict exists $options -fall_span]} {
        set fall_span [dict get $options -fall_span]
        if {$fall_span ni {0 1}} {
            wave::fail "-fall_span takes 0 or 1, not '$fall_span'"
        }
    }
    set mux_out 0
    if {[dict exists $options -mux_out]} {
        set mux_out [dict get $options -mux_out]
        if {$mux_out ni {0 1}} {
            wave::fail "-mux_out takes 0 or 1, not '$mux_out'"
        }
    }
    set vdd [wave::vdd $options]
    set edge 2
    if {[dict exists $options -edge]} {
        set edge [wave::parse_count [dict get $options -edge] "-edge"]
        if {$edge < 1} {
            wave::fail "-edge counts from 1"
        }
    }

    # measure the chain at the taps
    set name [lindex $files 0]
    set times [tap_times $name $vdd $edge]
    set lsb [step $name $times]
    lassign [dnl $times $lsb] dnl_max dnl_code
    lassign [inl $times $lsb] inl_max inl_code
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set figures [list \
        span_ns [expr {$span * 1e9}] \
        step_ps [expr {$lsb * 1e12}] \
        dnl_max_lsb $dnl_max \
        dnl_worst_code $dnl_code \
        inl_max_lsb $inl_max \
        inl_worst_code $inl_code]

    # compare the rising edge's span with the falling edge's
    if {$fall_span} {
        set falls [fall_times $name $vdd $times]
        set fall_span_s [expr {[lindex $falls end] - [lindex $falls 0]}]
        lappend figures rise_fall_span_ps [expr {($span - $fall_span_s) * 1e12}]
    }

    # take the other range's span ratio and the worse DNL and INL of both
    # Ties keep the first file's figures.
    if {[llength $files] == 2} {
        set other [lindex $files 1]
        set other_times [tap_times $other $vdd $edge]
        set other_lsb [step $other $other_times]
        set other_span [expr {[lindex $other_times end] - [lindex $other_times 0]}]
        lassign [dnl $other_times $other_lsb] other_dnl other_dnl_code
        lassign [inl $other_times $other_lsb] other_inl other_inl_code
        set dnl_file 1
        if {$other_dnl > $dnl_max + $tie} {
            dict set figures dnl_max_lsb $other_dnl
            dict set figures dnl_worst_code $other_dnl_code
            set dnl_file 2
        }
        set inl_file 1
        if {$other_inl > $inl_max + $tie} {
            dict set figures inl_max_lsb $other_inl
            dict set figures inl_worst_code $other_inl_code
            set inl_file 2
        }
        lappend figures span_ratio [expr {$span / $other_span}] \
            other_span_ns [expr {$other_span * 1e9}] \
            dnl_worst_file $dnl_file inl_worst_file $inl_file
    }

    # measure INL at the tree output
    if {[dict exists $options -tree_delays]} {
        set delays [tree_delays [dict get $options -tree_delays]]
        set output_times [lmap time $times delay $delays {expr {$time + $delay}}]
        set output_lsb [step "tree output" $output_times]
        lappend figures inl_mux_max_lsb [lindex [inl $output_times $output_lsb] 0]
    }

    # measure the codes at mux_out, each on its own passage through the tree
    set columns [list "" $times]
    if {$mux_out} {
        lassign [tree_passages $name $vdd] passages cut_edges
        set delays [lsearch -all -inline -subindices -index 0 $passages *]
        set mux_times [lmap time $times delay $delays {expr {$time + $delay}}]
        set mux_lsb [step "$name at mux_out" $mux_times]
        lassign [dnl $mux_times $mux_lsb] mux_dnl mux_dnl_code
        lassign [inl $mux_times $mux_lsb] mux_inl mux_inl_code
        set sorted [lsort -real $delays]
        set setups [lsort -real [lsearch -all -inline -subindices -index 1 $passages *]]
        set holds [lsort -real [lsearch -all -inline -subindices -index 2 $passages *]]
        lappend figures \
            mux_span_ns [expr {([lindex $mux_times end] - [lindex $mux_times 0]) * 1e9}] \
            mux_step_ps [expr {$mux_lsb * 1e12}] \
            mux_dnl_max_lsb $mux_dnl \
            mux_dnl_worst_code $mux_dnl_code \
            mux_inl_max_lsb $mux_inl \
            mux_inl_worst_code $mux_inl_code \
            tree_delay_min_ps [expr {[lindex $sorted 0] * 1e12}] \
            tree_delay_spread_ps [expr {([lindex $sorted end] - [lindex $sorted 0]) * 1e12}] \
            select_setup_min_ps [expr {[lindex $setups 0] * 1e12}] \
            select_hold_min_ps [expr {[lindex $holds 0] * 1e12}] \
            tree_cut_edges $cut_edges
        lappend columns mux_ $mux_times
    }

    # write the per-code table for the datasheet's curves
    if {[dict exists $options -codes]} {
        write_codes [dict get $options -codes] $columns
    }
    return $figures
}

wave::run main $argv
