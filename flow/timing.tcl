# SETTINGS
foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_CORNER LOGIC_SDC FLOW_PATHS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "Error: $name is not set"
        exit 1
    }
}

# ROUTED DESIGN
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# CONSTRAINTS
# The constraints are read once the tree exists, so the port budgets count from its mean arrival
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

# PATHS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(FLOW_PATHS)
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $::env(FLOW_PATHS)
report_check_types -violators >> $::env(FLOW_PATHS)

# CELLS
# Fillers, decaps and taps are left out of the count and the area
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE" || [regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} continue
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts [format "design cells %d area_um2 %.1f" $cells $area]

# WORST SLACK
puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0
