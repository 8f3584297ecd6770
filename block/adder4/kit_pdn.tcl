# Kit-style power grid without the TopMetal ring

# Connect the cell supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Join the Metal1 rails with TopMetal1 straps, at a pitch that fits a small core
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {16.0} -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
