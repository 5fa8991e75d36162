# Datasheet curves from a sign-off run

source [file join [file dirname [file normalize [info script]]] wave.tcl]

set scripts [file dirname [file normalize [info script]]]
set corner_order {tt ss ff ss_cold}

# List a bench's corner folders, without supply points or mismatch samples
proc corners {folder} {
    global corner_order
    if {![file isdirectory $folder]} {
        wave::fail "$folder: no such folder"
    }
    set found [lmap path [glob -nocomplain -type d -directory $folder *] {
        set name [file tail $path]
        if {![regexp {^[a-z]+(_[a-z]+)*$} $name]} continue
        set name
    }]
    if {[llength $found] == 0} {
        wave::fail "$folder: no corner folders"
    }
    set ordered {}
    foreach name $corner_order {
        if {$name in $found} {
            lappend ordered $name
        }
    }
    set others {}
    foreach name [lsort $found] {
        if {$name ni $corner_order} {
            lappend others $name
        }
    }
    return [concat $ordered $others]
}

# Read the supply of a run from its deck
proc run_vdd {folder} {
    lassign [wave::read_text [file join $folder run.sp]] path text
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> value]} {
        wave::fail "$path: no '.param vdd=' line"
    }
    return [wave::parse_number $value "$path: vdd"]
}

# Name the netlist a run simulated
proc run_source {folder} {
    lassign [wave::read_text [file join $folder cells.spice]] path text
    if {[regexp -line {^\* delay_chain, extracted} $text]} {
        return "extracted chain, other blocks schematic"
    }
    return "schematic"
}

# Take every code's delay, DNL and INL at the taps of one run
# The procedures of linearity.tcl give the tap times, so the curves match the
# figures of the run.
proc tap_codes {folder taps data} {
    global scripts
    set vdd [run_vdd $folder]
    set result [file join $data codes.txt]
    file delete $result
    if {[catch {
        exec [info nameofexecutable] [file join $scripts linearity.tcl] -vdd $vdd -edge 2 \
            -codes $result [file join $folder $taps] 2>@1
    } message]} {
        set reason [lsearch -inline [split $message \n] error:*]
        wave::fail "linearity.tcl on [file join $folder $taps] failed: [expr {$reason eq "" ? $message : $reason}]"
    }
    lassign [wave::read_text $result] path text
    set rows {}
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    if {[llength $rows] != 64} {
        wave::fail "$path: [llength $rows] codes, 64 expected"
    }
    return $rows
}

# Read the model's per-code table
# Returns a dict of range and code to {delay_ps duty_pct}, as written.
proc model_codes {name} {
    lassign [wave::read_text $name] path text
    wave::note "reading $path"
    set lines [split [string trimright $text \n] \n]
    if {[join [regexp -all -inline {\S+} [lindex $lines 0]] " "] ne "# range code delay_ps duty_pct"} {
        wave::fail "$path: first line is '[lindex $lines 0]', expected '# range code delay_ps duty_pct'"
    }
    set table [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            wave::fail "$path: line $line_number has [llength $fields] fields, expected 'range code delay_ps duty_pct'"
        }
        lassign $fields range code delay duty
        if {$range ni {a b}} {
            wave::fail "$path: line $line_number: range '$range' is not a or b"
        }
        set code [wave::parse_count $code "$path: line $line_number: code"]
        wave::parse_number $delay "$path: line $line_number: delay"
        set value [wave::parse_number $duty "$path: line $line_number: duty"]
        if {$code > 63} {
            wave::fail "$path: line $line_number: code $code is out of range 0 to 63"
        }
        if {$value <= 0 || $value >= 100} {
            wave::fail "$path: line $line_number: duty $duty % is not between 0 and 100"
        }
        if {[dict exists $table $range $code]} {
            wave::fail "$path: line $line_number: range $range code $code appears twice"
        }
        dict set table $range $code [list $delay $duty]
    }
    foreach range {a b} {
        for {set code 0} {$code < 64} {incr code} {
            if {![dict exists $table $range $code]} {
                wave::fail "$path: no line for range $range code $code"
            }
        }
    }
    return $table
}

