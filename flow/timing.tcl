# ============================================================================
# timing.tcl  Routed pudrin_ctrl timed at one corner
# ============================================================================
read_db $::env(TIMING_ODB)
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
# The platform ships one nominal OpenRCX rule set. The extracted R and C are
# scaled up at the slow corner and down at the fast one, to stand in for the
# kit's RC corners.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
adjust_rc -res_factor  $::env(TIMING_RC_SCALE) \
          -cc_factor   $::env(TIMING_RC_SCALE) \
          -gndc_factor $::env(TIMING_RC_SCALE)
write_spef $::env(TIMING_SPEF)
read_spef  $::env(TIMING_SPEF)

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
# The SDC sets the same derates for the flow's repair. They are set again so
# that the figures keep them whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
