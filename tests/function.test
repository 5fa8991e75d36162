# Main function edge count

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Bursts of four clock cycles, 40 ns apart from 20 ns
# clk is high for 1.5 ns of each 5 ns cycle and edge_out for 1.8 ns, so a
# delay taken from falling edges comes out 0.3 ns long. delays holds the
# delay of each burst in ns, and "" leaves that burst out. drop lists
# {burst cycle} pulses missing from edge_out, extra adds {start width}
# pulses in ns.
proc function_file {name delays {drop {}} {extra {}}} {
    set clock {}
    set output {}
    set burst 0
    foreach delay $delays {
        if {$delay ne ""} {
            for {set cycle 0} {$cycle < 4} {incr cycle} {
                set rise [expr {20 + 40 * $burst + 5 * $cycle}]
                lappend clock [list [expr {$rise * 1e-9}] [expr {($rise + 1.5) * 1e-9}]]
                if {[list $burst $cycle] ni $drop} {
                    lappend output [list [expr {($rise + $delay) * 1e-9}] [expr {($rise + $delay + 1.8) * 1e-9}]]
                }
            }
        }
        incr burst
    }
    foreach pulse $extra {
        lassign $pulse start width
        lappend output [list [expr {$start * 1e-9}] [expr {($start + $width) * 1e-9}]]
    }
    set output [lsort -real -index 0 $output]
    set stop [expr {(20 + 40 * [llength $delays]) * 1e-9}]
    return [write_wave $name $stop [list v(clk) [pulses $clock 1.2 50e-12] v(xdut.edge_out) [pulses $output 1.2 50e-12]]]
}

set windows {0:18:58 32:58:98 63:98:138}

# Known answers
test function-1.1 {every edge present and in code order} -setup {
    function_file good.txt {1 4.2 7.3}
} -body {
    figures [run function [list good.txt {*}$windows]]
} -match figures -result {errors 0 delay_c0_ns 1 delay_c32_ns 4.2 delay_c63_ns 7.3}

test function-1.2 {one output pulse missing} -setup {
    function_file missing.txt {1 4.2 7.3} {{1 2}}
} -body {
    figures [run function [list missing.txt {*}$windows]]
} -match figures -result {errors 2 delay_c0_ns 1 delay_c32_ns 4.2 delay_c63_ns 7.3}

test function-1.3 {first output pulse missing moves the delay out of order} -setup {
    function_file first_missing.txt {1 4.2 7.3} {{1 0}}
} -body {
    figures [run function [list first_missing.txt {*}$windows]]
} -match figures -result {errors 3 delay_c0_ns 1 delay_c32_ns 9.2 delay_c63_ns 7.3}

test function-1.4 {runt pulse on the output} -setup {
    function_file runt.txt {1 4.2 7.3} {} {{23 0.1}}
} -body {
    figures [run function [list runt.txt {*}$windows]]
} -match figures -result {errors 2 delay_c0_ns 1 delay_c32_ns 4.2 delay_c63_ns 7.3}

test function-1.5 {a window with no clock edge} -setup {
    function_file quiet.txt {1 4.2 7.3 ""}
} -body {
    figures [run function [list quiet.txt {*}$windows 64:138:178]]
} -match figures -result {errors 2 delay_c0_ns 1 delay_c32_ns 4.2 delay_c63_ns 7.3}

# Code order, wrong pair first and last
test function-2.1 {last delay shorter than the one before} -setup {
    function_file late_swap.txt {1 7.3 4.2}
} -body {
    figures [run function [list late_swap.txt {*}$windows]]
} -match figures -result {errors 1 delay_c0_ns 1 delay_c32_ns 7.3 delay_c63_ns 4.2}

test function-2.2 {first delay longer than the one after} -setup {
    function_file early_swap.txt {4.2 1 7.3}
} -body {
    figures [run function [list early_swap.txt {*}$windows]]
} -match figures -result {errors 1 delay_c0_ns 4.2 delay_c32_ns 1 delay_c63_ns 7.3}

test function-2.3 {equal delays are out of order} -setup {
    function_file equal.txt {1 4.2 4.2}
} -body {
    figures [run function [list equal.txt {*}$windows]]
} -match figures -result {errors 1 delay_c0_ns 1 delay_c32_ns 4.2 delay_c63_ns 4.2}

# Bad inputs
# Least step per code
# Windows 0, 32 and 63 with 1 ps between delays pass on order alone and fail
# when each code must add 50 ps; the short step is placed last, then first.
test function-2.4 {a tree stuck on one tap passes on noise without a least step} -setup {
    function_file stuck.txt {1 1.001 1.002}
} -body {
    figures [run function [list stuck.txt {*}$windows]]
} -match figures -result {errors 0 delay_c0_ns 1 delay_c32_ns 1.001 delay_c63_ns 1.002}

test function-2.5 {the least step catches the stuck tree} -setup {
    function_file stuck.txt {1 1.001 1.002}
} -body {
    figures [run function [list -min_step_ps 50 stuck.txt {*}$windows]]
} -match figures -result {errors 2 delay_c0_ns 1 delay_c32_ns 1.001 delay_c63_ns 1.002}

test function-2.6 {short step last} -setup {
    function_file short_last.txt {1 4.2 5.6}
} -body {
    figures [run function [list -min_step_ps 50 short_last.txt {*}$windows]]
} -match figures -result {errors 1 delay_c0_ns 1 delay_c32_ns 4.2 delay_c63_ns 5.6}

test function-2.7 {short step first} -setup {
    function_file short_first.txt {1 2.5 7.3}
} -body {
    figures [run function [list -min_step_ps 50 short_first.txt {*}$windows]]
} -match figures -result {errors 1 delay_c0_ns 1 delay_c32_ns 2.5 delay_c63_ns 7.3}

test function-2.8 {negative least step} -setup {
    function_file good.txt {1 4.2 7.3}
} -body {
    failure [run function [list -min_step_ps -5 good.txt {*}$windows]]
} -match glob -result {*must not be negative*}

test function-3.1 {windows out of code order} -body {
    failure [run function {good.txt 32:58:98 0:18:58}]
} -result {error: windows must come in increasing code order, got codes 32, 0}

test function-3.2 {missing file} -body {
    failure [run function [list absent.txt {*}$windows]]
} -match glob -result {error: *absent.txt: no such file}

test function-3.3 {missing clk} -setup {
    write_wave no_clk.txt 100e-9 [list v(edge_out) [pulses {{20e-9 22e-9}}]]
} -body {
    failure [run function {no_clk.txt 0:18:58}]
} -match glob -result {error: *no_clk.txt: no signal clk in the header}

test function-3.4 {garbled file} -setup {
    function_file good.txt {1 4.2 7.3}
    garble good.txt garbled.txt 12 0 --1e-9
} -body {
    failure [run function [list garbled.txt {*}$windows]]
} -match glob -result {error: *garbled.txt: line 13, field 1: '--1e-9' is not a number}

test function-3.5 {window past the end} -setup {
    function_file good.txt {1 4.2 7.3}
} -body {
    failure [run function {good.txt 0:18:58 32:58:98 63:98:150}]
} -match glob -result {error: *good.txt: window of code 63 (98 ns to 150 ns) lies outside the waveform (0 ns to 140 ns)}

finish
