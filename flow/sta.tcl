# Final timing at one corner

foreach name {STA_CORNER STA_LIBERTY STA_ODB STA_SPEF STA_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "error: $name is not set"
        exit 1
    }
}

# Load the routed design with its extracted parasitics
# The flow extracts with its one set of rules, so both Liberty corners see
# the same wire RC.
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Report the die and the corner
set block [ord::get_db_block]
set die [$block getDieArea]
set unit [$block getDefUnits]
puts [format "die %.3f %.3f um" \
        [expr {double([$die dx]) / $unit}] [expr {double([$die dy]) / $unit}]]
puts "corner $::env(STA_CORNER)"

# Check for unconstrained endpoints
check_setup -verbose -unconstrained_endpoints

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