proc write_file {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Quote a string for gnuplot
proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

proc main {arguments} {
    global corner_order
    lassign [wave::arguments $arguments {-label -out -data -model}] options positional
    if {[llength $positional] != 1 || ![dict exists $options -label]} {
        wave::fail "usage: plots.tcl -label TEXT \[-out DIR\] \[-data DIR\] \[-model 0|1\] SPEC_FOLDER"
    }
    set with_model 1
    if {[dict exists $options -model]} {
        set with_model [dict get $options -model]
        if {$with_model ni {0 1}} {
            wave::fail "-model takes 0 or 1, not '$with_model'"
        }
    }
    set label [dict get $options -label]
    set spec [wave::input_path [lindex $positional 0]]
    set out [wave::input_path [expr {[dict exists $options -out] ? [dict get $options -out] : "doc"}]]
    set data [wave::input_path [expr {[dict exists $options -data] ? [dict get $options -data] : "build/plots"}]]
    if {![file isdirectory $out]} {
        wave::fail "$out: no such folder"
    }
    if {![file exists [file join $out delay_chain.png]]} {
        wave::fail "[file join $out delay_chain.png]: no layout image, make layout-png first"
    }
    file mkdir $data
    set commands {}

    # write the tap-node tables of both ranges
    foreach range {a b} {
        set folder [file join $spec linearity_$range]
        set series {}
        set sources {}
        foreach corner [corners $folder] {
            set run [file join $folder $corner]
            set rows [tap_codes $run taps_$range.txt $data]
            set table [file join $data taps_${range}_$corner.txt]
            write_file $table [concat [list "# code delay_ps dnl_lsb inl_lsb"] [lmap row $rows {join $row " "}]]
            lappend series $corner $table
            lappend sources [run_source $run]
        }
        set source [join [lsort -unique $sources] "; "]
        set upper [string toupper $range]

        # delay from code 0
        lappend commands "set output [quoted [file join $out delay_$range.png]]" \
            "set title [quoted "Range $upper, delay from code 0 at the taps\n$source, $label"]" \
            "set xlabel \"code\"" "set ylabel \"delay from code 0 (ns)\"" "set key outside right" \
            "plot [join [lmap {corner table} $series {
                format {%s using 1:($2/1000) with lines title %s} [quoted $table] [quoted $corner]
            }] {, }]"

        # DNL and INL
        lappend commands "set output [quoted [file join $out linearity_$range.png]]" \
            "set multiplot layout 2,1 title [quoted "Range $upper, DNL and INL at the taps\n$source, $label"]" \
            "set title \"\"" "set xlabel \"\"" "set ylabel \"DNL (LSB)\"" "set key outside right" \
            "plot [join [lmap {corner table} $series {
                format {%s using 1:3 with lines title %s} [quoted $table] [quoted $corner]
            }] {, }]" \
            "set xlabel \"code\"" "set ylabel \"INL (LSB)\"" \
            "plot [join [lmap {corner table} $series {
                format {%s using 1:4 with lines title %s} [quoted $table] [quoted $corner]
            }] {, }]" \
            "unset multiplot"
    }

    # write the model's tables, unless a run without the model is drawn
    set pictures [list delay_a delay_b linearity_a linearity_b]
    if {$with_model} {
        set folder [file join $spec model]
        set delay_series {}
        set duty_series {}
        foreach corner [corners $folder] {
            set model [model_codes [file join $folder $corner model_codes.txt]]
            set table [file join $data model_$corner.txt]
            set lines [list "# code delay_a_ps duty_a_pct delay_b_ps duty_b_pct"]
            for {set code 0} {$code < 64} {incr code} {
                lappend lines [join [concat $code [dict get $model a $code] [dict get $model b $code]] " "]
            }
            write_file $table $lines
            foreach range {a b} column {2 4} {
                set title "[string toupper $range] $corner"
                lappend delay_series [format {%s using 1:($%d/1000) with lines title %s} [quoted $table] $column [quoted $title]]
                lappend duty_series [format {%s using 1:%d with lines title %s} [quoted $table] [expr {$column + 1}] [quoted $title]]
            }
        }
        lappend commands "set output [quoted [file join $out duty_model.png]]" \
            "set title [quoted "Duty cycle of edge_out for a 50% clock\nmodel, $label"]" \
            "set xlabel \"code\"" "set ylabel \"duty cycle (%)\"" "set key outside right" \
            "plot [join $duty_series {, }]" \
            "set output [quoted [file join $out delay_model.png]]" \
            "set title [quoted "Delay from clk to edge_out\nmodel, $label"]" \
            "set ylabel \"delay (ns)\"" \
            "plot [join $delay_series {, }]"
        lappend pictures duty_model delay_model
    }

    # draw
    set script [file join $data plots.gp]
    write_file $script [concat \
        [list "set terminal pngcairo size 640,420 font \"Sans,9\" noenhanced" "set grid" {set xrange [0:63]}] $commands]
    if {[catch {exec gnuplot $script 2>@1} message]} {
        wave::fail "gnuplot $script failed: $message"
    }
    foreach picture $pictures {
        set path [file join $out $picture.png]
        if {![file exists $path] || [file size $path] == 0} {
            wave::fail "$path: gnuplot wrote no image"
        }
        wave::note "wrote $path"
    }
    return [list plots [llength $pictures]]
}

wave::run main $argv
