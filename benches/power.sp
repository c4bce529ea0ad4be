* viomonitor analog supply current while converting
* ----------------------------------------------------------------------------
* power.sp    whole converter at full scale, VDDA part of power
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_slice.sp
.include $ROOT/spice/viomonitor_slice_matched.sp
.include $ROOT/spice/viomonitor_adc.sp
.include $ROOT/benches/sequencer_cosim.inc

.param vdd=1.8 vddd=1.8 cpd=2p

* Gear damps the ringing that trapezoidal integration leaves on a source current.
* KLU takes the same time steps as the default solver in a quarter less time.
.options method=gear klu

* ----------------------------------------------------------------------------
* supplies, clock and power-down
* ----------------------------------------------------------------------------
* Vdda feeds the macro alone and the reference source has its own supply
* Vddr, so Vdda's current is the figure. A 0 V ammeter in series with the
* pin made KLU's operating point fail to converge.
* PD falls at 0.5 us, the release edge is 0.59375 us, and sample n is taken
* at 5.59375 us + n us.
* The clock and PD take 0.5 ns edges, the slowest that a phase driver puts
* out (0.4 to 0.5 ns from 10 to 90%), because sharper ones only add steps.
Vdda   vdda  0     {vdd}
Vddr   vddr  0     {vdd}
Vddd   vddd  0     {vddd}
Vclk   clks  0     pulse(0 {vddd} 31.1n 0.5n 0.5n 30.75n 62.5n)
Rclk   clks  clk   50
Vpd    pds   0     pwl(0 {vddd} 0.49985u {vddd} 0.50035u 0)
Rpwd   pds   pd    50

* ----------------------------------------------------------------------------
* reference and photodiode
* ----------------------------------------------------------------------------
Iref   vddr  iref  10u
Rref   vddr  iref  10meg
Cref   iref  0     1p

Ipd    iin   0     10u
Cpd    iin   0     {cpd}
Rdark  iin   0     1g

* ----------------------------------------------------------------------------
* converter and sequencer
* ----------------------------------------------------------------------------
XADC   iin iref pd_analog boost track_in transfer_odd transfer_even compare_odd compare_even
+      d1 d2 d3 d4 d5 d6 d7 vdda 0 viomonitor_adc
XSEQ   clk pd d1 d2 d3 d4 d5 d6 d7 pd_analog boost reset_odd compare_odd transfer_odd
+      reset_even compare_even transfer_even track_in
+      code0 code1 code2 code3 code4 code5 code6 valid vddd 0 viomonitor_sequencer_cosim

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* VDDA is averaged over the two conversions sampled at 5.59375 and
* 6.59375 us, the first ones after the 80-tick settling count. Their codes,
* presented at 8.9 and 9.9 us, must read 126 or 127, or no figure is printed.
* The decisions are written for the logic run, which replays them.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdda) v(vddd) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+    v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 2n 10u 0 10n
meas tran ima avg i(vdda) from=5.59375u to=7.59375u

* codes at the middle of each valid pulse
let logic = v(vddd) / 2
let flag = v(valid) gt logic
let word = (v(code6) gt logic) * 64 + (v(code5) gt logic) * 32 + (v(code4) gt logic) * 16
+        + (v(code3) gt logic) * 8 + (v(code2) gt logic) * 4 + (v(code1) gt logic) * 2 + (v(code0) gt logic)
meas tran valid_a find flag at=8.9375u
meas tran valid_b find flag at=9.9375u
meas tran code_a  find word at=8.9375u
meas tran code_b  find word at=9.9375u
let flagged = valid_a * valid_b
let full = (code_a ge 126) * (code_b ge 126)
echo "analog codes $&code_a $&code_b, valid $&valid_a $&valid_b"
wrdata decisions.txt v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)

let ivdda = -ima * 1e6
if flagged * full > 0.5
  echo "ivdda_ua = $&ivdda"
else
  echo "power: the converter is not converting at full scale, so no supply figure"
end
.endc
.end
