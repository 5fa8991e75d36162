# Model bench measurements

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts model_table.tcl]

# Run a measurement and return its error message
proc fails {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, got '$message'"
    }
    if {[dict get $options -errorcode] ne {WAVE INPUT}} {
        return "internal error: $message"
    }
    return "error: $message"
}

proc in_scratch {name} {
    global scratch
    return [file join $scratch $name]
}

# Chain run with one clk pulse from 1 ns to 3.5 ns
# launch follows clk by 180 ps rising and 200 ps falling, and tap K follows
# launch by 400 + 100 K ps rising and 390 + 100 K ps falling. Tap 32 has a
# 100 ps rise and a 150 ps fall. Nodes in drop are left out and nodes in
# short never fall.
proc chain_file {name {drop {}} {short {}}} {
    set clk_rise 1e-9
    set clk_fall 3.5e-9
    set launch_rise [expr {$clk_rise + 180e-12}]
    set launch_fall [expr {$clk_fall + 200e-12}]
    set signals [list v(clk) [pulses [list [list $clk_rise $clk_fall]]] \
            v(launch) [pulses [list [list $launch_rise $launch_fall]]]]
    for {set k 0} {$k < 64} {incr k} {
        if {"tap$k" in $drop} {
            continue
        }
        set rise [expr {$launch_rise + (400 + 100 * $k) * 1e-12}]
        set fall [expr {"tap$k" in $short ? "" : $launch_fall + (390 + 100 * $k) * 1e-12}]
        if {$k == 32} {
            lappend signals v(xdut.tap$k) [pulses [list [list $rise $fall 100e-12 150e-12]]]
        } else {
            lappend signals v(xdut.tap$k) [pulses [list [list $rise $fall]]]
        }
    }
    return [write_wave $name 14e-9 $signals]
}

# Tree run with one window of 2.5 ns a code after a 1 ns lead
# Every tap rises 0.4 ns into each window and falls 1 ns later. mux_out
# follows tap K by 600 + K ps rising and 650 - K ps falling, plus extra ps
# on both edges for the codes in the dict odd, and edge_out follows mux_out
# by 200 ps rising and 230 ps falling. A code in cut has no mux_out fall.
proc tree_file {name {codes {0 1 2 4 8 16 32 63 21 42}} {cut {}} {stop 27e-9} {odd {}}} {
    set lead 1e-9
    set window 2.5e-9
    set taps {}
    set mux {}
    set out {}
    foreach k $codes {
        set i [llength $taps]
        set rise [expr {$lead + $i * $window + 0.4e-9}]
        set fall [expr {$rise + 1e-9}]
        lappend taps [list $rise $fall]
        set extra [expr {[dict exists $odd $k] ? [dict get $odd $k] : 0}]
        set mux_rise [expr {$rise + (600 + $k + $extra) * 1e-12}]
        set mux_fall [expr {$k in $cut ? "" : $fall + (650 - $k + $extra) * 1e-12}]
        lappend mux [list $mux_rise $mux_fall]
        lappend out [list [expr {$mux_rise + 200e-12}] \
                [expr {$mux_fall eq "" ? "" : $mux_fall + 230e-12}]]
        if {$mux_fall eq ""} {
            break
        }
    }
    set tap_wave [pulses $taps]
    set signals {}
    for {set k 0} {$k < 64} {incr k} {
        lappend signals v(tap$k) $tap_wave
    }
    lappend signals v(mux_out) [pulses $mux] v(edge_out) [pulses $out]
    return [write_wave $name $stop $signals]
}

# Whole-circuit run: clk rises at 1, 6 and 11 ns, code 63 from 13.5 ns
proc whole_file {name out_rises {clk_rises {1e-9 6e-9 11e-9}}} {
    set clk [lmap rise $clk_rises {list $rise [expr {$rise + 2.5e-9}]}]
    set out [lmap rise $out_rises {list $rise [expr {$rise + 2.4e-9}]}]
    return [write_wave $name 25e-9 [list v(clk) [pulses $clk] v(edge_out) [pulses $out]]]
}

