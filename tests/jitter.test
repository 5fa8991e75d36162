# Jitter estimate from noise spectra

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Flat spectrum from 1 kHz to 100 GHz, ten points a decade
proc spectrum_file {name density {header {frequency onoise_spectrum}}} {
    global scratch
    set lines [list " [join $header {  }]"]
    for {set k 0} {$k <= 80} {incr k} {
        lappend lines [format " %.10e  %.10e" [expr {1e3 * pow(10, $k / 10.0)}] $density]
    }
    set channel [open [file join $scratch $name] w]
    puts $channel [join $lines \n]
    close $channel
    return $name
}

proc log_file {name {lines {}}} {
    global scratch
    if {$lines eq ""} {
        set lines {{current_n_ua = 160} {current_p_ua = 80} {gm_n_us = 1440} {gm_p_us = 1440}}
    }
    set channel [open [file join $scratch $name] w]
    puts $channel "Doing analysis at TEMP = 27.000000\n[join $lines \n]\nrusage"
    close $channel
    return $name
}

# Compare figures within a relative tolerance
proc near {result expected tolerance} {
    set figures [figures $result]
    if {[catch {dict size $figures}] || ![dict exists $figures jitter_ps]} {
        return $figures
    }
    set wrong {}
    dict for {name value} $expected {
        set got [dict get $figures $name]
        if {abs($got - $value) > $tolerance * abs($value)} {
            lappend wrong "$name $got, expected $value"
        }
    }
    return [expr {$wrong eq "" ? "ok" : [join $wrong {; }]}]
}

# White current noise S over a window t gives a charge variance S t / 2.
# N: 2e-23 A^2/Hz, 70 ps, 160 uA gives 165.4 fs. P: 8e-23 A^2/Hz at 80 uA
# gives 661.4 fs. 66 of each: 5.589 ps. White rail noise S averaged over
# the flight time T has the variance S / (2 T): 1e-16 V^2/Hz over 9.24 ns
# gives 73.56 uV, times 4.62 ns and 9 per volt, 3.059 ps; 4e-16 at 18 per
# volt gives 12.24 ps. The band ends at 100 GHz, which takes 1.5% off the
# charge variance at 70 ps and 3% at 35 ps.
set inputs [list [log_file op.log] [spectrum_file n.txt 4.4721e-12] [spectrum_file p.txt 8.9443e-12] \
    [spectrum_file vbn.txt 1e-8] [spectrum_file vbp.txt 2e-8]]
set options {-flight_ns 9.24 -transitions 132}

test jitter-1.1 {white noise} -body {
    near [run jitter [concat $options $inputs]] {transition_n_fs 164.2 transition_p_fs 656.6
        cells_jitter_ps 5.548 vbn_noise_uv 73.56 vbp_noise_uv 147.1 bias_jitter_ps 15.30 jitter_ps 16.28} 0.01
} -result ok

test jitter-1.2 {rail files swapped move the bias share} -body {
    near [run jitter [concat $options [lrange $inputs 0 2] vbp.txt vbn.txt]] \
        {vbn_noise_uv 147.1 vbp_noise_uv 73.56 bias_jitter_ps 12.24} 0.01
} -result ok

test jitter-1.3 {twice the transitions over the same flight} -body {
    near [run jitter [concat {-flight_ns 9.24 -transitions 264} $inputs]] \
        {transition_n_fs 115.25 cells_jitter_ps 5.459 bias_jitter_ps 15.30} 0.01
} -result ok

test jitter-1.4 {a quieter NMOS device} -setup {
    spectrum_file quiet.txt 2.2361e-12
} -body {
    near [run jitter [concat $options op.log quiet.txt [lrange $inputs 2 end]]] \
        {transition_n_fs 82.1 cells_jitter_ps 5.376} 0.01
} -result ok

# Bad inputs
test jitter-2.1 {missing spectrum} -body {
    failure [run jitter [concat $options [lreplace $inputs 2 2 absent.txt]]]
} -match glob -result {error: *absent.txt: no such file}

test jitter-2.2 {garbled density} -setup {
    spectrum_file garbled.txt 4.4721e-12
    garble garbled.txt garbled_copy.txt 5 1 4.4e-12x
} -body {
    failure [run jitter [concat $options [lreplace $inputs 1 1 garbled_copy.txt]]]
} -match glob -result {error: *garbled_copy.txt: line 6: noise density must be a number, got '4.4e-12x'}

test jitter-2.3 {a time axis in place of frequency} -setup {
    spectrum_file time.txt 4.4721e-12 {time onoise_spectrum}
} -body {
    failure [run jitter [concat $options [lreplace $inputs 1 1 time.txt]]]
} -match glob -result {error: *time.txt: header is 'time  onoise_spectrum', expected 'frequency onoise_spectrum'}

test jitter-2.4 {operating point line missing} -setup {
    log_file short.log {{current_n_ua = 160} {current_p_ua = 80} {gm_n_us = 1440}}
} -body {
    failure [run jitter [concat $options short.log [lrange $inputs 1 end]]]
} -match glob -result {error: *short.log: no 'gm_p_us = ' line}

test jitter-2.5 {odd transition count} -body {
    failure [run jitter [concat {-flight_ns 9.24 -transitions 131} $inputs]]
} -result {error: -flight_ns must be positive and -transitions even and at least 2}

test jitter-2.6 {a file left out} -body {
    failure [run jitter [concat $options [lrange $inputs 0 3]]]
} -match glob -result {error: usage: jitter.tcl *}

test jitter-2.7 {empty spectrum} -body {
    failure [run jitter [concat $options [lreplace $inputs 1 1 [file join $cases empty.txt]]]]
} -match glob -result {error: *empty.txt: file is empty}

finish
