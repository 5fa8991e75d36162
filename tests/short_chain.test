# Short-chain trial table

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} {
    return [file join $::cases short_chain_$name.txt]
}

# Known answers
# Range B is shortest at ff and 1.32 V (63 x 130 ps), range A longest at ss
# (63 x 180 ps), the ratio lowest at ss (230/180); the supply change is
# 30 ps over the mean of 150 and 120 ps.
set results {span_b_min_ns 8.19 span_a_max_ns 11.34 ratio_min 1.27778 targets_met 0
    supply_change_a_pct 22.2222 supply_change_b_pct 16.2162 step_a_ss_ps 180}

test short_chain-1.1 {worst figures, rows in one order} -body {
    figures [run short_chain [list table [case results]]]
} -match figures -result $results

test short_chain-1.2 {worst figures, rows in the other order} -body {
    figures [run short_chain [list table [case reversed]]]
} -match figures -result $results

test short_chain-1.3 {every design target held} -body {
    figures [run short_chain [list table [case met]]]
} -match figures -result {span_b_min_ns 11.97 span_a_max_ns 11.34 ratio_min 1.33333
    targets_met 1 supply_change_a_pct 6.45161 supply_change_b_pct 4.44444 step_a_ss_ps 180}

test short_chain-1.4 {macro steps twice the built chain's double every step} -body {
    figures [run short_chain [list table [case results] -base [case results] -macro [case double]]]
} -match figures -result {span_b_min_ns 16.38 span_a_max_ns 22.68 ratio_min 1.27778
    targets_met 0 supply_change_a_pct 22.2222 supply_change_b_pct 16.2162 step_a_ss_ps 360}

test short_chain-1.5 {scaling by the built chain's own steps changes nothing} -body {
    figures [run short_chain [list table [case double] -base [case results] -macro [case results]]]
} -match figures -result {span_b_min_ns 16.38 span_a_max_ns 22.68 ratio_min 1.27778
    targets_met 0 supply_change_a_pct 22.2222 supply_change_b_pct 16.2162 step_a_ss_ps 360}

# Bad inputs
test short_chain-2.1 {missing file} -body {
    failure [run short_chain [list table [case none]]]
} -match glob -result {error: *short_chain_none.txt*}

test short_chain-2.2 {line with four fields} -body {
    failure [run short_chain [list table [case garbled]]]
} -match glob -result {error: *short_chain_garbled.txt line 2: expected corner vdd step_a step_b step_on, got 'tt 1.32 120 170'}

test short_chain-2.3 {range-A and range-B steps swapped} -body {
    failure [run short_chain [list table [case swapped]]]
} -match glob -result {error: *short_chain_swapped.txt line 4: expected fully-on step < range-A step < range-B step}

test short_chain-2.4 {a corner given twice} -body {
    failure [run short_chain [list table [case twice]]]
} -match glob -result {error: *short_chain_twice.txt line 3: tt at 1.08 V given twice}

test short_chain-2.5 {no tt result at 1.32 V} -body {
    failure [run short_chain [list table [case no_tt_high]]]
} -result {error: no tt results at 1.08 and 1.32 V for the supply change}

test short_chain-2.6 {-base without -macro} -body {
    failure [run short_chain [list table [case results] -base [case results]]]
} -result {error: -base and -macro go together}

test short_chain-2.7 {macro steps without a corner of the results} -body {
    failure [run short_chain [list table [case met] -base [case met] -macro [case no_tt_high]]]
} -result {error: -macro has no tt at 1.32 V}

test short_chain-2.8 {empty file} -body {
    failure [run short_chain [list table [file join $::cases empty.txt]]]
} -match glob -result {error: *}

test short_chain-2.9 {circuits folder without the bias} -body {
    failure [run short_chain [list run -circuits $::cases -out [file join $::scratch trials]]]
} -match glob -result {error: *bias.sp: no such file}

finish
