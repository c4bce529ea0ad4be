* viomonitor_sequencer_cosim: the sequencer RTL (rtl/sequencer.sv) inside an
* analog deck, run by Icarus Verilog through ngspice's d_cosim code model
* (simulation="ivlng": /usr/local/lib/ngspice/ivlng.so loads Icarus's
* libvvp and runs the compiled design in it).
*
* Build first: `make` in the project root writes build/sequencer.vvp.
*
* Finding the compiled design: sim_args names "$ROOT/build/sequencer.vvp".
* ngspice expands no environment variable there and lower-cases the string.
* signoff replaces $ROOT/... with a link that it makes in each run's folder,
* so decks run by signoff (.include $ROOT/benches/sequencer_cosim.inc) need
* nothing more. For a deck run by hand, replace $ROOT with the project's
* absolute path (all lower-case) in copies of the deck and of this file:
*   sed "s|\$ROOT|$PWD|g" benches/sequencer_cosim.inc > RUNDIR/seq.inc
*
* One instance per deck: a second Icarus d_cosim instance in the same
* ngspice process crashes it.
*
* Levels: inputs switch at vddd/2 and outputs swing from 0 to vddd, from
* the global parameter vddd (signoff sets it for each corner; a deck run by
* hand needs `.param vddd=1.8`). The node vddd is not loaded; every level is
* taken from vss.
*
* Edges: XSPICE parts default to 1 ns delays and edges; here the input
* bridges and the pd gate add 0.2 ns each, d_cosim puts 0.2 ns between a
* Verilog event and its digital output, and the analog outputs ramp in 0.2 ns.
* A clk edge reaches the outputs about 0.6 ns later.
*
* Start in power-down: hold pd high from time 0. The registers have no reset
* value until pd rises for the Verilog (see por below).
*
* d_cosim takes the ports in declaration order, inputs then outputs, each
* vector from its most significant bit: [clk pd D7..D1] and
* [pd_analog boost reset_odd .. track_in code6..code0 valid].

.subckt viomonitor_sequencer_cosim clk pd d1 d2 d3 d4 d5 d6 d7
+ pd_analog boost reset_odd compare_odd transfer_odd
+ reset_even compare_even transfer_even track_in
+ code0 code1 code2 code3 code4 code5 code6 valid vddd vss

ain [%vd(clk vss) %vd(pd vss) %vd(d7 vss) %vd(d6 vss) %vd(d5 vss)
+    %vd(d4 vss) %vd(d3 vss) %vd(d2 vss) %vd(d1 vss) %vd(por vss)]
+   [dclk dpd_in dd7 dd6 dd5 dd4 dd3 dd2 dd1 dpor] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=0.2n fall_delay=0.2n

* Power-on edge: Icarus arms the always blocks only after d_cosim has set
* the inputs at time 0, so a pd that is high from the start gives no rising
* edge and the registers would stay unknown until the first clk edge. pd is
* held low for the Verilog until por rises at 0.5 ns, so a deck that starts
* in power-down resets the sequencer at about 1 ns.
vpor por vss pwl(0 0 0.5n {vddd})
apor [dpd_in dpor] dpd seq_por
.model seq_por d_and rise_delay=0.2n fall_delay=0.2n input_load=1f

aseq [dclk dpd dd7 dd6 dd5 dd4 dd3 dd2 dd1]
+    [dpda dboost dro dco dto dre dce dte dtrack
+     dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] seq_logic
.model seq_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer.vvp"] delay=0.2n

aout [dpda dboost dro dco dto dre dce dte dtrack
+     dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid]
+    [%vd(pd_analog vss) %vd(boost vss) %vd(reset_odd vss)
+     %vd(compare_odd vss) %vd(transfer_odd vss) %vd(reset_even vss)
+     %vd(compare_even vss) %vd(transfer_even vss) %vd(track_in vss)
+     %vd(code6 vss) %vd(code5 vss) %vd(code4 vss) %vd(code3 vss)
+     %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(valid vss)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n

.ends viomonitor_sequencer_cosim
