# Routed sequencer with its extracted wires

read_db $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIB)

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires with the session's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RCX)
write_spef $::env(SEQUENCER_SPEF)
read_spef $::env(SEQUENCER_SPEF)
