# Jitter estimate of the delay line from noise spectra

source [file join [file dirname [file normalize [info script]]] wave.tcl]

set pi 3.14159265358979

# Dense integration grid, points per decade
set density 400

# Read a noise spectrum written by wrdata
# Returns a list of {frequency density} pairs, density in units per root Hz.
proc read_spectrum {name} {
    lassign [wave::read_text $name] path text
    wave::note "reading $path"
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] == 0} {
        wave::fail "$path: file is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 2 || [string tolower [lindex $header 0]] ne "frequency"} {
        wave::fail "$path: header is '[string trim [lindex $lines 0]]', expected 'frequency onoise_spectrum'"
    }
    set points {}
    set previous 0
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            wave::fail "$path: line $line_number has [llength $fields] fields, expected 2"
        }
        set frequency [wave::parse_number [lindex $fields 0] "$path: line $line_number: frequency"]
        set density [wave::parse_number [lindex $fields 1] "$path: line $line_number: noise density"]
        if {$frequency <= $previous} {
            wave::fail "$path: line $line_number: frequency does not increase"
        }
        if {$density < 0} {
            wave::fail "$path: line $line_number: noise density is negative"
        }
        set previous $frequency
        lappend points [list $frequency $density]
    }
    if {[llength $points] < 2} {
        wave::fail "$path: [llength $points] data row(s), at least 2 needed"
    }
    return $points
}

# Integrate a spectrum against a time window
# Returns the variance of the noise integrated over a window of duration
# window: the charge for a current, in C^2. The spectrum is interpolated
# log-log onto a dense grid. Above three times the inverse window the
# oscillating weight is replaced by its mean, and nothing is added beyond
# the last frequency.
proc window_variance {points window} {
    global pi density
    set total 0.0
    set last_frequency {}
    set last_value {}
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower f0 d0
        lassign $upper f1 d1
        set steps [expr {max(1, int(ceil(log10($f1 / $f0) * $density)))}]
        for {set step 0} {$step <= $steps} {incr step} {
            if {$step == 0 && $last_frequency ne ""} {
                continue
            }
            set share [expr {double($step) / $steps}]
            set frequency [expr {$f0 * pow($f1 / $f0, $share)}]
            if {$d0 > 0 && $d1 > 0} {
                set noise [expr {$d0 * pow($d1 / $d0, $share)}]
            } else {
                set noise [expr {$d0 + ($d1 - $d0) * $share}]
            }
            if {$frequency * $window < 3} {
                set weight [expr {pow(sin($pi * $frequency * $window) / ($pi * $frequency), 2)}]
            } else {
                set weight [expr {0.5 / pow($pi * $frequency, 2)}]
            }
            set value [expr {$noise * $noise * $weight}]
            if {$last_frequency ne ""} {
                set total [expr {$total + ($value + $last_value) / 2 * ($frequency - $last_frequency)}]
            }
            set last_frequency $frequency
            set last_value $value
        }
    }
    return $total
}

# Read the operating point that the bench printed
proc operating_point {name} {
    lassign [wave::read_text $name] path text
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(current_n_ua|current_p_ua|gm_n_us|gm_p_us)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values $key [wave::parse_number $value "$path: $key"]
        }
    }
    foreach key {current_n_ua current_p_ua gm_n_us gm_p_us} {
        if {![dict exists $values $key]} {
            wave::fail "$path: no '$key = ' line"
        }
        if {[dict get $values $key] <= 0} {
            wave::fail "$path: $key must be positive, got [dict get $values $key]"
        }
    }
    return $values
}

proc main {arguments} {
    lassign [wave::arguments $arguments {-flight_ns -transitions}] options files
    if {[llength $files] != 5} {
        wave::fail "usage: jitter.tcl -flight_ns NS -transitions N LOG NOISE_N NOISE_P NOISE_VBN NOISE_VBP"
    }
    foreach name {-flight_ns -transitions} {
        if {![dict exists $options $name]} {
            wave::fail "option $name is required"
        }
    }
    set flight [wave::parse_ns [dict get $options -flight_ns] "-flight_ns"]
    set transitions [wave::parse_count [dict get $options -transitions] "-transitions"]
    if {$flight <= 0 || $transitions < 2 || $transitions % 2} {
        wave::fail "-flight_ns must be positive and -transitions even and at least 2"
    }
    lassign $files log noise_n noise_p noise_vbn noise_vbp
    set point [operating_point $log]
    set current_n [expr {[dict get $point current_n_ua] * 1e-6}]
    set current_p [expr {[dict get $point current_p_ua] * 1e-6}]
    set gain_n [expr {[dict get $point gm_n_us] * 1e-6 / $current_n}]
    set gain_p [expr {[dict get $point gm_p_us] * 1e-6 / $current_p}]

    # add the cells' transitions in quadrature
    set transition [expr {$flight / $transitions}]
    set edge_n [expr {sqrt([window_variance [read_spectrum $noise_n] $transition]) / $current_n}]
    set edge_p [expr {sqrt([window_variance [read_spectrum $noise_p] $transition]) / $current_p}]
    set cells [expr {sqrt($transitions / 2 * ($edge_n * $edge_n + $edge_p * $edge_p))}]

    # add the rails' common shift linearly
    set average_n [expr {sqrt([window_variance [read_spectrum $noise_vbn] $flight]) / $flight}]
    set average_p [expr {sqrt([window_variance [read_spectrum $noise_vbp] $flight]) / $flight}]
    set bias [expr {$flight / 2 * ($gain_n * $average_n + $gain_p * $average_p)}]

    return [list \
        transition_n_fs [expr {$edge_n * 1e15}] \
        transition_p_fs [expr {$edge_p * 1e15}] \
        cells_jitter_ps [expr {$cells * 1e12}] \
        vbn_noise_uv [expr {$average_n * 1e6}] \
        vbp_noise_uv [expr {$average_p * 1e6}] \
        bias_jitter_ps [expr {$bias * 1e12}] \
        jitter_ps [expr {sqrt($cells * $cells + $bias * $bias) * 1e12}]]
}

wave::run main $argv
