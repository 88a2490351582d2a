# ============================================================================
# tapcell.tcl : row cuts, then sg13g2_fill_2 taps among the tapless cells
# ============================================================================
# edtree cells carry no well or substrate ties, so taps go in a checkerboard
# whose distance follows LU.a and LU.b of the rule table and the row height.

source block/tap_distance.tcl

set tap_master sg13g2_fill_2
set rules_file rules/sg13g2.rules

# Row and site
set block [ord::get_db_block]
set rows  [$block getRows]
if { [llength $rows] == 0 } {
  error "tapcell.tcl: the floorplan has no rows"
}
set site       [[lindex $rows 0] getSite]
set dbu        [$block getDbUnitsPerMicron]
set site_width [expr { double([$site getWidth]) / $dbu }]
set row_height [expr { double([$site getHeight]) / $dbu }]

# Distance, and room for the widest tapless cell
set lu_a     [rule_value $rules_file LU.a]
set lu_b     [rule_value $rules_file LU.b]
set distance [tap_distance $lu_a $lu_b $row_height $site_width]

set tap [[ord::get_db] findMaster $tap_master]
if { $tap == "NULL" } {
  error "tapcell.tcl: no master $tap_master"
}
set tap_width [expr { double([$tap getWidth]) / $dbu }]
set widest    0.0
set widest_name ""
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [string match edtree_* [$master getName]] } {
    set width [expr { double([$master getWidth]) / $dbu }]
    if { $width > $widest } {
      set widest      $width
      set widest_name [$master getName]
    }
  }
}
set room [check_tap_room $distance $tap_width $widest_name $widest]
puts [format "tapcell.tcl: LU.a %.2f um, LU.b %.2f um, row height %.2f um, tap distance %.2f um,\
 %.2f um between taps for %s of %.2f um" $lu_a $lu_b $row_height $distance $room $widest_name $widest]

cut_rows
place_tapcells -master $tap_master -distance $distance
