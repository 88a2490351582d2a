# ============================================================================
# place_distributor.tcl : the clock distributor at fixed, mirrored sites
# ============================================================================
# Free placement cannot hold the three distributor paths within the 2 % load
# match, so each path takes one row with its cells in the same columns, and
# the CK1 and CK3 rows sit two rows below and above the CK2 row, which gives
# the three rows one orientation and one tap pattern. The instances are FIRM,
# so detailed placement keeps them.

# Path rows from bottom to top, "-" for an empty slot. The clock runs from
# right to left, so the two narrow buffers take the short span between the
# core's edge and the first tap. CK2 and CK3 share the level-a divider.
set paths {
  ck1 {dccd_buf1n dccd_buf1 dccd_dummy_b1 dccd_b1_dly dccd_dummy_a1 dccd_a1_dly}
  ck2 {dccd_buf2n dccd_buf2 dccd_dummy_b2 dccd_b2_dly -             dccd_a23_div}
  ck3 {dccd_buf3n dccd_buf3 dccd_dummy_b3 dccd_b3_div -             -}
}
set row_step 2

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

# Every distributor instance of the netlist is in the table, and no other
set listed {}
foreach {path cells} $paths {
  foreach name $cells {
    if { $name == "-" } { continue }
    if { [$block findInst $name] == "NULL" } {
      error "place_distributor.tcl: the netlist has no instance $name"
    }
    lappend listed $name
  }
}
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [string match dccd_* $name] && ![string match dccd_load* $name] && [lsearch -exact $listed $name] < 0 } {
    error "place_distributor.tcl: distributor instance $name has no site in the table"
  }
}

# Column widths: the widest cell of each column
set columns [llength [lindex $paths 1]]
set widths {}
for { set c 0 } { $c < $columns } { incr c } {
  set width 0
  foreach {path cells} $paths {
    set name [lindex $cells $c]
    if { $name == "-" } { continue }
    set width [expr { max($width, [[[$block findInst $name] getMaster] getWidth]) }]
  }
  lappend widths $width
}

# Rows: cut_rows may split a row into segments, so rows are told apart by
# their height, and the middle one holds CK2
set rows [$block getRows]
proc row_at_y { rows y } {
  foreach row $rows {
    if { [lindex [$row getOrigin] 1] == $y } { return $row }
  }
  return ""
}
set ys {}
foreach row $rows { lappend ys [lindex [$row getOrigin] 1] }
set ys [lsort -integer -unique $ys]
if { [llength $ys] < 2 * $row_step + 1 } {
  error "place_distributor.tcl: the core has [llength $ys] row heights, too few for the distributor"
}
set centre [expr { [llength $ys] / 2 }]
set path_ys [list [lindex $ys [expr { $centre - $row_step }]] [lindex $ys $centre] \
  [lindex $ys [expr { $centre + $row_step }]]]

# Sites of a row height that a tap already covers
proc tap_spans { block y } {
  set spans {}
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] != "sg13g2_fill_2" } { continue }
    set box [$inst getBBox]
    if { [$box yMin] == $y } {
      lappend spans [list [$box xMin] [$box xMax]]
    }
  }
  return [lsort -integer -index 0 $spans]
}
set taps [tap_spans $block [lindex $path_ys 1]]
foreach y $path_ys {
  if { [tap_spans $block $y] != $taps } {
    error "place_distributor.tcl: the taps of the path rows differ, so the rows cannot be alike"
  }
}

# Column x positions: a column that would cover a tap starts just past it,
# and the group moves towards the middle by whole tap pitches
if { [llength $taps] < 2 } {
  error "place_distributor.tcl: the path rows hold fewer than two taps"
}
set core  [$block getCoreArea]
set pitch [expr { [lindex $taps 1 0] - [lindex $taps 0 0] }]
proc walk { x widths taps } {
  set xs {}
  foreach w $widths {
    foreach span $taps {
      lassign $span t0 t1
      if { $x < $t1 && $x + $w > $t0 } { set x $t1 }
    }
    lappend xs $x
    incr x $w
  }
  return [list $xs $x]
}
lassign [walk [$core xMin] $widths $taps] xs end
set span  [expr { $end - [lindex $xs 0] }]
set shift [expr { (([$core xMax] - [$core xMin] - $span) / 2 / $pitch) * $pitch }]
if { $shift > 0 } {
  lassign [walk [expr { [$core xMin] + $shift }] $widths $taps] xs end
}
if { $end > [$core xMax] } {
  error "place_distributor.tcl: the distributor rows need [expr { double($span) / $dbu }] um,\
 more than the core's [expr { double([$core xMax] - [$core xMin]) / $dbu }] um"
}

set k 0
foreach {path cells} $paths {
  set y [lindex $path_ys $k]
  set row [row_at_y $rows $y]
  set orient [$row getOrient]
  for { set c 0 } { $c < $columns } { incr c } {
    set name [lindex $cells $c]
    if { $name == "-" } { continue }
    set inst [$block findInst $name]
    $inst setOrient $orient
    $inst setLocation [lindex $xs $c] $y
    $inst setPlacementStatus FIRM
  }
  incr k
}
puts "place_distributor.tcl: [llength $listed] distributor cells placed in rows at\
 [join [lmap y $path_ys { expr { double($y) / $dbu } }] {, }] um, columns at\
 [join [lmap x $xs { expr { double($x) / $dbu } }] {, }] um"
