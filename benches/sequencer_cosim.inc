* ----------------------------------------------------------------------------
* sequencer_cosim.inc    sequencer RTL in Icarus through d_cosim
* ----------------------------------------------------------------------------
.subckt viomonitor_sequencer_cosim clk pd d1 d2 d3 d4 d5 d6 d7
+ pd_analog boost reset_odd compare_odd transfer_odd
+ reset_even compare_even transfer_even track_in
+ code0 code1 code2 code3 code4 code5 code6 valid vddd vss

* input bridges
* Levels follow the parameter vddd, and the node vddd is left unloaded.
* XSPICE parts default to 1 ns edges and delays, so every part here sets
* 0.2 ns, and a clk edge reaches the outputs about 0.6 ns later.
ain [%vd(clk vss) %vd(pd vss) %vd(d7 vss) %vd(d6 vss) %vd(d5 vss)
+    %vd(d4 vss) %vd(d3 vss) %vd(d2 vss) %vd(d1 vss) %vd(por vss)]
+   [dclk dpd_in dd7 dd6 dd5 dd4 dd3 dd2 dd1 dpor] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=0.2n fall_delay=0.2n

* power-on edge
* Icarus arms its always blocks only after d_cosim has set the inputs at
* time 0, so a pd that is high from the start gives no rising edge and the
* registers would stay unknown until the first clk edge. The Verilog sees pd
* low until por rises at 0.5 ns, so a deck that starts in power-down resets
* the sequencer at about 1 ns.
vpor por vss pwl(0 0 0.5n {vddd})
apor [dpd_in dpor] dpd seq_por
.model seq_por d_and rise_delay=0.2n fall_delay=0.2n input_load=1f

* sequencer
* d_cosim takes the ports in declaration order, inputs then outputs, and
* each vector from its most significant bit.
* ngspice lower-cases sim_args and expands no variable in it, so signoff
* links $ROOT/build/sequencer.vvp into each run's folder. A deck run by hand
* needs a copy of this file with $ROOT replaced by a lower-case path.
* Keep one instance per deck, because a second Icarus d_cosim instance
* crashes ngspice.
aseq [dclk dpd dd7 dd6 dd5 dd4 dd3 dd2 dd1]
+    [dpda dboost dro dco dto dre dce dte dtrack
+     dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] seq_logic
.model seq_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer.vvp"] delay=0.2n

* output bridges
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
