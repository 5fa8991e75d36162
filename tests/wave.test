# Waveform reader and helpers

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts wave.tcl]

# Signal names
test wave-1.1 {names lose v( ), instance prefixes and case} -body {
    list [wave::key v(xdut.tap17)] [wave::key V(TAP3)] [wave::key mux_out] [wave::key v(xa.xb.launch)]
} -result {tap17 tap3 mux_out launch}

test wave-1.2 {a signal is found by its last name only} -setup {
    write_wave names.txt 1e-9 [list v(xdut.tap17) [level 0.5] v(tap1) [level 0.25] v(xdut.tap170) [level 0.75]]
} -body {
    set wave [wave::load [file join $scratch names.txt]]
    list [lindex [wave::signal $wave tap17] 0] [lindex [wave::signal $wave tap1] 0] [wave::has $wave tap2]
} -result {5.00000000e-01 2.50000000e-01 0}

test wave-1.3 {two signals with the same last name are refused} -setup {
    write_wave twins.txt 1e-9 [list v(xa.launch) [level 0.5] v(xb.launch) [level 0.25]]
} -body {
    wave::signal [wave::load [file join $scratch twins.txt]] launch
} -returnCodes error -match glob -result {*signal launch is ambiguous (v(xa.launch), v(xb.launch))}

test wave-1.4 {a missing signal is named in the error} -setup {
    write_wave names.txt 1e-9 [list v(a) [level 0.5]]
} -body {
    wave::signal [wave::load [file join $scratch names.txt]] tap5
} -returnCodes error -match glob -result {*no signal tap5 in the header}

test wave-1.5 {time is never a signal} -setup {
    write_wave names.txt 1e-9 [list v(a) [level 0.5]]
} -body {
    wave::has [wave::load [file join $scratch names.txt]] time
} -result 0

# Crossings
test wave-2.1 {crossings are interpolated between samples} -body {
    lmap time [concat {*}[wave::crossings {0 1 2 3 4} {0 0.4 1.0 0.2 0} 0.6]] {format %.6f $time}
} -result {1.333333 2.500000}

test wave-2.2 {a sample at the level counts as above it} -body {
    wave::crossings {0 1 2 3} {0 0.6 0.6 0} 0.6
} -result {1.0 2.0}

test wave-2.3 {a signal that starts high falls first} -body {
    wave::crossings {0 1 2 3} {1 1 0 1} 0.5
} -result {2.5 1.5}

