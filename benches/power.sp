* viomonitor supply current while converting
* ----------------------------------------------------------------------------
* power.sp    whole converter with the sequencer as kit cells
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_slice.sp
.include $ROOT/spice/viomonitor_slice_matched.sp
.include $ROOT/spice/viomonitor_adc.sp
.include $ROOT/build/sequencer_cells.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vddd=1.8 cpd=2p

* Gear damps the ringing that trapezoidal integration leaves on a source current.
.options method=gear

* ----------------------------------------------------------------------------
* supplies, clock and power-down
* ----------------------------------------------------------------------------
* Each supply pin of the macro is fed through its own ammeter, and the
* reference source hangs on the bench side of Vima, so the figures hold the
* macro alone. PD falls at 0.5 us, the release edge is 0.59375 us, and
* sample n is taken at 3.59375 us + n us.
Vdda   vdda  0     {vdd}
Vima   vdda  vddam 0
Vddd   vddd  0     {vddd}
Vimd   vddd  vdddm 0
Vclk   clks  0     pulse(0 {vddd} 31.25n 0.2n 0.2n 31.05n 62.5n)
Rclk   clks  clk   50
Vpd    pds   0     pwl(0 {vddd} 0.5u {vddd} 0.5002u 0)
Rpwd   pds   pd    50

* ----------------------------------------------------------------------------
* reference and photodiode
* ----------------------------------------------------------------------------
Iref   vdda  iref  10u
Rref   vdda  iref  10meg
Cref   iref  0     1p

Ipd    iin   0     10u
Cpd    iin   0     {cpd}
Rdark  iin   0     1g

* ----------------------------------------------------------------------------
* converter and sequencer
* ----------------------------------------------------------------------------
XADC   iin iref pd_analog boost track_in transfer_odd transfer_even compare_odd compare_even
+      d1 d2 d3 d4 d5 d6 d7 vddam 0 viomonitor_adc
XSEQ   clk pd d1 d2 d3 d4 d5 d6 d7 pd_analog boost reset_odd compare_odd transfer_odd
+      reset_even compare_even transfer_even track_in
+      code0 code1 code2 code3 code4 code5 code6 valid vdddm 0 viomonitor_sequencer_cells

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* The supplies are averaged over the four conversions sampled from 5.59375 us
* on, the first ones after the 80-tick settling count. Their codes, presented
* at 8.9 to 11.9 us, must all read 126 or 127 at full scale, or no figure is
* printed, because the current of a converter that does not convert is no
* answer.
.control
set num_threads=1
save i(vima) i(vimd) v(vddd) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 12.05u
meas tran ima avg i(vima) from=5.59375u to=9.59375u
meas tran imd avg i(vimd) from=5.59375u to=9.59375u

* codes at the middle of each valid pulse
let logic = v(vddd) / 2
let flag = v(valid) gt logic
let word = (v(code6) gt logic) * 64 + (v(code5) gt logic) * 32 + (v(code4) gt logic) * 16
+        + (v(code3) gt logic) * 8 + (v(code2) gt logic) * 4 + (v(code1) gt logic) * 2 + (v(code0) gt logic)
meas tran valid_a find flag at=8.9375u
meas tran valid_b find flag at=9.9375u
meas tran valid_c find flag at=10.9375u
meas tran valid_d find flag at=11.9375u
meas tran code_a  find word at=8.9375u
meas tran code_b  find word at=9.9375u
meas tran code_c  find word at=10.9375u
meas tran code_d  find word at=11.9375u
let flagged = valid_a * valid_b * valid_c * valid_d
let full = (code_a ge 126) * (code_b ge 126) * (code_c ge 126) * (code_d ge 126)
echo "power codes $&code_a $&code_b $&code_c $&code_d, valid $&valid_a $&valid_b $&valid_c $&valid_d"

let ivdda = ima * 1e6
let ivddd = imd * 1e6
let supply = ivdda + ivddd
if flagged * full > 0.5
  echo "supply_ua = $&supply"
  echo "ivdda_ua = $&ivdda"
  echo "ivddd_ua = $&ivddd"
else
  echo "power: the converter is not converting at full scale, so no supply figure"
end
.endc
.end
