# ---------------------------------------------------------------------------
# sequencer.sdc   16 MHz clock, ports and the 5% derate
# ---------------------------------------------------------------------------
current_design viomonitor_sequencer

set period   62.5
set io_share 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# decisions and phases
# The decisions come from the comparator latches, and the phases go to the
# phase drivers. Both are given a fifth of the period outside the block.
set_input_delay  [expr {$period * $io_share}] -clock clk [get_ports decision*]
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# PD is asynchronous to CLK. It resets every register at once, and its
# release reaches the counter only through the synchroniser.
set_false_path -from [get_ports pd]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
