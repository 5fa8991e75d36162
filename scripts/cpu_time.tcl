# CPU time of an ngspice run

source [file join [file dirname [file normalize [info script]]] wave.tcl]

# Take the last analysis time that ngspice printed
# The deck ends with `rusage totaltime`, whose line carries the analysis time
# of the whole run so far. Several lines mean several prints; the last counts.
proc cpu_time {arguments} {
    lassign [wave::arguments $arguments {}] options positional
    if {[llength $positional] != 1} {
        wave::fail "usage: cpu_time.tcl LOG"
    }
    lassign [wave::read_text [lindex $positional 0]] path text

    set seconds {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$} $line -> value]} {
            set seconds [wave::parse_number $value "analysis time in $path"]
        }
    }
    if {$seconds eq {}} {
        wave::fail "$path: no 'Total analysis time' line (end the deck with rusage totaltime)"
    }
    return [list cpu_s $seconds]
}

wave::run cpu_time $argv