test wave-2.4 {rises and falls are kept apart} -body {
    list [wave::rises {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5] [wave::falls {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5]
} -result {{0.5 2.5 4.5} {1.5 3.5}}

# Transitions
test wave-3.1 {10 to 90% times of a rise and a fall} -body {
    lmap item [wave::transitions {0 1 2 3 5 6} {0 0 1 1 0 0} 0.1 0.9] {
        lassign $item direction start stop
        format "%s %.3f" $direction [expr {$stop - $start}]
    }
} -result {{rise 0.800} {fall 1.600}}

test wave-3.2 {a swing that turns back is no transition} -body {
    lmap item [wave::transitions {0 1 2 3 4 5 6} {0 0.5 0 0 1 1 0.5} 0.1 0.9] {
        lassign $item direction start stop
        format "%s %.3f" $direction [expr {$stop - $start}]
    }
} -result {{rise 0.800}}

# Values
test wave-4.1 {value between samples} -body {
    wave::value_at {0 1 2} {0 1 3} 1.25
} -result 1.5

test wave-4.2 {value at the last sample} -body {
    wave::value_at {0 1 2} {0 1 3} 2
} -result 3

test wave-4.3 {value outside the waveform} -body {
    wave::value_at {0 1 2} {0 1 3} 2.5
} -returnCodes error -match glob -result {*outside the waveform*}

# Numbers and arguments
test wave-5.1 {figures print as plain decimals} -body {
    lmap value {0.4 1e-7 5 123456789.0 -12.5 0.40000000000000036} {wave::format_number $value}
} -result {0.4 0.0000001 5 123456789 -12.5 0.4}

test wave-5.2 {options and positional arguments} -body {
    wave::arguments {-vdd 1.2 taps.txt -edge 3 other.txt} {-vdd -edge}
} -result {{-vdd 1.2 -edge 3} {taps.txt other.txt}}

test wave-5.3 {unknown option} -body {
    wave::arguments {-vdd 1.2 -egde 3 taps.txt} {-vdd -edge}
} -returnCodes error -result {unknown option -egde (known: -vdd, -edge)}

test wave-5.4 {option without a value} -body {
    wave::arguments {taps.txt -vdd} {-vdd}
} -returnCodes error -result {option -vdd needs a value}

test wave-5.5 {windows in seconds} -body {
    lmap window [wave::windows {32:10:40.5 0:1e1:20}] {
        lassign $window code start stop
        format "%d %.3f %.3f" $code [expr {$start * 1e9}] [expr {$stop * 1e9}]
    }
} -result {{32 10.000 40.500} {0 10.000 20.000}}

test wave-5.6 {malformed windows} -body {
    lmap window {32:10 x:1:2 3:5:4 1:a:2 7:1:2,7:1:3} {
        catch {wave::windows [split $window ,]} message
        set message
    }
} -result {{window '32:10' is not CODE:START_NS:STOP_NS} {code of window 'x:1:2' must be a whole number, got 'x'} {window '3:5:4' ends before it starts} {start of window '1:a:2' must be a number, got 'a'} {code 7 has more than one window}}

test wave-5.7 {a leading zero is not read as octal} -body {
    list [wave::parse_count 032 code] [catch {wave::parse_number 010 value} message] $message
} -result {32 1 {value must be a number, got '010'}}

# Supply
test wave-6.1 {-vdd wins over SIGNOFF_VDD} -setup {
    set env(SIGNOFF_VDD) 2.4
} -body {
    wave::vdd {-vdd 1.08}
} -cleanup {
    unset env(SIGNOFF_VDD)
} -result 1.08

test wave-6.2 {SIGNOFF_VDD when -vdd is not given} -setup {
    set env(SIGNOFF_VDD) 1.32
} -body {
    wave::vdd {}
} -cleanup {
    unset env(SIGNOFF_VDD)
} -result 1.32

test wave-6.3 {no supply at all} -setup {
    unset -nocomplain env(SIGNOFF_VDD)
} -body {
    wave::vdd {}
} -returnCodes error -result {no supply given: pass -vdd V or set SIGNOFF_VDD}

test wave-6.4 {a supply that is not positive} -body {
    wave::vdd {-vdd -1.2}
} -returnCodes error -result {supply must be positive, got -1.2 V}

# Bad files through every script
# The files in tests/cases are written by hand, each with one defect.
set script_arguments {
    linearity {-vdd 1.2 FILE}
    duty {FILE 0:0:1}
    function {FILE 0:0:1}
    calib {-period_ns 5 FILE}
    settle {-band_mv 5 FILE 0 1}
}
set bad_files {
    empty.txt {*empty.txt: file is empty}
    blank.txt {*blank.txt: file is empty}
    no_header.txt {*no_header.txt: line 1 holds numbers, the header of signal names is missing}
    no_time.txt {*no_time.txt: first column is 'v(a)', not time}
    non_numeric.txt {*non_numeric.txt: line 4, field 2: '1.0000000Oe-01' is not a number}
    nan_field.txt {*nan_field.txt: line 3, field 2: 'nan' is not a number}
    truncated.txt {*truncated.txt: line 4, field 3: '0.00000000e' is not a number}
    short_row.txt {*short_row.txt: line 4 has 2 fields, the header has 3}
    long_row.txt {*long_row.txt: line 3 has 4 fields, the header has 3}
    one_row.txt {*one_row.txt: 1 data row(s), at least 2 needed}
    time_backwards.txt {*time_backwards.txt: time does not increase at data row 3*}
    time_repeated.txt {*time_repeated.txt: time does not increase at data row 3*}
    missing.txt {*missing.txt: no such file}
}
foreach {script arguments} $script_arguments {
    foreach {file message} $bad_files {
        test wave-7.$script.$file "$script refuses $file" -body {
            failure [run $script [string map [list FILE [file join $cases $file]] $arguments]]
        } -match glob -result "error: $message"
    }
}

# Run folder
test wave-8.1 {relative paths resolve against SIGNOFF_DIR} -body {
    failure [run duty {short_row.txt 0:0:1} [list SIGNOFF_DIR $cases]]
} -result "error: [file join $cases short_row.txt]: line 4 has 2 fields, the header has 3"

test wave-8.2 {relative paths resolve against the current folder without SIGNOFF_DIR} -setup {
    set here [pwd]
    cd $cases
} -body {
    failure [run duty {short_row.txt 0:0:1} {SIGNOFF_DIR ""}]
} -cleanup {
    cd $here
} -result "error: short_row.txt: line 4 has 2 fields, the header has 3"

test wave-8.3 {a folder is not a waveform} -body {
    failure [run duty [list $cases 0:0:1]]
} -result "error: $cases: not a regular file"

finish
