# Worst slack at one corner

# Load the finished layout with this corner's Liberty only
set corner $::env(SLACK_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Report setup and hold
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
