* viomonitor stage swing during compare
* ----------------------------------------------------------------------------
* stage_swing.sp    residue swing and vbp disturbance at x = 0 and 20 uA
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_sample_hold.sp
.include $ROOT/spice/viomonitor_stage.sp

.param vdd=1.8 vddd=1.8 x=0

Vdda   vdda  0  {vdd}

* ----------------------------------------------------------------------------
* reference and bias
* ----------------------------------------------------------------------------
Iref   vdda  iref 10u
Rref   vdda  iref 10meg
Cref   iref  0    1p
XDPD   0     pdn  pdb  pds  pdsb  pdl   vdda 0 viomonitor_phase_driver
XDBO   0     bst  bstb bsts bstsb bstl  vdda 0 viomonitor_phase_driver
XBIAS  iref  vbp  vcp  vcn  vcnm pdn pdb bst vdda 0 viomonitor_bias

* ----------------------------------------------------------------------------
* phases
* ----------------------------------------------------------------------------
* The S/H holds for 250 ns first, so its bootstrap is charged before it
* tracks, as after any earlier conversion. It tracks for six ticks and holds
* from 625 ns. Tick 0 of the slice is 625 to 687.5 ns, compare 687.5 to 750 ns
* and transfer 750 to 1125 ns. The sampling instant is 14 ticks after compare
* ends, at 1625 ns.
Vsmp   smpin 0  pwl(0 0 250n 0 250.2n {vdd} 625n {vdd} 625.2n 0)
Vcmp   cmpin 0  pwl(0 0 687.5n 0 687.7n {vdd} 750n {vdd} 750.2n 0)
Vxfr   xfrin 0  pwl(0 0 750n 0 750.2n {vdd} 1125n {vdd} 1125.2n 0)
XDSH   smpin smp  smpb drn  drnb  smpl  vdda 0 viomonitor_phase_driver
XDCO   cmpin cmp  cmpb cmps cmpsb az    vdda 0 viomonitor_phase_driver
XDTO   xfrin xfr  xfrb xfrs xfrsb xfrl  vdda 0 viomonitor_phase_driver

* ----------------------------------------------------------------------------
* slice under test
* ----------------------------------------------------------------------------
* S/H, stage and comparator as in a slice, the next slice's S/H sampling the
* transfer, and the slice and converter wire loads.
Iin    0     in   {10u + x}
Rin    in    0    10meg

* While the S/H holds, the input current goes to a dump like the one in the
* stage before it.
XIS    in    drnb ind  0  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XID1   ind   ind  0    0  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XID2   ind   ind  0    0  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH    in    g    smp  smpb drn vcn vdda 0 viomonitor_sample_hold wu=4 lu=4
XST    g     res  d    db   cmps xfr xfrb pa1 pi1 pr1 vbp vcp vcn vdda 0 viomonitor_stage wu=4 lu=4
XCMP   res   d    db   cmp  cmpb az vbp vcp vdda 0 viomonitor_comparator
XNX    res   gn   xfr  xfrb xfrs vcnm vdda 0 viomonitor_sample_hold wu=8 lu=14
Cwg    g     0    10f
Cwres  res   0    15f
Cwr    res   0    30f
Cwd    d     0    5f
Cwdb   db    0    5f

* ----------------------------------------------------------------------------
* start state
* ----------------------------------------------------------------------------
* Every phase is low at 0, as after power-down. The held gates and the
* dummies' bootstrap capacitors float there, so they are written down.
.ic v(g)=0 v(gn)=0
.ic v(xsh.xbd.bt)={vdd} v(xsh.xbd.bb)=0 v(xnx.xbd.bt)={vdd} v(xnx.xbd.bb)=0

