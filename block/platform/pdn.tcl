# ------------------------------------------------------------------------------
# pdn.tcl   power grid of the routed block
# ------------------------------------------------------------------------------

# Global connections
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# Rails and straps
# The met1 followpins match the cells' 0.48 um rails. The met4 strap pitch is
# two tap columns, so a strap pair lands beside every other column.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.60} -pitch {23.04} -offset {5.76}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.60} -pitch {24.42} -offset {8.14}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
