# ============================================================================
# tapcell.tcl : row cuts, then sg13g2_fill_2 taps among the tapless cells
# ============================================================================
# Sourced by the flow as TAPCELL_TCL. edtree cells carry no well or
# substrate ties, so taps go in a checkerboard whose distance follows LU.a
# and LU.b of rules/sg13g2.rules and the row height (architecture section
# 8). Every point of a row lies within one row height of the rail of its tap
# and at most the tap distance from it along the row, so the distance is the
# largest multiple of the site width that keeps sqrt(distance^2 + height^2)
# within both rules. Two taps of a row are twice the distance apart, and the
# widest edtree cell must fit between them.

set tap_master  sg13g2_fill_2
set rules_file  rules/sg13g2.rules

proc rule_value { path name } {
  set channel [open $path r]
  set found ""
  while { [gets $channel line] >= 0 } {
    if { [llength $line] == 3 && [lindex $line 0] == $name } {
      set found [lindex $line 2]
    }
  }
  close $channel
  if { $found == "" || ![string is double -strict $found] } {
    error "tapcell.tcl: $path gives no number for $name"
  }
  return $found
}

set block [ord::get_db_block]
set rows  [$block getRows]
if { [llength $rows] == 0 } {
  error "tapcell.tcl: the floorplan has no rows"
}
set site        [[lindex $rows 0] getSite]
set dbu         [$block getDbUnitsPerMicron]
set site_width  [expr { double([$site getWidth]) / $dbu }]
set row_height  [expr { double([$site getHeight]) / $dbu }]

set latchup [expr { min([rule_value $rules_file LU.a], [rule_value $rules_file LU.b]) }]
if { $latchup <= $row_height } {
  error "tapcell.tcl: LU.a and LU.b ($latchup um) do not exceed the row height ($row_height um)"
}
set reach    [expr { sqrt($latchup * $latchup - $row_height * $row_height) }]
set distance [expr { floor($reach / $site_width + 1e-9) * $site_width }]

# The widest tapless cell of the netlist must fit between two taps of a row
set db         [ord::get_db]
set tap        [$db findMaster $tap_master]
if { $tap == "NULL" } {
  error "tapcell.tcl: no master $tap_master"
}
set tap_width  [expr { double([$tap getWidth]) / $dbu }]
set widest     0.0
set widest_name ""
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [string match edtree_* [$master getName]] } {
    set width [expr { double([$master getWidth]) / $dbu }]
    if { $width > $widest } {
      set widest $width
      set widest_name [$master getName]
    }
  }
}
set room [expr { 2 * $distance - $tap_width }]
if { $widest > $room } {
  error "tapcell.tcl: $widest_name ($widest um) is wider than the $room um between two taps"
}
puts [format "tapcell.tcl: LU.a and LU.b %.2f um, row height %.2f um, tap distance %.2f um,\
 %.2f um between taps for %s of %.2f um" $latchup $row_height $distance $room $widest_name $widest]

cut_rows
place_tapcells -master $tap_master -distance $distance
