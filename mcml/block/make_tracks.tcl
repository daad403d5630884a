# Routing tracks of a block with MCML cells (MAKE_TRACKS of mcml/block/design.py's config.mk):
# the platform's make_tracks.tcl, with the horizontal tracks of some layers moved onto the
# row grid. The platform lays Metal1 and Metal3 0.48 apart from the die origin, which
# crosses the 3.78 um rows at eight phases: a pin boxed in by a cell's internal Metal2
# then finds no Metal3 track in reach of its Via2 in some rows, and a kit pin under a bias
# line gets Via1 access points (on Metal1 tracks) whose Metal2 pad comes Mn.b-close to
# the line. Here those layers' tracks sit at MCML_ROW_TRACKS ("layers pitch offset",
# from mcml/template.py) above every row edge, so N and FS rows see the same tracks.
# Reads: PLATFORM_DIR, MCML_ROW_TRACKS.

set row_layers [lrange $::env(MCML_ROW_TRACKS) 0 end-2]
lassign [lrange $::env(MCML_ROW_TRACKS) end-1 end] row_pitch row_offset
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set row_y [[[lindex [$block getRows] 0] getBBox] yMin]
foreach row [$block getRows] {
  set row_y [expr {min($row_y, [[$row getBBox] yMin])}]
}
set y_offset [format %.3f [expr {fmod(double($row_y) / $dbu + $row_offset, $row_pitch)}]]

set fh [open [file join $::env(PLATFORM_DIR) make_tracks.tcl]]
foreach line [split [read $fh] "\n"] {
  if {[regexp {^\s*make_tracks\s+(\S+)\s} $line -> layer] && $layer in $row_layers} {
    regsub -- {-y_offset\s+\S+} $line "-y_offset $y_offset" line
    regsub -- {-y_pitch\s+\S+} $line "-y_pitch $row_pitch" line
  }
  if {[string trim $line] ne "" && ![string match "#*" [string trim $line]]} {
    puts "make_tracks.tcl: $line"
    eval $line
  }
}
close $fh
