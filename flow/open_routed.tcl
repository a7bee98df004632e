# Routed tx_digital at one library, extracted, with its constraints read on the built tree
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)

# parasitics
# The kit's extraction rules are nominal, so the wires are scaled to the library's corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $::env(FLOW_RC_SCALE) -cc_factor $::env(FLOW_RC_SCALE) \
    -gndc_factor $::env(FLOW_RC_SCALE)
write_spef $::env(FLOW_SPEF)

# constraints
# The SDC takes its port budgets from the built tree, and its loads are only timed right once
# the parasitics are read again after it.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
