# ============================================================================
# skip_cts.tcl : no clock tree synthesis on the edtree build
# ============================================================================
# Every clock pair is driven by the cells that block/tree.toml names, both
# legs alike, so the placed database is written as the CTS step's result and
# the step ends before repair_clock_inverters and clock_tree_synthesis.

orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
puts "skip_cts.tcl: no clock tree synthesis; 4_1_cts.odb is the placed database"
exit 0
