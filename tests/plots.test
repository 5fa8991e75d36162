# Datasheet curves

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Taps with two rising edges, the second stepping by step_ps plus offsets
proc taps_file {name step_ps {offsets {}}} {
    set signals {}
    for {set k 0} {$k < 64} {incr k} {
        set offset [expr {[dict exists $offsets $k] ? [dict get $offsets $k] : 0}]
        lappend signals v(xdut.tap$k) [pulses [list \
            [list [expr {1e-9 + $k * 50e-12}] [expr {4.5e-9 + $k * 30e-12}]] \
            [list [expr {7e-9 + ($k * $step_ps + $offset) * 1e-12}] ""]]]
    }
    return [write_wave $name 21e-9 $signals]
}

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Run folder of one bench and corner, as sign-off leaves it
proc run_folder {bench corner vdd taps {extracted 1}} {
    global scratch
    set folder [file join $scratch spec $bench $corner]
    file mkdir $folder
    file copy -force [file join $scratch $taps] [file join $folder [string map {linearity taps} $bench].txt]
    put [file join $folder run.sp] "* run at $corner\n.param vdd=$vdd\n.include cells.spice"
    put [file join $folder cells.spice] [expr {$extracted
        ? "* The cells of bench $bench\n* delay_chain, extracted by the project"
        : "* The cells of bench $bench\n* delay_chain"}]
}

# A whole run: range A at tt and ff, range B at tt, a sample and a supply
# point that are left out, and the model at tt
proc spec_folder {{model model_codes.txt}} {
    global scratch cases
    file delete -force [file join $scratch spec] [file join $scratch doc] [file join $scratch data]
    run_folder linearity_a tt 1.2 [taps_file a_tt.txt 100 {20 40}]
    run_folder linearity_a ff 1.32 [taps_file a_ff.txt 80]
    run_folder linearity_a ff_sample_1 1.32 [taps_file a_sample.txt 80]
    run_folder linearity_a tt_vdd_1.08 1.08 [taps_file a_vdd.txt 80]
    run_folder linearity_b tt 1.2 [taps_file b_tt.txt 200] 0
    file mkdir [file join $scratch spec model tt]
    file copy [file join $cases $model] [file join $scratch spec model tt model_codes.txt]
    put [file join $scratch doc delay_chain.png] "layout image"
}

proc line_of {path code} {
    foreach line [split [slurp $path] \n] {
        if {[lindex $line 0] eq $code} {
            return $line
        }
    }
    return "no line for $code"
}

set options {-label "run of commit 0000000" -out doc -data data spec}

# Known answers
test plots-1.1 {tap tables, model table and images} -setup {
    spec_folder
} -body {
    set result [run plots $options]
    list [figures $result] \
        [line_of [file join $scratch data taps_a_tt.txt] 20] \
        [line_of [file join $scratch data taps_a_tt.txt] 21] \
        [line_of [file join $scratch data taps_a_ff.txt] 63] \
        [line_of [file join $scratch data taps_b_tt.txt] 63] \
        [line_of [file join $scratch data model_tt.txt] 10] \
        [lsort [lmap path [glob -directory [file join $scratch doc] *.png] {
            if {[file size $path] < 1000} continue
            file tail $path
        }]]
} -result {{plots 6} {20 2040.000 0.40000 0.40000} {21 2100.000 -0.40000 0.00000} {63 5040.000 0.00000 0.00000} {63 12600.000 0.00000 0.00000} {10 2312.5 49.80 3400.0 50.10} {delay_a.png delay_b.png delay_model.png duty_model.png linearity_a.png linearity_b.png}}

test plots-1.2 {titles carry the label and each curve's source} -setup {
    spec_folder
} -body {
    run plots $options
    set script [slurp [file join $scratch data plots.gp]]
    list [regexp {Range A, delay from code 0 at the taps\\nextracted chain, other blocks schematic, run of commit 0000000} $script] \
        [regexp {Range B, delay from code 0 at the taps\\nschematic, run of commit 0000000} $script] \
        [regexp {model, run of commit 0000000} $script] \
        [regexp {sample|vdd_1} $script]
} -result {1 1 1 0}

