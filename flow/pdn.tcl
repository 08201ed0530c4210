add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Metal1 rails joined by one TopMetal1 pair that carries the pins. The platform's ring and 75.6 um
# stripes want a core of 100 um or more.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -spacing {4.0} -pitch {40.0} -offset {4.0} \
  -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