# Table with tap K at 50 + 100 K ps rising and 60 + step K ps falling in
# range a, twice that in range b; tree 600/580, launch 100/110, buffer 200/270
proc table_dict {{step 100}} {
    set table {}
    foreach range {a b} scale {1 2} {
        dict set table [list launch $range 0] {100 110}
        dict set table [list buffer $range 0] {200 270}
        for {set k 0} {$k < 64} {incr k} {
            dict set table [list tap $range $k] \
                    [list [expr {$scale * (50 + 100 * $k)}] [expr {$scale * (60 + $step * $k)}]]
            dict set table [list tree $range $k] {600 580}
        }
    }
    return $table
}

proc table_file {name} {
    set path [in_scratch $name]
    model::write_table $path [table_dict]
    return $path
}

# Copy a table with one line replaced, or deleted when text is empty
proc table_edit {name copy line text} {
    set lines [split [string trimright [slurp [in_scratch $name]] \n] \n]
    if {$text eq ""} {
        set lines [lreplace $lines $line $line]
    } else {
        lset lines $line $text
    }
    set channel [open [in_scratch $copy] w]
    puts $channel [join $lines \n]
    close $channel
    return [in_scratch $copy]
}

# Testbench output with code K of range a at 950 + 100 K ps
proc codes_text {{skip {}} {extra {}} {done 1}} {
    set lines {}
    foreach range {a b} {
        for {set k 0} {$k < 64} {incr k} {
            if {"$range $k" in $skip} {
                continue
            }
            set delay [expr {$range eq "a" ? 950 + 100 * $k : 1000 + 200 * $k}]
            lappend lines [format "code %s %d %.3f %.4f" $range $k $delay 50.0]
        }
    }
    lappend lines {*}$extra
    if {$done} {
        lappend lines "model_tb done"
    }
    return [join $lines \n]
}

proc round_list {values {digits 3}} {
    return [lmap value $values {format %.${digits}f $value}]
}

# Chain delays
test model-1.1 {chain: launch and tap delays of each edge} -setup {
    chain_file chain.txt
} -body {
    set chain [model::chain_delays [wave::load [in_scratch chain.txt]] 1.2]
    list [round_list [dict get $chain launch]] [round_list [dict get $chain tap 0]] \
            [round_list [dict get $chain tap 63]] [round_list [dict get $chain tap_edge]]
} -result {{180.000 200.000} {400.000 390.000} {6700.000 6690.000} {80.000 120.000}}

test model-1.2 {chain: a tap that never falls fails} -setup {
    chain_file chain_short.txt {} tap63
} -body {
    fails {model::chain_delays [wave::load [in_scratch chain_short.txt]] 1.2}
} -match glob -result {error: *chain_short.txt: tap63 does not fall after its rise at *}

test model-1.3 {chain: a missing tap fails} -setup {
    chain_file chain_drop.txt tap17
} -body {
    fails {model::chain_delays [wave::load [in_scratch chain_drop.txt]] 1.2}
} -match glob -result {error: *chain_drop.txt: no signal tap17 in the header}

test model-1.4 {chain: a garbled sample fails} -setup {
    chain_file chain.txt
    garble chain.txt chain_garbled.txt 40 5 1.2.3
} -body {
    fails {model::chain_delays [wave::load [in_scratch chain_garbled.txt]] 1.2}
} -match glob -result {error: *chain_garbled.txt: line 41, field 6: '1.2.3' is not a number}

test model-1.5 {chain: a row cut short fails} -setup {
    chain_file chain.txt
    set text [slurp [in_scratch chain.txt]]
    set channel [open [in_scratch chain_cut.txt] w]
    puts -nonewline $channel [string range $text 0 end-300]
    close $channel
} -body {
    fails {model::chain_delays [wave::load [in_scratch chain_cut.txt]] 1.2}
} -match glob -result {error: *chain_cut.txt: line * has * fields, the header has 67}

test model-1.6 {chain: the level follows the supply} -setup {
    chain_file chain.txt
} -body {
    fails {model::chain_delays [wave::load [in_scratch chain.txt]] 2.6}
} -match glob -result {error: *chain.txt: clk never rises through 1.3 V}

