* viomonitor first-stage doubling gain
* ----------------------------------------------------------------------------
* gain.sp    slice 1 from the idle state, loaded by slice 2
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_slice.sp
.include $ROOT/spice/viomonitor_slice_matched.sp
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
* The first settled samples come 80 ticks after release. Sample 0 (6.09375 us)
* sees 1.25 uA and sample 1 (7.09375 us) 3.75 uA, both below mid-scale, so D1
* is 0 for both and Rb stays out of the difference.
Iref   vdda  iref 10u
Rref   vdda  iref 10meg
Cref   iref  0    1p
Ipd    iin   0    pwl(0 1.25u 6.59375u 1.25u 6.60375u 3.75u)
Cpd    iin   0    {cpd}
Rdark  iin   0    1g

* ----------------------------------------------------------------------------
* bias, input and phase drivers
* ----------------------------------------------------------------------------
XDPD   pd_analog     pdn  pdb  pds1 pdsb  pdl   vdda 0 viomonitor_phase_driver
XDBO   boost         bst  bstb bsts bstsb bstl  vdda 0 viomonitor_phase_driver
XDTR   track_in      trk  trkb trks trksb trkl  vdda 0 viomonitor_phase_driver
XDTO   transfer_odd  to   tob  tos  tosb  tol   vdda 0 viomonitor_phase_driver
XDTE   transfer_even te   teb  tes  tesb  tel   vdda 0 viomonitor_phase_driver
XDCO   compare_odd   co   cob  cos  cosb  col   vdda 0 viomonitor_phase_driver
XDCE   compare_even  ce   ceb  ces  cesb  cel   vdda 0 viomonitor_phase_driver
XBIAS  iref vbp vcp vcn vcnm pdn pdb bst vdda 0 viomonitor_bias
XCONV  iin  l0  trks trksb pdn cpo cpi vbp vcp vdda 0 viomonitor_conveyor

* The source array, its slice 3 to 7 outputs tied off at VDDA
XSRC   cpo cpi pa1 pi1 pr1 pa2 pi2 pr2 vdda vdda vdda vdda vdda vdda vdda vdda vdda
+      vdda vdda vdda vdda vdda vdda vbp vdda viomonitor_sources

* ----------------------------------------------------------------------------
* slice 1 and its load
* ----------------------------------------------------------------------------
* Slice 2 never transfers here, so its node stays clamped and it needs no load.
Vin    l0    l0s  0
XS1    l0s r1 d1 db1 trk trkb trks co cob cos col tos tosb pa1 pi1 pr1 vbp vcp vcn vdda 0 viomonitor_slice
Vres   r1    r1s  0
XS2    r1s r2 d2 db2 to tob tos ce ceb ces cel 0 vdda pa2 pi2 pr2 vbp vcp vcnm vdda 0 viomonitor_slice_matched
Cwl0   l0    0    30f
Cwr1   r1s   0    30f

XSEQ   clk pd d1 d2 0 0 0 0 0 pd_analog boost reset_odd compare_odd transfer_odd
+      reset_even compare_even transfer_even track_in
+      code0 code1 code2 code3 code4 code5 code6 valid vddd 0 viomonitor_sequencer_cosim

.control
set num_threads=1
save i(vin) i(vres) v(d1)
tran 0.5n 7.7u
meas tran in_a  avg i(vin)  from=6.03375u to=6.08875u
meas tran in_b  avg i(vin)  from=7.03375u to=7.08875u
meas tran res_a avg i(vres) from=6.53375u to=6.58875u
meas tran res_b avg i(vres) from=7.53375u to=7.58875u
meas tran d1_a  find v(d1)  at=6.3u
meas tran d1_b  find v(d1)  at=7.3u
let gain = (res_a - res_b) / (in_b - in_a)
echo "stage1_gain = $&gain"
.endc
.end
