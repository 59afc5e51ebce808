# pa_cal power grid
#
# The kit's grid (Metal1 rails, TopMetal1 and TopMetal2 ring and stripes)
# with the ring's TopMetal2 7 um wide in place of 5 um. The block is judged
# alone by the kit's global density rules, and its TopMetal2 stood at 24.2 %
# with the kit's ring and fill against 25 %; the wider ring adds solid
# TopMetal2 in the margin, where the fill pattern is sparse (27.8 %). A
# wider TopMetal1 ring is not used: the kit's filler keeps Metal1 to Metal5
# fill from under it, and a 9 um ring on both layers left Metal3 at 33.8 %.

# Connect the cells' supply pins
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect

# Name the one domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Draw the ring: VDD and VSS, TopMetal1 5 um and TopMetal2 7 um wide, 2 um
# apart, 4.5 um off the core
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0 7.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads

# Draw the rails and the kit's stripes
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring

# Connect the layers
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