# Tree delays
set codes {0 1 2 4 8 16 32 63 21 42}
test model-2.1 {tree: rise and fall of each code run, mean buffer delays} -setup {
    tree_file tree.txt
} -body {
    set tree [model::tree_delays [wave::load [in_scratch tree.txt]] 1.2 1e-9 2.5e-9 $codes]
    list [lsort -integer [dict keys [dict get $tree tree]]] [round_list [dict get $tree tree 0]] \
            [round_list [dict get $tree tree 21]] [round_list [dict get $tree tree 63]] \
            [round_list [dict get $tree buffer]] [round_list [dict get $tree tap_edge]]
} -result {{0 1 2 4 8 16 21 32 42 63} {600.000 650.000} {621.000 629.000} {663.000 587.000} {200.000 230.000} {16.000 16.000}}

test model-2.2 {tree: a window without a mux_out fall fails} -setup {
    tree_file tree_cut.txt $codes 8
} -body {
    fails {model::tree_delays [wave::load [in_scratch tree_cut.txt]] 1.2 1e-9 2.5e-9 $codes}
} -match glob -result {error: *tree_cut.txt: no mux_out fall in order in the window of code 8}

test model-2.3 {tree: a run that ends early fails} -setup {
    tree_file tree_early.txt $codes {} 24e-9
} -body {
    fails {model::tree_delays [wave::load [in_scratch tree_early.txt]] 1.2 1e-9 2.5e-9 $codes}
} -match glob -result {error: *tree_early.txt: ends at 24 ns, before the window of code 42 closes}

test model-2.4 {tree: windows read in the order of the codes} -setup {
    tree_file tree_order.txt {0 2 1 8 4 32 16 63 42 21}
} -body {
    set tree [model::tree_delays [wave::load [in_scratch tree_order.txt]] 1.2 1e-9 2.5e-9 \
            {0 2 1 8 4 32 16 63 42 21}]
    list [round_list [dict get $tree tree 1]] [round_list [dict get $tree tree 2]] \
            [round_list [dict get $tree tree 42]]
} -result {{601.000 649.000} {602.000 648.000} {642.000 608.000}}

test model-2.5 {tree: a code run twice fails} -setup {
    tree_file tree_twice.txt {0 1 1}
} -body {
    fails {model::tree_delays [wave::load [in_scratch tree_twice.txt]] 1.2 1e-9 2.5e-9 {0 1 1}}
} -match glob -result {error: *tree_twice.txt: code 1 runs twice}

test model-2.6 {tree: every code as the sum of its levels} -setup {
    tree_file tree.txt
} -body {
    set tree [model::tree_all_codes [model::tree_delays [wave::load [in_scratch tree.txt]] \
            1.2 1e-9 2.5e-9 $codes]]
    list [dict size [dict get $tree tree]] [round_list [dict get $tree tree 5]] \
            [round_list [dict get $tree tree 62]] [round_list [dict get $tree check_ps]]
} -result {64 {605.000 645.000} {662.000 588.000} 0.000}

test model-2.7 {tree: a level that adds nothing on one edge is kept apart} -body {
    set measured [dict create 0 {600 650} 1 {610 650} 2 {600 630} 4 {600 650} \
            8 {600 650} 16 {600 650} 32 {600 650}]
    set tree [model::tree_all_codes [dict create tree $measured]]
    list [dict get $tree tree 3] [dict get $tree tree 1] [dict get $tree tree 63]
} -result {{610 630} {610 650} {610 630}}

test model-2.8 {tree: a check code off its sum fails, either way} -setup {
    tree_file tree_late.txt $codes {} 27e-9 {63 5.5}
    tree_file tree_soon.txt $codes {} 27e-9 {21 -5.5}
} -body {
    list [fails {model::tree_all_codes [model::tree_delays [wave::load [in_scratch tree_late.txt]] \
            1.2 1e-9 2.5e-9 $codes]}] \
            [fails {model::tree_all_codes [model::tree_delays [wave::load [in_scratch tree_soon.txt]] \
            1.2 1e-9 2.5e-9 $codes]}]
} -match glob -result {{error: tree run: code 63 rise delay 668.50 ps is 5.50 ps from the sum of its levels (663.00 ps)*} {error: tree run: code 21 rise delay 615.50 ps is 5.50 ps from *}}

