# ---------------------------------------------------------------------------
# sequencer_cells.tcl   sequencer synthesised into sky130_fd_sc_hd cells
# ---------------------------------------------------------------------------
# Run as: yosys -c flow/sequencer_cells.tcl, with OUT set to the JSON netlist.
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     $::env(OUT)

# ---------------------------------------------------------------------------
# Read and elaborate
# ---------------------------------------------------------------------------
read_slang rtl/sequencer.sv --top viomonitor_sequencer
hierarchy -check -top viomonitor_sequencer
read_liberty -lib $liberty

# ---------------------------------------------------------------------------
# Synthesis and mapping
# ---------------------------------------------------------------------------
# Low-power and probe cells need pins that the plain netlist does not give
# them, and clock-tree and delay cells are left to the layout flow.
synth -top viomonitor_sequencer -flatten
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt -purge
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkinv* -dont_use *clkbuf* -dont_use *dlygate*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge

# transfer_even and track_in are the same flip-flop after merging, and a
# subcircuit cannot put two ports on one net, so one of them gets a buffer.
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# ---------------------------------------------------------------------------
# Reports and netlist
# ---------------------------------------------------------------------------
check -assert
stat -liberty $liberty
write_json $out
