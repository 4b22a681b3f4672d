# DESIGN AT ONE CORNER
# One Liberty view a session, so the corners never mix in a path.
set here [file dirname [file normalize [info script]]]
read_liberty $::env(CORLEX_LIB)
read_db $::env(CORLEX_ODB)
set ::clock_tree_built 1
read_sdc $here/corlex_seq.sdc
source $here/derate.tcl

# PARASITICS
# The flow's rules hold one nominal corner. Resistance and capacitance are
# scaled together, up at the slow corner and down at the fast one.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
set scale $::env(CORLEX_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(CORLEX_SPEF)
read_spef $::env(CORLEX_SPEF)

# REPORTS
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4
report_power -digits 6
