* viomonitor conveyor loop stability
* ----------------------------------------------------------------------------
* conveyor_loop.sp    phase margin over the photocurrent range
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_conveyor.sp

.param vdd=1.8 cpd=2p

* ----------------------------------------------------------------------------
* supplies, reference and photodiode
* ----------------------------------------------------------------------------
Vdda   vdda  0  {vdd}
Vpd    pd    0  0
Vpdb   pdb   0  {vdd}
Vtrk   trk   0  {vdd}
Vtrkb  trkb  0  0
Iref   vdda  iref 10u
Rref   vdda  iref 10meg
Cref   iref  0    1p
Ipd    iin   0    0
Cpd    iin   0    {cpd}
Rdark  iin   0    1g

* ----------------------------------------------------------------------------
* bias, conveyor core and S/H 1 load
* ----------------------------------------------------------------------------
* The loop is opened at the common-gate gate, which is capacitive, so a series
* voltage source there injects with negligible loading error.
XBIAS  iref vbp vcp vcn vcnm pd pdb 0 vdda 0 viomonitor_bias
XCORE  iin  out trk trkb pd po pi vbp vcp amp gate vdda 0 viomonitor_conveyor_core
* The source array gives the conveyor its units and loads vbp, its slice
* outputs tied off at VDDA.
XSRC   po pi vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+      vdda vdda vdda vdda vdda vdda vbp vdda viomonitor_sources
Vinj   gate  amp  dc 0 ac 1
* The load is S/H 1's memory diode-connected through its cascode. The drain
* switch is left out, because it cannot pass 10 uA at ss_cold.
XLC    out   vcn  lm   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1    lm    out  0    0    sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2    lm    out  0    0    sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(amp) v(gate)

* loop gain T = -v(amp) / v(gate)
let margin_min = 360
let current_min = 0
foreach current 10u 5u 3u 2u 1u 500n 300n 100n 30n 0
  alter ipd dc=$current
  ac dec 40 100 1g
  let loop = -v(amp) / v(gate)
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac crossover_phase_deg find loop_phase at=crossover_hz
  let margin = 180 + crossover_phase_deg
  echo "at $current A: crossover $&crossover_hz Hz, margin $&margin deg"
  if margin < margin_min
    let margin_min = margin
    let current_min = $current * 1e6
  end
  destroy
end
echo "phase_margin_deg = $&margin_min"
echo "phase_margin_current_ua = $&current_min"
.endc
.end
