* viomonitor first code after large input steps
* ----------------------------------------------------------------------------
* step.sp    whole converter, input steps across the range
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_slice.sp
.include $ROOT/spice/viomonitor_slice_matched.sp
.include $ROOT/spice/viomonitor_adc.sp
.include $ROOT/benches/sequencer_cosim.inc

.param vdd=1.8 vddd=1.8 cpd=2p

* ----------------------------------------------------------------------------
* supplies, clock and power-down
* ----------------------------------------------------------------------------
* PD falls at 0.5 us and the sequencer releases the analog part at the clock
* edge of 0.59375 us, so sample n is taken at 5.59375 us + n us.
* The clock and PD take 0.5 ns edges, the slowest that a phase driver puts
* out (0.4 to 0.5 ns from 10 to 90%), because sharper ones only add steps.
Vdda   vdda  0  {vdd}
Vddd   vddd  0  {vddd}
Vclk   clks  0  pulse(0 {vddd} 31.1n 0.5n 0.5n 30.75n 62.5n)
Rclk   clks  clk  50
Vpd    pds   0  pwl(0 {vddd} 0.49985u {vddd} 0.50035u 0)
Rpwd   pds   pd   50

* ----------------------------------------------------------------------------
* reference and photodiode
* ----------------------------------------------------------------------------
* Vref reads the current that enters the IREF pin, against which the codes
* are judged. Sample 0 at full scale follows the wake-up and is not judged.
* Each later level steps half a period before its one sample: zero, full
* scale, twice full scale (slice 1's residue node rails during transfer),
* then the centre of code 64 for the 10.107 uA that reaches the pin at tt.
Iref   vdda  irefs 10u
Rref   vdda  irefs 10meg
Cref   irefs 0     1p
Vref   irefs iref  0

Ipd    isense 0 pwl(
+ 0          10u        6.09375u   10u        6.10375u   0          7.09375u   0
+ 7.10375u   10u        8.09375u   10u        8.10375u   20u        9.09375u   20u
+ 9.10375u   5.093u)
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
* time. The step is held to 10 ns, the photodiode source's edge. The last
* code, sampled at 9.59375 us, is flagged valid from 12.906 to 12.969 us.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsense) i(vref) v(iref)
tran 2n 13u 0 10n
wrdata step.txt v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsense) i(vref) v(iref)
.endc
.end
