# cohard power grid

# Connect the cell supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Find the end-cell columns at both sides of the core
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_width [expr {([$core xMax] - [$core xMin]) / double($dbu)}]
set strap_width 0.20
set site_width 0.48
set left_offset [expr {$site_width / 2.0}]
set right_offset [expr {$core_width - $site_width / 2.0}]

# Join the rails with Metal2 straps centred on the end cells, VDD left and
# VSS right, and run them to the die edge so that a parent can reach the pins.
# Neighbouring rows share only every second rail, and a strap over a logic
# cell would cross its Metal2 jumpers. The offset is to the strap's centre.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal2}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.42} -followpins
add_pdn_stripe -grid {grid} -layer {Metal2} -width $strap_width -offset $left_offset \
  -pitch [expr {2 * $core_width}] -nets {VDD} -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {Metal2} -width $strap_width -offset $right_offset \
  -pitch [expr {2 * $core_width}] -nets {VSS} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal2}