* ----------------------------------------------------------------------------
* vbp load
* ----------------------------------------------------------------------------
* The source array feeds the stage under test from slice 1's units and the
* other six slices' idle stages from theirs. Those stages and their
* comparators, with their nodes clamped, carry the rest of the converter's
* PMOS gates on vbp and vcp. The conveyor's units are tied off at VDDA.
XSRC   vdda vdda pa1 pi1 pr1 pa2 pi2 pr2 pa3 pi3 pr3 pa4 pi4 pr4 pa5 pi5 pr5
+      pa6 pi6 pr6 pa7 pi7 pr7 vbp vdda viomonitor_sources
XI1    0 ri1 0 vdda 0 0 vdda pa2 pi2 pr2 vbp vcp vcn vdda 0 viomonitor_stage
XI2    0 ri2 0 vdda 0 0 vdda pa3 pi3 pr3 vbp vcp vcn vdda 0 viomonitor_stage
XI3    0 ri3 0 vdda 0 0 vdda pa4 pi4 pr4 vbp vcp vcn vdda 0 viomonitor_stage
XI4    0 ri4 0 vdda 0 0 vdda pa5 pi5 pr5 vbp vcp vcn vdda 0 viomonitor_stage
XI5    0 ri5 0 vdda 0 0 vdda pa6 pi6 pr6 vbp vcp vcn vdda 0 viomonitor_stage
XI6    0 ri6 0 vdda 0 0 vdda pa7 pi7 pr7 vbp vcp vcn vdda 0 viomonitor_stage
XIC1   ri1 di1 dbi1 0 vdda vdda vbp vcp vdda 0 viomonitor_comparator
XIC2   ri2 di2 dbi2 0 vdda vdda vbp vcp vdda 0 viomonitor_comparator
XIC3   ri3 di3 dbi3 0 vdda vdda vbp vcp vdda 0 viomonitor_comparator
XIC4   ri4 di4 dbi4 0 vdda vdda vbp vcp vdda 0 viomonitor_comparator
XIC5   ri5 di5 dbi5 0 vdda vdda vbp vcp vdda 0 viomonitor_comparator
XIC6   ri6 di6 dbi6 0 vdda vdda vbp vcp vdda 0 viomonitor_comparator
Cwvbp  vbp   0    200f
Cwvcp  vcp   0    200f
Cwvcn  vcn   0    200f

.control
set num_threads=1
save v(res) v(vbp) v(g) v(d) v(vdda)

* x = 0: the node gains 20 uA during compare
alterparam x = 0
reset
tran 0.1n 1650n
meas tran clamp  find v(res) at=686n
meas tran high   max  v(res) from=688n to=750n
meas tran low    min  v(res) from=688n to=750n
meas tran vbpa   find v(vbp) at=1625n
meas tran vbpr   find v(vbp) at=686n
meas tran vbplo  min  v(vbp) from=688n to=1125n
meas tran vbphi  max  v(vbp) from=688n to=1125n
meas tran da     find v(d)   at=760n
let up = high - clamp
let down = clamp - low
let swinga = (up gt down) * up + (up le down) * down
echo "x of 0: clamped at $&clamp V, compare from $&low to $&high V, D at $&da V"
echo "x of 0: vbp from $&vbplo to $&vbphi V during compare and transfer, $&vbpr V before"
set swing_first = $&swinga
let wrong = da gt 0.5 * v(vdda)[0]
set wrong_first = $&wrong

* vbp is kept against a level from this run, so that the string copy to the
* next run keeps the microvolts
set vbp_level = $&vbpr
let vbpa = 1e6 * (vbpa - $vbp_level)
set vbp_first = $&vbpa

* x = 20 uA: the node loses 20 uA during compare
alterparam x = 20u
reset
tran 0.1n 1650n
meas tran clamp  find v(res) at=686n
meas tran high   max  v(res) from=688n to=750n
meas tran low    min  v(res) from=688n to=750n
meas tran vbpb   find v(vbp) at=1625n
meas tran db     find v(d)   at=760n
let up = high - clamp
let down = clamp - low
let swingb = (up gt down) * up + (up le down) * down
echo "x of 20 uA: clamped at $&clamp V, compare from $&low to $&high V, D at $&db V"

let swinga = $swing_first
let vbpa = $vbp_first
let vbpb = 1e6 * (vbpb - $vbp_level)
let swing_mv = 1000 * ((swinga gt swingb) * swinga + (swinga le swingb) * swingb)
let vbp_disturbance_uv = abs(vbpa - vbpb)

* Without the right decisions the held codes were not reached, and no figure is
* printed
let wrong = $wrong_first + (db lt 0.5 * v(vdda)[0])
if wrong eq 0
  echo "swing_mv = $&swing_mv"
  echo "vbp_disturbance_uv = $&vbp_disturbance_uv"
else
  echo "the S/H did not hold both codes, so the run gives no figures"
end
.endc
.end