test model-2.9 {tree: a check code within its bound passes with its own delay} -setup {
    tree_file tree_near.txt $codes {} 27e-9 {63 4.5}
} -body {
    set tree [model::tree_all_codes [model::tree_delays [wave::load [in_scratch tree_near.txt]] \
            1.2 1e-9 2.5e-9 $codes]]
    list [round_list [dict get $tree tree 63]] [round_list [dict get $tree check_ps]]
} -result {{667.500 591.500} 4.500}

test model-2.10 {tree: a missing level fails} -body {
    fails {model::tree_all_codes [dict create tree [dict create 0 {600 650} 1 {601 649} 2 {602 648} \
            4 {604 646} 8 {608 642} 32 {632 618}]]}
} -result {error: tree run: code 16 not run, cannot build the other codes}

test model-2.11 {tree: select levels at the start of each window} -body {
    list [model::select_points {0 1 2 3} 0 1.0 2.5 1.2] [model::select_points {0 1 2 3} 1 1.0 2.5 1.2] \
            [model::select_points {1 0} 0 1.0 2.0 1.2]
} -result {{0 0 3.5000n 0 3.6000n 1.2 6.0000n 1.2 6.1000n 0 8.5000n 0 8.6000n 1.2} {0 0 6.0000n 0 6.1000n 1.2} {0 1.2 3.0000n 1.2 3.1000n 0}}

# Table
test model-3.1 {table: written and read back} -body {
    set table [model::read_table [table_file table.txt]]
    list [dict size $table] [dict get $table {launch a 0}] [dict get $table {tap b 63}] \
            [dict get $table {buffer b 0}] [lindex [split [slurp [in_scratch table.txt]] \n] 1]
} -result {260 {100.0 110.0} {12700.0 12720.0} {200.0 270.0} {tap a 0 50.000 60.000}}

test model-3.2 {table: taps per period from the rise delays} -body {
    set table [table_dict 200]
    list [model::taps_per_period $table a 5000] [model::taps_per_period $table b 5000] \
            [model::taps_per_period $table a 10000]
} -result {50 25 63}

test model-3.3 {table: a missing record fails} -setup {
    table_file table.txt
    table_edit table.txt table_missing.txt 70 ""
} -body {
    fails {model::read_table [in_scratch table_missing.txt]}
} -match glob -result {error: *table_missing.txt: 259 of 260 records}

test model-3.4 {table: a repeated record fails} -setup {
    table_file table.txt
    table_edit table.txt table_repeated.txt 70 "tree a 3 600 580"
} -body {
    fails {model::read_table [in_scratch table_repeated.txt]}
} -match glob -result {error: *table_repeated.txt: line 71: tree a 3 repeated}

test model-3.5 {table: a garbled delay fails} -setup {
    table_file table.txt
    table_edit table.txt table_garbled.txt 5 "tap a 4 45O.000 860.000"
} -body {
    fails {model::read_table [in_scratch table_garbled.txt]}
} -match glob -result {error: *table_garbled.txt: line 6: rise delay must be a number, got '45O.000'}

test model-3.6 {table: a short line fails} -setup {
    table_file table.txt
    table_edit table.txt table_short.txt 5 "tap a 4 450.000"
} -body {
    fails {model::read_table [in_scratch table_short.txt]}
} -match glob -result {error: *table_short.txt: line 6 has 4 fields, expected 5}

test model-3.7 {table: an unknown range fails} -setup {
    table_file table.txt
    table_edit table.txt table_range.txt 0 "launch c 0 100 110"
} -body {
    fails {model::read_table [in_scratch table_range.txt]}
} -match glob -result {error: *table_range.txt: line 1: unknown range 'c'}

test model-3.8 {table: a tap index past 63 fails} -setup {
    table_file table.txt
    table_edit table.txt table_index.txt 64 "tap a 64 6450 12860"
} -body {
    fails {model::read_table [in_scratch table_index.txt]}
} -match glob -result {error: *table_index.txt: line 65: tap index 64 out of range}

test model-3.9 {table: a negative delay fails} -setup {
    table_file table.txt
    table_edit table.txt table_negative.txt 129 "buffer a 0 -200 270"
} -body {
    fails {model::read_table [in_scratch table_negative.txt]}
} -match glob -result {error: *table_negative.txt: line 130: delay not positive}

test model-3.10 {table: an empty file fails} -body {
    fails {model::read_table [file join $cases empty.txt]}
} -match glob -result {error: *empty.txt: 0 of 260 records}

