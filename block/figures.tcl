# Block figures from OpenSTA

# Take the inputs from the environment, as openroad passes no arguments
foreach name {LIBERTY ODB SPEF SDC POWER} {
    if {![info exists ::env(BLOCK_$name)] || $::env(BLOCK_$name) eq ""} {
        error "figures: BLOCK_$name is not set"
    }
}
foreach name {LIBERTY ODB SPEF SDC} {
    if {![file isfile $::env(BLOCK_$name)]} {
        error "figures: BLOCK_$name $::env(BLOCK_$name) is missing"
    }
}

# Load the routed block
read_liberty $::env(BLOCK_LIBERTY)
read_db $::env(BLOCK_ODB)
read_spef $::env(BLOCK_SPEF)
read_sdc $::env(BLOCK_SDC)

# Print the floorplan and the cells placed, in database units
puts "figures: section design"
set block [ord::get_db_block]
puts "dbu [$block getDefUnits]"
foreach {name rect} [list core [$block getCoreArea] die [$block getDieArea]] {
    puts "$name [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]"
}
foreach row [$block getRows] {
    set site [$row getSite]
    lassign [$row getOrigin] x y
    puts "row [$row getName] [$site getName] $x $y [$row getSiteCount] [$row getSpacing] [$site getHeight]"
}
set masters [dict create]
foreach inst [$block getInsts] {
    dict incr masters [[$inst getMaster] getName]
}
foreach name [lsort [dict keys $masters]] {
    set master [[ord::get_db] findMaster $name]
    set liberty [expr {[sta::find_liberty_cell $name] eq "NULL" ? "no" : "yes"}]
    puts "master $name [$master getType] [$master getWidth] [$master getHeight]\
        [dict get $masters $name] $liberty"
}

puts "figures: section clock"
foreach clock [all_clocks] {
    puts "clock [get_name $clock] [format %.4f [get_property $clock period]]"
}

puts "figures: section units"
report_units

puts "figures: section annotation"
report_parasitic_annotation

# Let STA pick the worst path of the one clock group
puts "figures: section path"
report_checks -path_delay max -group_path_count 1 -format full \
    -fields {input_pins slew cap fanout} -digits 4

puts "figures: section limits"
report_check_types -max_slew -max_capacitance -max_fanout -digits 4
puts "violations slew [sta::max_slew_violation_count]\
    capacitance [sta::max_capacitance_violation_count]\
    fanout [sta::max_fanout_violation_count]"

# Drive every input at 0.5 transitions per clock period
if {$::env(BLOCK_POWER)} {
    puts "figures: section power"
    set_power_activity -input -activity 0.5 -duty 0.5
    foreach port [get_ports -filter "direction == input" *] {
        puts "activity [get_full_name $port] [get_property $port activity]"
    }
    report_power -digits 6
}

puts "figures: end"
