# CPU time of an ngspice run

source [file join [file dirname [file normalize [info script]]] wave.tcl]

# Add up the analysis times that ngspice printed
# `rusage all` prints the analysis time of the circuit so far, and `reset`
# starts that count again. A deck prints it once before each reset and once
# at its end, so the figure is the sum of the lines; reading and expanding
# the deck are not in it. ngspice 45 times its analyses by the clock on the
# wall, so on a loaded machine the figure is above the run's CPU time.
proc cpu_time {arguments} {
    lassign [wave::arguments $arguments {}] options positional
    if {[llength $positional] != 1} {
        wave::fail "usage: cpu_time.tcl LOG"
    }
    lassign [wave::read_text [lindex $positional 0]] path text

    set seconds {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$} $line -> value]} {
            set value [wave::parse_number $value "analysis time in $path"]
            if {$seconds eq {}} {
                set seconds $value
            } else {
                set seconds [expr {$seconds + $value}]
            }
        }
    }
    if {$seconds eq {}} {
        wave::fail "$path: no 'Total analysis time' line (end the deck with rusage all)"
    }
    return [list cpu_s $seconds]
}

wave::run cpu_time $argv
