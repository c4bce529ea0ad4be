* viomonitor static conversion at code centres
* ----------------------------------------------------------------------------
* static.sp    whole converter, 16 DC levels at code centres
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_slice.sp
.include $ROOT/spice/viomonitor_slice_matched.sp
.include $ROOT/spice/viomonitor_adc.sp
.include $ROOT/benches/sequencer_cosim.inc

.param vdd=1.8 vddd=1.8 cpd=2p

* ----------------------------------------------------------------------------
* supplies, clock and power-down
* ----------------------------------------------------------------------------
Vdda   vdda  0  {vdd}
Vddd   vddd  0  {vddd}
Vclk   clks  0  pulse(0 {vddd} 31.25n 0.2n 0.2n 31.05n 62.5n)
Rclk   clks  clk  50
Vpd    pds   0  pwl(0 {vddd} 1u {vddd} 1.0002u 0)
Rpwd   pds   pd   50

* ----------------------------------------------------------------------------
* reference and photodiode
* ----------------------------------------------------------------------------
* PD releases at the clock edge of 1.09375 us, so sample n is taken at
* 6.09375 us + n us. The first level is held through samples 0 and 1, so the
* first sample after wake-up is not judged. Every later level steps half a
* period before its one sample.
* The converter measures the photocurrent against the current that enters
* IREF, which Vref reads. The source's 10 MOhm adds 0.7 to 1.2% to the nominal
* 10 uA over the corners, so each level is set in uA of a 10 uA full scale on
* Vlevel and the photocurrent is that fraction of the pin current.
Iref   vdda  irefs 10u
Rref   vdda  irefs 10meg
Cref   irefs 0    1p
Vref   irefs iref 0

Vlevel level 0 pwl(
+ 0          0.3516    7.59375u   0.3516    7.60375u   0.9766    8.59375u   0.9766
+ 8.60375u   1.6016    9.59375u   1.6016    9.60375u   2.2266    10.59375u  2.2266
+ 10.60375u  2.8516    11.59375u  2.8516    11.60375u  3.4766    12.59375u  3.4766
+ 12.60375u  4.1016    13.59375u  4.1016    13.60375u  4.7266    14.59375u  4.7266
+ 14.60375u  5.3516    15.59375u  5.3516    15.60375u  5.9766    16.59375u  5.9766
+ 16.60375u  6.6016    17.59375u  6.6016    17.60375u  7.2266    18.59375u  7.2266
+ 18.60375u  7.8516    19.59375u  7.8516    19.60375u  8.4766    20.59375u  8.4766
+ 20.60375u  9.1016    21.59375u  9.1016    21.60375u  9.7266)
Bpd    isense 0   I = i(Vref) * v(level) / 10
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
* time. The step is held to 10 ns, the photodiode source's edge, in place of
* the 2 ns that tran takes from its print step, which only added points.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsense) i(vref) v(iref)
tran 2n 25.6u 0 10n
wrdata codes.txt v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsense) i(vref) v(iref)
.endc
.end
