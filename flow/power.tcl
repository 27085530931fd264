# Routed sequencer power at the typical corner

source [file join [file dirname [info script]] routed_design.tcl]

# Annotate the simulated frames
read_vcd -scope $::env(SEQUENCER_SCOPE) $::env(SEQUENCER_VCD)
report_activity_annotation -report_unannotated

# Report the groups, then the figures in mW
report_power -digits 4

set groups [sta::design_power [sta::cmd_scene]]
lassign $groups internal switching leakage total
set clock [lindex $groups 15]
foreach {name value} [list internal $internal switching $switching leakage $leakage total $total \
                          clock $clock] {
    puts [format "figure logic_%s_mw %.5e" $name [expr {$value * 1e3}]]
}
exit
