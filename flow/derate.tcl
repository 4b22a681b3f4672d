# Every stage of the flow sources this file (LAYER_PARASITICS_FILE) right after its SDC.
# The derate is set here because write_sdc leaves set_timing_derate out of the SDC
# that each stage hands to the next.
source $::env(PLATFORM_DIR)/setRC.tcl
set_timing_derate -early 0.95
set_timing_derate -late 1.05
