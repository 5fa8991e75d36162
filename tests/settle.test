# Bias settling

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Bias rails after power-up at 0 ns and range toggles at 100 and 200 ns
# Ramps are linear and the file is sampled every 0.5 ns, so every band
# crossing is exact. recovery is the time in ns at which vbp is back at
# 0.70 V after its undershoot in the last segment.
proc bias_file {name {recovery 207} {signals {vbn vbp}}} {
    set ns 1e-9
    set grid {}
    for {set step 0} {$step <= 600} {incr step} {
        lappend grid [expr {$step * 0.5 * $ns}]
    }
    set vbn [list 0.0 0.0 [expr {20 * $ns}] 0.5 \
        [expr {100 * $ns}] 0.5 [expr {110 * $ns}] 0.45 \
        [expr {200 * $ns}] 0.45 [expr {204 * $ns}] 0.5]
    set vbp [list 0.0 1.2 [expr {30 * $ns}] 0.7 \
        [expr {100 * $ns}] 0.7 [expr {102 * $ns}] 0.76 [expr {104 * $ns}] 0.75 \
        [expr {200 * $ns}] 0.75 [expr {205 * $ns}] 0.69 [expr {$recovery * $ns}] 0.70]
    set list {}
    foreach signal $signals {
        lappend list v(xbias.$signal) [set $signal]
    }
    return [write_wave $name [expr {300 * $ns}] $list $grid]
}

set finals {vbn_1_v 0.5 vbp_1_v 0.7 vbn_2_v 0.45 vbp_2_v 0.75 vbn_3_v 0.5 vbp_3_v 0.7}

# Known answers
# Segment 1 settles on vbp after 29.7 ns, segment 2 on vbn after 9 ns
# (vbp overshoots and is back inside after 3 ns), segment 3 on vbp after
# its undershoot.
test settle-1.1 {worst toggle first} -setup {
    bias_file bias.txt
} -body {
    figures [run settle {-band_mv 5 bias.txt 0 100 200}]
} -match figures -result [concat {settle_1_ns 29.7 settle_2_ns 9 settle_3_ns 6 settle_max_ns 9} $finals]

test settle-1.2 {worst toggle last} -setup {
    bias_file slow.txt 225
} -body {
    figures [run settle {-band_mv 5 slow.txt 0 100 200}]
} -match figures -result [concat {settle_1_ns 29.7 settle_2_ns 9 settle_3_ns 15 settle_max_ns 15} $finals]

test settle-1.3 {a wide band leaves only the power-up} -setup {
    bias_file bias.txt
} -body {
    figures [run settle {-band_mv 100 bias.txt 0 100 200}]
} -match figures -result [concat {settle_1_ns 24 settle_2_ns 0 settle_3_ns 0 settle_max_ns 0} $finals]

test settle-1.4 {final values are taken at the next event} -setup {
    bias_file bias.txt
} -body {
    figures [run settle {-band_mv 5 bias.txt 0 100 150}]
} -match figures -result {settle_1_ns 29.7 settle_2_ns 9 settle_3_ns 56 settle_max_ns 56 vbn_1_v 0.5 vbp_1_v 0.7 vbn_2_v 0.45 vbp_2_v 0.75 vbn_3_v 0.5 vbp_3_v 0.7}

test settle-1.5 {the last segment runs to the end of the file} -setup {
    bias_file bias.txt
} -body {
    figures [run settle {-band_mv 5 bias.txt 0 100}]
} -match figures -result {settle_1_ns 29.7 settle_2_ns 106 settle_max_ns 106 vbn_1_v 0.5 vbp_1_v 0.7 vbn_2_v 0.5 vbp_2_v 0.7}

test settle-1.6 {no supply is needed} -setup {
    bias_file bias.txt
} -body {
    figures [run settle {-band_mv 5 bias.txt 0 100 200} {SIGNOFF_VDD ""}]
} -match figures -result [concat {settle_1_ns 29.7 settle_2_ns 9 settle_3_ns 6 settle_max_ns 9} $finals]

# Bad inputs
test settle-2.1 {segment shorter than 10 samples} -setup {
    bias_file bias.txt
} -body {
    failure [run settle {-band_mv 5 bias.txt 0 100 103}]
} -match glob -result {error: *bias.txt: segment 2 (100 ns to 103 ns) holds 7 samples, at least 10 needed}

test settle-2.2 {event times out of order} -body {
    failure [run settle {-band_mv 5 bias.txt 0 200 100}]
} -result {error: event times must increase, got 100 ns after 200 ns}

test settle-2.3 {event at the end of the file} -setup {
    bias_file bias.txt
} -body {
    failure [run settle {-band_mv 5 bias.txt 0 100 300}]
} -match glob -result {error: *bias.txt: event times must lie inside the waveform (0 ns to 300 ns)}

test settle-2.4 {power-up alone has no toggle} -setup {
    bias_file bias.txt
} -body {
    failure [run settle {-band_mv 5 bias.txt 0}]
} -match glob -result {error: usage: settle.tcl *}

test settle-2.5 {no band} -body {
    failure [run settle {bias.txt 0 100}]
} -match glob -result {error: usage: settle.tcl *}

test settle-2.6 {band that is not positive} -body {
    failure [run settle {-band_mv 0 bias.txt 0 100}]
} -result {error: -band_mv must be positive}

test settle-2.7 {missing vbp} -setup {
    bias_file vbn_only.txt 207 vbn
} -body {
    failure [run settle {-band_mv 5 vbn_only.txt 0 100 200}]
} -match glob -result {error: *vbn_only.txt: no signal vbp in the header}

test settle-2.8 {missing file} -body {
    failure [run settle {-band_mv 5 absent.txt 0 100 200}]
} -match glob -result {error: *absent.txt: no such file}

test settle-2.9 {garbled file} -setup {
    bias_file bias.txt
    garble bias.txt garbled.txt 250 2 0,7
} -body {
    failure [run settle {-band_mv 5 garbled.txt 0 100 200}]
} -match glob -result {error: *garbled.txt: line 251, field 3: '0,7' is not a number}

test settle-2.10 {bad supply is refused even here} -body {
    failure [run settle {-vdd 1,2 -band_mv 5 bias.txt 0 100 200}]
} -result {error: -vdd must be a number, got '1,2'}

finish