# Model testbench output
test model-4.1 {codes: every code read, model span from range a} -body {
    set sweep [model::parse_codes [codes_text]]
    list [dict size $sweep] [dict get $sweep {a 0}] [dict get $sweep {b 63}] \
            [format %.3f [model::model_span $sweep]]
} -result {128 {950.0 50.0} {13600.0 50.0} 6.300}

test model-4.2 {codes: output cut short fails} -body {
    fails {model::parse_codes [codes_text {} {} 0]}
} -result {error: model testbench: no end line, the output is cut short}

test model-4.3 {codes: a fatal line fails} -body {
    fails {model::parse_codes [slurp [file join $cases model_tb_fatal.txt]]}
} -match glob -result {error: model testbench: unparsed line 3: 'FATAL: *'}

test model-4.4 {codes: a missing code fails} -body {
    fails {model::parse_codes [codes_text {{b 17}}]}
} -result {error: model testbench: range b code 17 missing}

test model-4.5 {codes: a repeated code fails} -body {
    fails {model::parse_codes [codes_text {} {{code a 5 1450.000 50.0000}}]}
} -result {error: model testbench: range a code 5 given twice}

test model-4.6 {codes: a garbled duty fails} -body {
    fails {model::parse_codes [codes_text {{a 9}} {{code a 9 1850.000 5O.0000}}]}
} -result {error: model testbench: unparsed line 128: 'code a 9 1850.000 5O.0000'}

# Worst duty in both orders
test model-5.1 {duty: lowest in range a, highest in range b} -body {
    model::duty_extremes {{a 0} {900 50.1} {a 5} {950 47.5} {b 60} {1000 52.25} {b 63} {990 50}}
} -result {47.5 a 5 52.25 b 60}

test model-5.2 {duty: the same extremes listed in the other order} -body {
    model::duty_extremes {{b 63} {990 50} {b 60} {1000 52.25} {a 5} {950 47.5} {a 0} {900 50.1}}
} -result {47.5 a 5 52.25 b 60}

test model-5.3 {duty: lowest in range b, highest in range a} -body {
    model::duty_extremes {{a 0} {900 53.5} {a 1} {950 50} {b 0} {1000 46.5} {b 1} {990 51}}
} -result {46.5 b 0 53.5 a 0}

# Whole-circuit span
test model-6.1 {whole: code 0 and code 63 edges of the third clk rise} -setup {
    whole_file whole.txt {2.4e-9 7.4e-9 12.4e-9 16.2e-9 21.1e-9}
} -body {
    format %.4f [model::whole_span [wave::load [in_scratch whole.txt]] 1.2 13.5e-9 9.2e-9]
} -result 8.7000

test model-6.2 {whole: no code-63 edge fails} -setup {
    whole_file whole_none.txt {2.4e-9 7.4e-9 12.4e-9}
} -body {
    fails {model::whole_span [wave::load [in_scratch whole_none.txt]] 1.2 13.5e-9 9.2e-9}
} -match glob -result {error: *whole_none.txt: no edge_out rise at code 63 after 13.5 ns}

test model-6.3 {whole: no code-0 edge fails} -setup {
    whole_file whole_late.txt {2.4e-9 7.4e-9 21.1e-9}
} -body {
    fails {model::whole_span [wave::load [in_scratch whole_late.txt]] 1.2 13.5e-9 9.2e-9}
} -match glob -result {error: *whole_late.txt: no edge_out rise at code 0 between the third clk rise and 13.5 ns}

test model-6.4 {whole: a missing clk edge fails} -setup {
    whole_file whole_clk.txt {2.4e-9 7.4e-9 12.4e-9 21.1e-9} {1e-9 6e-9}
} -body {
    fails {model::whole_span [wave::load [in_scratch whole_clk.txt]] 1.2 13.5e-9 9.2e-9}
} -match glob -result {error: *whole_clk.txt: clk rises 2 times, expected 3}

