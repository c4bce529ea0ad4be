* viomonitor wake-up from power-down
* ----------------------------------------------------------------------------
* wake.sp    whole converter, power-down release to valid codes
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_slice.sp
.include $ROOT/spice/viomonitor_slice_matched.sp
.include $ROOT/spice/viomonitor_adc.sp
.include $ROOT/benches/sequencer_cosim.inc

.param vdd=1.8 vddd=1.8 cpd=2p

* ----------------------------------------------------------------------------
* supplies, clock and power-down
* ----------------------------------------------------------------------------
* PD falls at 1 us and the sequencer releases the analog part at the clock
* edge of 1.09375 us, so the first code is expected near 9.4 us and two more
* follow within the run.
Vdda   vdda  0  {vdd}
Vddd   vddd  0  {vddd}
Vclk   clks  0  pulse(0 {vddd} 31.25n 0.2n 0.2n 31.05n 62.5n)
Rclk   clks  clk  50
Vpd    pds   0  pwl(0 {vddd} 1u {vddd} 1.0002u 0)
Rpwd   pds   pd   50

* ----------------------------------------------------------------------------
* reference and photodiode
* ----------------------------------------------------------------------------
* Code 120.5 puts every reference near its full weight, so a bias line that
* is still short of its value moves the code. The converter measures the
* photocurrent against the current that enters IREF, which Vref reads, so the
* photocurrent is 120.5/128 of that current and not of the nominal 10 uA.
Iref   vdda  irefs 10u
Rref   vdda  irefs 10meg
Cref   irefs 0    1p
Vref   irefs iref 0

Bpd    isense 0   I = i(Vref) * 0.94140625
Vsense iin   isense 0
Cpd    iin   0    {cpd}
Rdark  iin   0    1g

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
* KLU takes the same time steps as the default solver in a quarter less
* time. The step is held to 10 ns, a sixth of a tick, in place of the 2 ns
* that tran takes from its print step, which only added points.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsense) i(vref) v(iref)
tran 2n 11.8u 0 10n
wrdata wake.txt v(pd) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsense) i(vref) v(iref)
.endc
.end
