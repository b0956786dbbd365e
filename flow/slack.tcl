# Sequencer slack at each corner

# Load the routed block with both corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

# Report setup and hold at each corner
foreach corner {slow fast} {
  foreach check {max min} {
    report_checks -scenes $corner -path_delay $check -format full_clock -digits 3 \
      > $::env(SLACK_DIR)/${corner}_${check}.rpt
  }
}
