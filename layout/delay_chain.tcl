# todtap delay chain layout

# Device sizes, total width in um as in circuits/delay_chain.sp
set starve_p_w   12.0
set starve_p_nf  10
set starve_n_w   6.0
set starve_n_nf  10
set switch_p_w   2.0
set switch_n_w   1.0
set load_p_w     0.6
set load_n_w     0.3
set length       0.13

# Row
set pitch        4.8
set half         [expr {$pitch / 2.0}]
set margin       1.5
set spacer       2.4
set height       17.6
set rail_width   4.0
set names [list start0 start1]
for {set k 0} {$k < 64} {incr k} {lappend names cell$k}
lappend names end head0 head1 head2 head3
set loaded_outputs {start0 start1 end head0 head1 head3}
set row_outputs [dict create head2 ref_tap]
for {set k 0} {$k < 64} {incr k} {dict set row_outputs cell$k tap$k}

# Floorplan inside a half cell, in um from its lower left corner
set finger_pitch 0.51
set contact_shift 0.095
set starve_x     0.95
set starve_n_y   4.0
set starve_p_y   13.70
set switch_x     1.30
set load_x       2.37
set gap_bottom   8.0
set gap_top      8.70
set band_y       [expr {($gap_bottom + $gap_top) / 2.0}]
set out_x        [expr {$switch_x + 0.255}]
set inner_x      [expr {$switch_x - 0.255}]
set pad_x        [expr {$switch_x - 0.2}]
set stack_x      0.355
set vss_y        0.7
set vdd_y        16.95
set vbn_y        6.25
set vbp_y        11.45