test model-6.5 {whole: a run that ends before the code-63 edge of the third clk rise fails} -setup {
    whole_file whole_short.txt {2.4e-9 7.4e-9 12.4e-9 16.2e-9}
} -body {
    fails {model::whole_span [wave::load [in_scratch whole_short.txt]] 1.2 13.5e-9 9.2e-9}
} -match glob -result {error: *whole_short.txt: last edge_out rise 16.2 ns is less than 9.2 ns after the third clk rise, the run ends too soon}

test model-6.6 {span error in both directions} -body {
    list [format %.4f [model::span_error 8.7 8.5]] [format %.4f [model::span_error 8.3 8.5]]
} -result {2.3529 2.3529}

test model-6.7 {span error of a zero span fails} -body {
    fails {model::span_error 8.7 0}
} -result {error: transistor span not positive (0 ns)}

# ngspice logs
test model-7.1 {log: a finished run passes} -body {
    model::check_log [file join $cases model_run.txt]
} -result {}

test model-7.2 {log: an error line fails} -body {
    fails {model::check_log [file join $cases model_run_error.txt]}
} -match glob -result {error: *model_run_error.txt: ngspice reports 'Error: unknown subckt: *'}

test model-7.3 {log: a step too small fails} -body {
    fails {model::check_log [file join $cases model_run_step.txt]}
} -match glob -result {error: *model_run_step.txt: ngspice reports 'doAnalyses: TRAN:  Timestep too small*'}

test model-7.4 {log: a run cut short fails} -body {
    fails {model::check_log [file join $cases model_run_cut.txt]}
} -match glob -result {error: *model_run_cut.txt: no analysis time, the run did not finish}

test model-7.5 {log: an unknown command fails} -body {
    fails {model::check_log [file join $cases model_run_command.txt]}
} -match glob -result {error: *model_run_command.txt: ngspice reports 'num_threads=1: no such command available in ngspice'}

test model-7.6 {log: a missing log fails} -body {
    fails {model::check_log [in_scratch no_such.log]}
} -match glob -result {error: *no_such.log: no such file}

# Bench set-up
test model-8.1 {bench: no header from signoff fails} -body {
    failure [run model {} [list SIGNOFF_HEADER "" SIGNOFF_NETLIST [file join $cases empty.txt]]]
} -result {error: SIGNOFF_HEADER is not set; run this bench through signoff}

test model-8.2 {bench: a header without the kit's MOS library fails} -body {
    failure [run model {} [list SIGNOFF_HEADER [file join $cases empty.txt] \
            SIGNOFF_NETLIST [file join $cases empty.txt]]]
} -match glob -result {error: *empty.txt: no .lib line of cornerMOSlv.lib, cannot find the kit}

# Model in Icarus
# Range a: the path is 100 + 50 + 100 K + 600 + 200 ps rising and 70 ps
# longer falling, so the duty is 51.4% at 200 MHz. Range b doubles the
# taps: 1000 + 200 K ps rising and 80 ps longer falling, 50.8% at 100 MHz.
proc icarus {table} {
    global root scratch
    set folder [file join $scratch icarus]
    file delete -force $folder
    file mkdir $folder
    file copy $table [file join $folder model_table.txt]
    exec iverilog -g2012 -Wall -o [file join $folder tb.vvp] \
            [file join $root model todtap.sv] [file join $root model todtap_model_tb.sv] 2>@1
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n tb.vvp 2>@1} output]
    cd $here
    return [list $status $output]
}

test model-9.1 {icarus: known delays and duties through the model} -body {
    lassign [icarus [table_file table.txt]] status output
    if {$status} {
        return "vvp failed: $output"
    }
    set sweep [model::parse_codes $output]
    list [round_list [dict get $sweep {a 0}] 2] [round_list [dict get $sweep {a 63}] 2] \
            [round_list [dict get $sweep {b 0}] 2] [round_list [dict get $sweep {b 10}] 2] \
            [format %.3f [model::model_span $sweep]]
} -result {{950.00 51.40} {7250.00 51.40} {1000.00 50.80} {3000.00 50.80} 6.300}

test model-9.2 {icarus: a garbled table stops the model} -setup {
    table_file table.txt
    table_edit table.txt table_garbled.txt 5 "tap a 4 45O.000 860.000"
} -body {
    lassign [icarus [in_scratch table_garbled.txt]] status output
    list $status [string match "*FATAL*model_table.txt line 6: expected five fields*" $output]
} -result {1 1}

finish
