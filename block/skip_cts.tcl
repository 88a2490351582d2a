# ============================================================================
# skip_cts.tcl : no clock tree synthesis on the edtree build
# ============================================================================
# Sourced by the flow as PRE_CTS_TCL, after the placed database is loaded
# and before repair_clock_inverters and clock_tree_synthesis. Every clock
# pair of the edtree build is driven by the cells that block/tree.toml names,
# both legs alike (architecture section 8), so this step writes the placed
# database unchanged as the step's result and ends the step.

orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
puts "skip_cts.tcl: no clock tree synthesis; 4_1_cts.odb is the placed database"
exit 0
