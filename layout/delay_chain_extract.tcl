# todtap delay chain extraction

# Schematic port order, as in circuits/delay_chain.sp
set ports [list in ref_in vbn vbp]
for {set k 0} {$k < 64} {incr k} {lappend ports tap$k}
lappend ports ref_tap vdd vss

crashbackups stop
drc off

# Read the drawn block and flatten it under its own name
gds read ../delay_chain.gds
if {[cellname list exists delay_chain] eq 0} {
    puts "delay_chain: build/delay_chain.gds holds no delay_chain cell"
    quit -noprompt
}
load delay_chain
flatten delay_chain_flat
load delay_chain_flat
cellname delete delay_chain
cellname rename delay_chain_flat delay_chain
load delay_chain
select top cell

# Number the ports in schematic order
set index 1
foreach name $ports {
    port $name index $index
    incr index
}

# Extract capacitance only, flat
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ../delay_chain.magic.spice

# Mark every transistor as drawn
# The kit's models default to pre_layout=1, which adds an estimate of the
# overlap and fringe capacitance that this extraction already holds.
set channel [open ../delay_chain.magic.spice r]
set lines [split [read -nonewline $channel] \n]
close $channel
set marked 0
set lines [lmap line $lines {
    if {[regexp {^X\S* .* sg13_lv_[np]mos } $line] && ![string match *pre_layout=* $line]} {
        append line " pre_layout=0"
        incr marked
    }
    set line
}]
set channel [open ../delay_chain.magic.spice w]
puts $channel [join $lines \n]
close $channel
puts "delay_chain: $marked transistors marked pre_layout=0"
puts "delay_chain: wrote build/delay_chain.magic.spice"
quit -noprompt
