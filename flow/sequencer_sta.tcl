# ---------------------------------------------------------------------------
# sequencer_sta.tcl   routed sequencer slack at one Liberty corner
# ---------------------------------------------------------------------------
# Run as: sta -no_init -exit flow/sequencer_sta.tcl, with LIB, NETLIST, SPEF
# and SDC set.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design viomonitor_sequencer
read_spef $::env(SPEF)
read_sdc $::env(SDC)

# The clock tree is built, so its own delays count.
set_propagated_clock [all_clocks]

puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"
