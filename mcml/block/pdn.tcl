# The power grid of a block with MCML cells (PDN_TCL of mcml/block/design.py's config.mk).
# VDD/VSS as the ihp-sg13g2 platform's pdn.tcl draws them; VBN/VBP as secondary supply
# nets of the core domain: one Metal2 line per row on each bias track (the y of an N row
# given by MCML_BIAS_TRACKS, mirrored in FS rows), Metal4 straps across the lines, and a
# Metal4/Metal5 ring that ties the straps and carries the block's bias ports.
# Reads: MCML_BIAS_TRACKS ("VBN 0.84 VBP 2.94", from mcml/template.py), MCML_BIAS_WIDTH.

set bias_tracks $::env(MCML_BIAS_TRACKS)
set bias_nets [dict keys $bias_tracks]
set bias_width $::env(MCML_BIAS_WIDTH)

####################################
# global connections
####################################
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
foreach net $bias_nets {
  add_global_connection -net $net -pin_pattern "^${net}\$" -power
}
global_connect

####################################
# voltage domain: the bias nets are secondary supplies of the core
####################################
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power $bias_nets

####################################
# grid
####################################
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2 Metal5}

# VDD / VSS: the platform's grid, restricted to the primary nets.
add_pdn_ring -grid {grid} -nets {VDD VSS} -layers {TopMetal1 TopMetal2} -widths {5.0} \
  -spacings {2.0} -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -nets {VDD VSS} -layer {Metal1} -width {0.44} -pitch {7.56} \
  -offset {0} -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -nets {VDD VSS} -layer {TopMetal1} -width {2.200} -pitch {75.6} \
  -offset {13.600} -extend_to_core_ring
add_pdn_stripe -grid {grid} -nets {VDD VSS} -layer {TopMetal2} -width {2.200} -pitch {75.6} \
  -offset {13.600} -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# Bias ring inside the VDD/VSS ring (which starts 4.5 um out from the core).
add_pdn_ring -grid {grid} -nets $bias_nets -layers {Metal5 Metal4} -widths {1.0} \
  -spacings {0.6} -core_offsets {0.8}

# Bias lines: rows alternate N / FS from the first row, so each net has two stripe sets of
# pitch two rows: at y in N rows, at row height + (row height - y) in FS rows.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set first [lindex [$block getRows] 0]
foreach row [$block getRows] {
  if {[[$row getBBox] yMin] < [[$first getBBox] yMin]} { set first $row }
}
set row_h [expr {double([[$first getBBox] dy]) / $dbu}]
set first_flipped [expr {[$first getOrient] == "MX"}]
# pdngen lays stripes only in a layer's preferred direction: Metal2 is horizontal here.
set metal2 [[ord::get_db_tech] findLayer Metal2]
$metal2 setDirection HORIZONTAL
# A stripe's offset is its centre line, from the core's lower edge.
set base [expr {double([[$first getBBox] yMin] - [[$block getCoreArea] yMin]) / $dbu}]
foreach {net y} $bias_tracks {
  set in_n [expr {$base + $y}]
  set in_fs [expr {$base + $row_h + ($row_h - $y)}]
  if {$first_flipped} {
    lassign [list [expr {$in_fs - $row_h}] [expr {$in_n + $row_h}]] in_n in_fs
  }
  foreach offset [list $in_n $in_fs] {
    add_pdn_stripe -grid {grid} -nets $net -layer {Metal2} -width $bias_width \
      -pitch [expr {2 * $row_h}] -offset $offset -extend_to_core_ring
  }
}
$metal2 setDirection VERTICAL

# Straps tying every line to the ring: one per net every 20 um, clear of the VDD/VSS
# TopMetal1 stripes' via stacks (offset 13.6, pitch 75.6).
add_pdn_stripe -grid {grid} -nets $bias_nets -layer {Metal4} -width {0.6} -spacing {1.2} \
  -pitch {20.0} -offset {4.0} -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal2 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