test plots-1.3 {a run without the model draws the tap curves only} -setup {
    spec_folder
    file delete -force [file join $scratch spec model]
} -body {
    set result [run plots {-label "run of commit 0000000" -out doc -data data -model 0 spec}]
    list [figures $result] [lsort [lmap path [glob -directory [file join $scratch doc] *.png] {
        if {[file size $path] < 1000} continue
        file tail $path
    }]]
} -result {{plots 4} {delay_a.png delay_b.png linearity_a.png linearity_b.png}}

# Bad inputs
test plots-2.1 {model table with the wrong first line} -setup {
    spec_folder model_codes.txt
    set path [file join $scratch spec model tt model_codes.txt]
    put $path [string map {"# range code delay_ps duty_pct" "# code range delay_ps duty_pct"} [slurp $path]]
} -body {
    failure [run plots $options]
} -match glob -result {error: *model_codes.txt: first line is '# code range delay_ps duty_pct', expected '# range code delay_ps duty_pct'}

test plots-2.2 {model table with a code missing} -setup {
    spec_folder
    set path [file join $scratch spec model tt model_codes.txt]
    put $path [join [lsearch -all -inline -not [split [slurp $path] \n] {b 17 *}] \n]
} -body {
    failure [run plots $options]
} -match glob -result {error: *model_codes.txt: no line for range b code 17}

test plots-2.3 {model table with a garbled duty} -setup {
    spec_folder
    set path [file join $scratch spec model tt model_codes.txt]
    put $path [string map {"a 5 1562.5 49.90" "a 5 1562.5 49.9O"} [slurp $path]]
} -body {
    failure [run plots $options]
} -match glob -result {error: *model_codes.txt: line 7: duty must be a number, got '49.9O'}

test plots-2.4 {model table with a code twice} -setup {
    spec_folder
    set path [file join $scratch spec model tt model_codes.txt]
    put $path "[string trimright [slurp $path] \n]\na 3 1262.5 49.94"
} -body {
    failure [run plots $options]
} -match glob -result {error: *model_codes.txt: line 130: range a code 3 appears twice}

test plots-2.5 {model table with a third range} -setup {
    spec_folder
    set path [file join $scratch spec model tt model_codes.txt]
    put $path [string map {"b 0 900.0 50.00" "c 0 900.0 50.00"} [slurp $path]]
} -body {
    failure [run plots $options]
} -match glob -result {error: *model_codes.txt: line 66: range 'c' is not a or b}

test plots-2.6 {no model folder} -setup {
    spec_folder
    file delete -force [file join $scratch spec model]
} -body {
    failure [run plots $options]
} -match glob -result {error: *spec/model: no such folder}

test plots-2.7 {a run without its deck} -setup {
    spec_folder
    file delete [file join $scratch spec linearity_b tt run.sp]
} -body {
    failure [run plots $options]
} -match glob -result {error: *linearity_b/tt/run.sp: no such file}

test plots-2.8 {a taps file without a tap} -setup {
    spec_folder
    set path [file join $scratch spec linearity_a ff taps_a.txt]
    put $path [string map {v(xdut.tap40) v(xdut.other)} [slurp $path]]
} -body {
    failure [run plots $options]
} -match glob -result {error: linearity.tcl on *taps_a.txt failed: error: *no signal tap40 in the header}

test plots-2.9 {no layout image} -setup {
    spec_folder
    file delete [file join $scratch doc delay_chain.png]
} -body {
    failure [run plots $options]
} -match glob -result {error: *delay_chain.png: no layout image, make layout-png first}

test plots-2.10 {gnuplot not found} -setup {
    spec_folder
} -body {
    failure [run plots $options [list PATH [file join $scratch nowhere]]]
} -match glob -result {error: gnuplot *plots.gp failed: *}

test plots-2.11 {-model takes only 0 or 1} -body {
    failure [run plots {-label x -model no spec}]
} -result {error: -model takes 0 or 1, not 'no'}

test plots-2.12 {no label} -body {
    failure [run plots {-out doc spec}]
} -match glob -result {error: usage: plots.tcl *}

finish
