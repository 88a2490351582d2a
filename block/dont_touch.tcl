# ============================================================================
# dont_touch.tcl : keep the edtree build as `edtree tree` wrote it
# ============================================================================
# Sourced by the flow as PRE_FLOORPLAN_TCL, right after the synthesised
# netlist is loaded and before eliminate_dead_logic, repair_timing and every
# later step that can change a netlist (architecture section 8). Dummy
# dividers and dummy loads have no logical purpose and would be removed
# without it.

# dont_touch instances are skipped by global_connect, so the supply pins are
# joined to VDD and VSS first, as the platform's pdn.tcl joins them later.
set instances [get_cells *]
set nets      [get_nets *]
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
if { [llength $instances] == 0 || [llength $nets] == 0 } {
  error "dont_touch.tcl: the loaded netlist has no instances or no nets"
}
set_dont_touch $instances
set_dont_touch $nets
puts "dont_touch.tcl: [llength $instances] instances and [llength $nets] nets set dont_touch"
