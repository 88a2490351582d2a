# ============================================================================
# tap_distance.tcl : checkerboard tap distance from the latch-up rules
# ============================================================================
# Every point of a row lies within one row height of the rail of its tap and
# at most the tap distance from it along the row, so the distance is the
# largest multiple of the site width that keeps sqrt(distance^2 + height^2)
# within both LU.a and LU.b. Two taps of a row are twice the distance apart.

proc rule_value { path name } {
  if { ![file readable $path] } {
    error "tap_distance.tcl: cannot read $path"
  }
  set channel [open $path r]
  set found ""
  while { [gets $channel line] >= 0 } {
    if { [lindex $line 0] == $name } {
      set found [lindex $line 2]
    }
  }
  close $channel
  if { $found == "" || ![string is double -strict $found] || $found <= 0 } {
    error "tap_distance.tcl: $path gives no positive number for $name"
  }
  return $found
}

proc tap_distance { lu_a lu_b row_height site_width } {
  set latchup [expr { min($lu_a, $lu_b) }]
  if { $latchup <= $row_height } {
    error "tap_distance.tcl: LU.a and LU.b ($latchup um) do not exceed the row height ($row_height um)"
  }
  set reach [expr { sqrt($latchup * $latchup - $row_height * $row_height) }]
  return [expr { floor($reach / $site_width + 1e-9) * $site_width }]
}

proc check_tap_room { distance tap_width cell width } {
  set room [expr { 2 * $distance - $tap_width }]
  if { $width > $room + 1e-9 } {
    error "tap_distance.tcl: $cell ($width um) is wider than the $room um between two taps"
  }
  return $room
}
