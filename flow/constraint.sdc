# Sequencer constraints

current_design sequencer

set period 125.0
set io_delay [expr {0.2 * $period}]

# Place the falling edge at 40 % of the period
# CLK may have a duty cycle of 40 to 59 %. The strobe flop is clocked on the falling edge from
# registers clocked on the rising one, so that half-cycle path is timed over the shortest high time.
create_clock -name clk -period $period -waveform [list 0 [expr {0.4 * $period}]] [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {rst_n test qtop qbot}]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 12 [current_design]

# Time the decisions and the outputs against CLK
set_input_delay -max $io_delay -clock clk [get_ports {qtop qbot}]
set_input_delay -min 0 -clock clk [get_ports {qtop qbot}]
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Bound the asynchronous inputs
# TEST enters a two-flop synchroniser. RST_N may rise at any moment, because on the first edge
# after reset only the lowest bit of the tick count (40 or 41) and the synchroniser's first flop
# can take a new value, and either outcome is a valid state. Both inputs keep a one-period bound
# in place of a clocked check and have no hold or removal check.
set_input_delay 0 -clock clk [get_ports {test rst_n}]
set_max_delay -ignore_clock_latency -from [get_ports {test rst_n}] $period
set_false_path -hold -from [get_ports {test rst_n}]
