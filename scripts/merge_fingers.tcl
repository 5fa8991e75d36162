# Merge parallel MOS fingers

set script [file tail [info script]]
set mergeable {sg13_lv_nmos sg13_lv_pmos}
set number_pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$}
array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

proc fail {message} {
    return -code error -errorcode {MERGE INPUT} $message
}

# Read a SPICE number with its scale suffix
proc spice_number {text what} {
    global number_pattern scale
    if {![regexp -nocase $number_pattern $text -> mantissa suffix]} {
        fail "$what: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * $scale([string tolower $suffix])}]
    }
    return $value
}

proc format_scaled {value unit} {
    global scale
    return "[format %.6g [expr {$value / $scale($unit)}]]$unit"
}

# Split a device line into name, nodes, model and parameters
proc parse_device {line where} {
    set tokens [regexp -all -inline {\S+} $line]
    set positional {}
    set parameters {}
    foreach token $tokens {
        if {[string first = $token] < 0} {
            if {[llength $parameters] > 0} {
                fail "$where: '$token' follows the parameters"
            }
            lappend positional $token
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> key value]} {
            fail "$where: cannot read parameter '$token'"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            fail "$where: parameter $key given twice"
        }
        dict set parameters $key $value
    }
    if {[llength $positional] < 3} {
        fail "$where: a device needs a name, nodes and a model"
    }
    return [dict create name [lindex $positional 0] \
            nodes [lrange $positional 1 end-1] \
            model [lindex $positional end] parameters $parameters]
}

# Key and sizes of a device that can merge, or "" for one kept as it is
proc finger {device where} {
    global mergeable
    set model [string tolower [dict get $device model]]
    set parameters [dict get $device parameters]
    if {$model ni $mergeable || ![dict exists $parameters w] || ![dict exists $parameters l]} {
        return ""
    }
    if {[llength [dict get $device nodes]] != 4} {
        fail "$where: $model needs 4 nodes, found [llength [dict get $device nodes]]"
    }
    lassign [dict get $device nodes] drain gate source bulk

    # Drop m=1 and refuse any other multiplier
    # Copies made with m share one mismatch draw, so they are no fingers.
    if {[dict exists $parameters m]} {
        if {[spice_number [dict get $parameters m] "$where: m"] != 1} {
            fail "$where: m=[dict get $parameters m] cannot be merged, repeat the device instead"
        }
        dict unset parameters m
    }

    set sizes [dict create w [spice_number [dict get $parameters w] "$where: w"] ng 1]
    spice_number [dict get $parameters l] "$where: l"
    if {[dict exists $parameters ng]} {
        set count [dict get $parameters ng]
        if {![string is entier -strict $count] || $count < 1} {
            fail "$where: ng=$count is not a finger count"
        }
        dict set sizes ng $count
    }

    # Merge areas only when all four are given
    set areas {}
    foreach key {as ad ps pd} {
        if {[dict exists $parameters $key]} {
            dict set areas $key [spice_number [dict get $parameters $key] "$where: $key"]
        }
    }
    if {[dict size $areas] != 0 && [dict size $areas] != 4} {
        return ""
    }

    # Every parameter but the sizes must agree
    set others {}
    foreach key [lsort [dict keys $parameters]] {
        if {$key ni {w ng as ad ps pd}} {
            lappend others $key [dict get $parameters $key]
        }
    }
    set key [list $model $gate $bulk [lsort [list $drain $source]] [dict size $areas] $others]
    return [dict create key $key drain $drain source $source sizes $sizes areas $areas]
}

# Rewrite the first finger's line with the summed sizes
proc merged_line {device total} {
    set parameters [dict get $device parameters]
    dict unset parameters m
    dict set parameters w [format_scaled [dict get $total w] u]
    foreach key {as ad} {
        if {[dict exists $total $key]} {
            dict set parameters $key [format_scaled [dict get $total $key] p]
        }
    }
    foreach key {ps pd} {
        if {[dict exists $total $key]} {
            dict set parameters $key [format_scaled [dict get $total $key] u]
        }
    }
    # Put a new ng right after l
    set tokens [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model]]
    set count [dict get $total ng]
    dict for {key value} $parameters {
        if {$key eq "ng"} {
            continue
        }
        lappend tokens $key=$value
        if {$key eq "l"} {
            lappend tokens ng=$count
        }
    }
    return [join $tokens " "]
}

proc merge {input output} {
    global script

    if {![file isfile $input]} {
        fail "$input: no such file"
    }
    if {[catch {open $input r} channel]} {
        fail "$input: cannot read it"
    }
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # Group the fingers under the first one's line
    # A device followed by continuation lines is kept as it is, because its
    # parameters may sit on those lines.
    set entries {}
    set groups [dict create]
    set devices_in 0
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {![regexp {^[XxMm]} $line]} {
            lappend entries [list text $line]
            continue
        }
        incr devices_in
        set where "$input:[expr {$index + 1}]"
        set device [parse_device $line $where]
        set continued [expr {$index + 1 < $count && [string match +* [lindex $lines $index+1]]}]
        set finger [expr {$continued ? "" : [finger $device $where]}]
        if {$finger eq ""} {
            lappend entries [list text $line]
            continue
        }
        set key [dict get $finger key]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create device $device line $line \
                    drain [dict get $finger drain] fingers 0 \
                    total [dict merge {w 0.0 ng 0} [dict map {name value} [dict get $finger areas] {expr 0.0}]]]
            lappend entries [list group $key]
        }
        set group [dict get $groups $key]

        # Swap the areas of a finger turned the other way
        set areas [dict get $finger areas]
        if {[dict size $areas] > 0 && [dict get $finger drain] ne [dict get $group drain]} {
            set areas [dict create as [dict get $areas ad] ad [dict get $areas as] \
                    ps [dict get $areas pd] pd [dict get $areas ps]]
        }
        set total [dict get $group total]
        dict for {name value} [dict merge [dict get $finger sizes] $areas] {
            dict set total $name [expr {[dict get $total $name] + $value}]
        }
        dict set group total $total
        dict incr group fingers
        dict set groups $key $group
    }

    # Write the merged netlist
    set text [list "* generated by scripts/$script from $input"]
    set devices_out 0
    foreach entry $entries {
        lassign $entry type value
        if {$type eq "text"} {
            lappend text $value
            if {[regexp {^[XxMm]} $value]} {
                incr devices_out
            }
            continue
        }
        set group [dict get $groups $value]
        if {[dict get $group fingers] == 1 && ![dict exists [dict get $group device] parameters m]} {
            lappend text [dict get $group line]
        } else {
            lappend text [merged_line [dict get $group device] [dict get $group total]]
        }
        incr devices_out
    }
    if {[catch {open $output w} channel]} {
        fail "$output: cannot write it"
    }
    puts $channel [join $text \n]
    close $channel

    puts "merge_fingers: $devices_in devices in, $devices_out out"
    puts "merge_fingers: wrote $output"
}

if {$argc != 2} {
    puts stderr "error: usage: tclsh scripts/$script INPUT OUTPUT"
    exit 1
}
if {[catch {merge {*}$argv} message options]} {
    if {[dict get $options -errorcode] eq {MERGE INPUT}} {
        puts stderr "error: $message"
    } else {
        puts stderr "error: internal failure: $message"
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
