# Power grid without the platform's TopMetal ring and stripes, which need a die several times this block's size

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Metal1 rails, strapped by Metal4, whose stripes are the block's supply pins
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.84} -pitch {15.36} -offset {4.0} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
