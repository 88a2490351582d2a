# ============================================================================
# dont_touch.tcl : keep the edtree build as edtree tree wrote it
# ============================================================================
# The floorplan step runs eliminate_dead_logic and repair_timing right after
# this hook, and would remove the dummy dividers and loads. global_connect
# skips dont_touch instances, so the supply pins are joined first.

set instances [get_cells *]
set nets      [get_nets *]
if { [llength $instances] == 0 || [llength $nets] == 0 } {
  error "dont_touch.tcl: the loaded netlist has no instances or no nets"
}

# Supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch $instances
set_dont_touch $nets
puts "dont_touch.tcl: [llength $instances] instances and [llength $nets] nets set dont_touch"
