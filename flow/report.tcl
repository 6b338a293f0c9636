# one corner a session, so that no clock latency mixes corners
read_liberty $::env(REPORT_LIBERTY)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design $::env(DESIGN_NAME)
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# vectorless, with OpenSTA's default activity on the inputs
report_power -digits 6