proc coord {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {cell name x y {orient 0}} {
    set instance [getcell $cell $orient child 0 0 parent [coord $x] [coord $y]]
    select cell $instance
    identify $name
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box values [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    label $name c $layer
    port make
}

# Stack from a metal1 rail up to a TopMetal1 rail
proc supply_stack {x y} {
    foreach metal {metal2 metal3 metal4} {square $metal $x $y 0.4}
    foreach via {via1 via2 via3 via4} {square $via $x $y 0.2}
    square via5 $x $y 0.62
}

# Stack from a metal1 gate bar up to a metal3 bias rail
proc bias_stack {x y} {
    square metal2 $x $y 0.4
    square via1 $x $y 0.2
    square via2 $x $y 0.2
}

drc off
puts "delay_chain: generating devices"
set common {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1}
set starve_p [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w [expr {$starve_p_w / $starve_p_nf}] l $length nf $starve_p_nf topc 1 botc 0 {*}$common]
set starve_n [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w [expr {$starve_n_w / $starve_n_nf}] l $length nf $starve_n_nf topc 1 botc 0 {*}$common]
set switch_p [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w $switch_p_w l $length nf 1 topc 0 botc 0 {*}$common]
set switch_n [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w $switch_n_w l $length nf 1 topc 0 botc 0 {*}$common]
set load_p [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w $load_p_w l $length nf 1 topc 0 botc 0 {*}$common]
set load_n [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w $load_n_w l $length nf 1 topc 0 botc 0 {*}$common]

# Join two gates in poly and contact them left of the gates
proc gate_pair {x} {
    global gap_bottom gap_top band_y length
    rect poly [expr {$x - $length / 2.0}] $gap_bottom [expr {$x + $length / 2.0}] $gap_top
    set contact [expr {$x - 0.2}]
    square poly $contact $band_y 0.3
    square pc $contact $band_y 0.16
    rect metal1 [expr {$contact - 0.13}] [expr {$band_y - 0.08}] [expr {$contact + 0.13}] [expr {$band_y + 0.08}]
}

# Tap-buffer load: a gate pair whose channels land on the slot's rail blocks
load chain_load
place $load_p xp $load_x [expr {$gap_top + $load_p_w / 2.0}]
place $load_n xn $load_x [expr {$gap_bottom - $load_n_w / 2.0}]
gate_pair $load_x

# Rail blocks of a load slot. Every half cell gets them, loaded or not, so
# that a tap sees the same metal around it as an inner node.
proc slot {ox} {
    global load_x load_n_w gap_bottom gap_top vss_y starve_p_y starve_p_nf finger_pitch
    set left [expr {$ox + $load_x - 0.385}]
    set right [expr {$ox + $load_x + 0.385}]
    set top [expr {$starve_p_y - $starve_p_nf / 2.0 * $finger_pitch - 0.15}]
    rect metal1 [expr {$left - 0.01}] [expr {$gap_top + 0.07}] $right [expr {$top - 0.4}]
    rect metal1 [expr {$left - 0.01}] [expr {$top - 0.4}] [expr {$left + 0.4}] $top
    rect metal1 $left [expr {$gap_bottom - $load_n_w + 0.07}] $right [expr {$gap_bottom - 0.07}]
    rect metal1 $left [expr {$vss_y + 0.2}] [expr {$left + 0.3}] [expr {$gap_bottom - 0.07}]
}

# Half cell: one starved inverter, its output wire and band
proc inverter {ox band_right} {
    global starve_p starve_n switch_p switch_n starve_x starve_n_y starve_p_y
    global switch_x switch_p_w switch_n_w gap_bottom gap_top band_y out_x inner_x
    global finger_pitch contact_shift starve_p_w starve_p_nf starve_n_w starve_n_nf
    global stack_x vss_y vdd_y vbn_y vbp_y index

    set sx [expr {$ox + $starve_x}]
    place $starve_n xns$index $sx $starve_n_y 270
    place $starve_p xps$index $sx $starve_p_y 270
    place $switch_n xnw$index [expr {$ox + $switch_x}] [expr {$gap_bottom - $switch_n_w / 2.0}]
    place $switch_p xpw$index [expr {$ox + $switch_x}] [expr {$gap_top + $switch_p_w / 2.0}]
    gate_pair [expr {$ox + $switch_x}]
    set pb [expr {$gap_top + 0.12}]
    set pt [expr {$gap_top + $switch_p_w - 0.12}]
    set nb [expr {$gap_bottom - $switch_n_w + 0.12}]
    set nt [expr {$gap_bottom - 0.12}]

    # Starve devices turned so that gates face left and the rail stripes reach right
    foreach {y0 w nf rail_y bias_y} [list \
            $starve_n_y $starve_n_w $starve_n_nf $vss_y $vbn_y \
            $starve_p_y $starve_p_w $starve_p_nf $vdd_y $vbp_y] {
        set finger [expr {double($w) / $nf}]
        set gate_edge [expr {$sx - $finger / 2.0 - 0.045}]
        set stripe_right [expr {$sx + $contact_shift + $finger / 2.0 - 0.07}]
        set bar [expr {$stripe_right + 0.21}]
        set span [expr {$nf / 2.0 * $finger_pitch}]
        set pads [expr {$span - $finger_pitch / 2.0 + 0.13}]
        rect metal1 [expr {$gate_edge - 0.24}] [expr {$y0 - $pads}] $gate_edge [expr {$y0 + $pads}]
        bias_stack [expr {$gate_edge - 0.12}] $bias_y
        for {set j 0} {$j <= $nf} {incr j} {
            set y [expr {$y0 + ($j - $nf / 2.0) * $finger_pitch}]
            if {$j % 2 == 0} {
                rect metal1 $stripe_right [expr {$y - 0.13}] $bar [expr {$y + 0.13}]
            } else {
                square via1 [expr {$ox + $inner_x}] $y 0.2
            }
        }
        if {$rail_y < $y0} {
            rect metal1 $bar [expr {$rail_y + 0.2}] [expr {$bar + 0.2}] [expr {$y0 + $span + 0.13}]
        } else {
            rect metal1 $bar [expr {$pt + 0.24}] [expr {$bar + 0.2}] [expr {$rail_y - 0.2}]
        }
    }
    set inner_span [expr {($starve_n_nf / 2.0 - 1) * $finger_pitch + 0.15}]
    rect metal2 [expr {$ox + $inner_x - 0.1}] [expr {$starve_n_y - $inner_span}] [expr {$ox + $inner_x + 0.1}] [expr {$nt + 0.05}]
    set inner_span [expr {($starve_p_nf / 2.0 - 1) * $finger_pitch + 0.15}]
    rect metal2 [expr {$ox + $inner_x - 0.1}] [expr {$pb - 0.05}] [expr {$ox + $inner_x + 0.1}] [expr {$starve_p_y + $inner_span}]

    # Switches: inner nodes on the left stripes, output on the right ones
    foreach x [list $inner_x $out_x] {
        rect via1 [expr {$ox + $x - 0.1}] $pb [expr {$ox + $x + 0.1}] $pt
        rect via1 [expr {$ox + $x - 0.1}] $nb [expr {$ox + $x + 0.1}] $nt
    }

    # Output wire to the bottom edge, and the band to the next gate pair
    rect metal2 [expr {$ox + $out_x - 0.1}] 0 [expr {$ox + $out_x + 0.1}] [expr {$pt + 0.05}]
    rect metal1 [expr {$ox + $out_x - 0.145}] [expr {$band_y - 0.11}] $band_right [expr {$band_y + 0.11}]
    square via1 [expr {$ox + $out_x}] $band_y 0.2

    supply_stack [expr {$ox + $stack_x}] $vss_y
    supply_stack [expr {$ox + $stack_x}] $vdd_y
    incr index
}

# Rails, wells and ties along a stretch of the row
proc rails {x1 x2 {ties 1}} {
    global vss_y vdd_y vbn_y vbp_y band_y height rail_width
    rect nwell $x1 $band_y $x2 $height
    rect metal1 $x1 [expr {$vss_y - 0.3}] $x2 [expr {$vss_y + 0.3}]
    rect metal1 $x1 [expr {$vdd_y - 0.3}] $x2 [expr {$vdd_y + 0.3}]
    if {$ties} {
        rect psd $x1 [expr {$vss_y - 0.2}] $x2 [expr {$vss_y + 0.2}]
        rect nsd $x1 [expr {$vdd_y - 0.2}] $x2 [expr {$vdd_y + 0.2}]
        rect psc [expr {$x1 + 0.3}] [expr {$vss_y - 0.08}] [expr {$x2 - 0.3}] [expr {$vss_y + 0.08}]
        rect nsc [expr {$x1 + 0.3}] [expr {$vdd_y - 0.08}] [expr {$x2 - 0.3}] [expr {$vdd_y + 0.08}]
    }
    rect metal3 $x1 [expr {$vbn_y - 0.2}] $x2 [expr {$vbn_y + 0.2}]
    rect metal3 $x1 [expr {$vbp_y - 0.2}] $x2 [expr {$vbp_y + 0.2}]
    rect metal6 $x1 0 $x2 $rail_width
    rect metal6 $x1 [expr {$height - $rail_width}] $x2 $height
}

# Chain cell: two inverters and the load on the inner node. The second band
# stops short of the cell edge, and the top cell links it to the next cell.
puts "delay_chain: drawing chain_cell"
load chain_cell
set index 1
rails 0 $pitch
inverter 0 [expr {$half + $pad_x + 0.13}]
inverter $half [expr {$pitch - 0.3}]
slot 0
slot $half
place chain_load xl 0 0

# Bring an input from the bottom edge to a cell's first gate pair
proc input {name x} {
    global band_y pad_x
    set line [expr {$x - 0.2}]
    set pad [expr {$x + $pad_x}]
    rect metal2 [expr {$line - 0.1}] 0 [expr {$line + 0.1}] [expr {$band_y + 0.145}]
    rect metal2 [expr {$line - 0.1}] [expr {$band_y - 0.145}] [expr {$pad + 0.1}] [expr {$band_y + 0.145}]
    rect metal1 [expr {$pad - 0.3}] [expr {$band_y - 0.145}] [expr {$pad + 0.13}] [expr {$band_y + 0.145}]
    square via1 $pad $band_y 0.2
    pin $name metal2 [expr {$line - 0.1}] 0 [expr {$line + 0.1}] 0.2
}

# Top cell: the row, with a spacer before the replica head so that ref_in
# keeps clear of the end dummy's output wire
puts "delay_chain: placing the row"
load delay_chain
set count [llength $names]
set head [lsearch $names head0]
set positions {}
for {set k 0} {$k < $count} {incr k} {
    lappend positions [expr {$k * $pitch + ($k >= $head ? $spacer : 0)}]
}
set row_length [expr {$count * $pitch + $spacer}]
for {set k 0} {$k < $count} {incr k} {
    set name [lindex $names $k]
    set x [lindex $positions $k]
    place chain_cell x$name $x 0
    if {$name in $loaded_outputs} {
        place chain_load xload_$name [expr {$x + $half}] 0
    }

    # Run every output band on to where the next gate pair sits
    set x [expr {$x + $pitch}]
    rect metal1 [expr {$x - 0.4}] [expr {$band_y - 0.11}] [expr {$x + $pad_x + 0.13}] [expr {$band_y + 0.11}]
}
set x [expr {[lindex $positions $head] - $spacer}]
rails -$margin 0 0
rails $x [expr {$x + $spacer}]
rails $row_length [expr {$row_length + $margin}] 0
input in 0
input ref_in [lindex $positions $head]

# Label the taps at the bottom edge
for {set k 0} {$k < $count} {incr k} {
    set name [lindex $names $k]
    if {![dict exists $row_outputs $name]} continue
    set x [expr {[lindex $positions $k] + $half + $out_x}]
    pin [dict get $row_outputs $name] metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.2
}

# Label the rails at both ends
foreach x1 [list -$margin $row_length] {
    set x2 [expr {$x1 + $margin}]
    pin vbn metal3 $x1 [expr {$vbn_y - 0.2}] $x2 [expr {$vbn_y + 0.2}]
    pin vbp metal3 $x1 [expr {$vbp_y - 0.2}] $x2 [expr {$vbp_y + 0.2}]
    pin vss metal6 $x1 0 $x2 $rail_width
    pin vdd metal6 $x1 [expr {$height - $rail_width}] $x2 $height
}

# Write the views
puts "delay_chain: $count cells at $pitch um, row [coord $row_length] um, block [coord [expr {$row_length + 2 * $margin}]] x $height um"
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {
        load $cell
        save
    }
}
load delay_chain
gds write ../delay_chain.gds
puts "delay_chain: wrote build/delay_chain.gds"
quit -noprompt
