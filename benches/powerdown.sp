* viomonitor power-down supply current
* ----------------------------------------------------------------------------
* powerdown.sp    whole converter held in power-down, input lit
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_slice.sp
.include $ROOT/spice/viomonitor_slice_matched.sp
.include $ROOT/spice/viomonitor_adc.sp
.include $ROOT/benches/sequencer_cosim.inc

.param vdd=1.8 vddd=1.8 cpd=2p

* Gear damps the ringing that trapezoidal integration leaves on a source current.
* KLU is left out, because with it the operating point in power-down fails to
* converge and the transient then crawls from a wrong state.
.options method=gear

* ----------------------------------------------------------------------------
* supplies, clock and power-down
* ----------------------------------------------------------------------------
* The macro's VDDA pin is fed through the ammeter Vima, and the reference
* source hangs on the bench side of it, so the figure holds the macro alone.
* The clock takes 0.5 ns edges, the slowest that a phase driver puts out
* (0.4 to 0.5 ns from 10 to 90%), because sharper ones only add steps.
Vdda   vdda  0     {vdd}
Vima   vdda  vddam 0
Vddd   vddd  0     {vddd}
Vclk   clks  0     pulse(0 {vddd} 31.1n 0.5n 0.5n 30.75n 62.5n)
Rclk   clks  clk   50
Vpd    pds   0     {vddd}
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
+      code0 code1 code2 code3 code4 code5 code6 valid vddd 0 viomonitor_sequencer_cosim

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* The current is averaged over the last 2 us of the transient. An operating
* point alone could hide a latch left mid-rail by ngspice's transient fallback.
.control
set num_threads=1
save i(vima) v(pd_analog) v(iin) v(iref)
tran 5n 4u 0 10n
meas tran ima avg i(vima) from=2u to=4u
meas tran vpda find v(pd_analog) at=4u
meas tran viin find v(iin) at=4u
meas tran viref find v(iref) at=4u
let ivdda = ima * 1e6
echo "ivdda_ua = $&ivdda"
echo "pd_analog_v = $&vpda"
echo "iin_v = $&viin"
echo "iref_v = $&viref"
.endc
.end
