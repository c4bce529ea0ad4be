* viomonitor comparator resolution
* ----------------------------------------------------------------------------
* comparator.sp    plus and minus 20 nA on the stage's residue node
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_stage.sp
.include $ROOT/spice/viomonitor_sample_hold.sp

.param vdd=1.8 vddd=1.8

Vdda   vdda  0  {vdd}

* ----------------------------------------------------------------------------
* reference and bias
* ----------------------------------------------------------------------------
* 200 pF on vbp stands in for the gates of the source array.
Iref   vdda  iref 10u
Rref   vdda  iref 10meg
Cref   iref  0    1p
XBIAS  iref  vbp  vcp vcn vcnm 0 vdda 0 vdda 0 viomonitor_bias
Cvbp   vbp   0    200p

* ----------------------------------------------------------------------------
* compare phase, tick 1 of every eight
* ----------------------------------------------------------------------------
* No transfer is run, so the node stays clamped outside compare.
Vcmp   cmpin 0  pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 500n)
XDCO   cmpin cmp cmpb cmps cmpsb az vdda 0 viomonitor_phase_driver

* ----------------------------------------------------------------------------
* held gate
* ----------------------------------------------------------------------------
* A memory of two units with its cascode, diode-connected, holds Ib + x for the
* output units. x is 10 uA except in the full-scale conversions: x = 0 gives the
* node +20 uA and x = 20 uA gives -20 uA.
Ig     0     gd   pwl(0 20u 0.6875u 20u 0.6877u 10u 1.1875u 10u 1.1877u 20u
+                     1.6875u 20u 1.6877u 10u 2.1875u 10u 2.1877u 20u
+                     2.6875u 20u 2.6877u 30u 3.1875u 30u 3.1877u 20u
+                     3.6875u 20u 3.6877u 30u 4.1875u 30u 4.1877u 20u)
Rg     gd    0    10meg
XGM1   gm    gd   0    0  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XGM2   gm    gd   0    0  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XGMC   gd    vcn  gm   0  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* residue node
* ----------------------------------------------------------------------------
* The stage with its clamp and swing limiter, the next S/H in hold and the
* slice and converter wire loads.
XST    gd    res  d    db   cmps 0 vdda pa1 pi1 pr1 vbp vcp vcn vdda 0 viomonitor_stage
XNX    res   gn   0    vdda 0 vcnm vdda 0 viomonitor_sample_hold wu=8 lu=14

* The next S/H holds throughout. Its gate and its dummy's bootstrap capacitor
* float, so their start is written down.
.ic v(gn)=0 v(xnx.xbd.bt)={vdd} v(xnx.xbd.bb)=0
Cwres  res   0    15f
Cwr    res   0    30f
XCMP   res   d    db   cmp  cmpb az vbp vcp vdda 0 viomonitor_comparator
Cwd    d     0    5f
Cwdb   db    0    5f

* Each compare tick sees the next node current of the list: +20 nA, -20 nA or a
* full-scale residue. The bench current cancels the stage's own node current,
* which the copy below measures with its node held at its dump level.
Ioff   res   0    0
Isig   0     res  pwl(0 20n 0.45u 20n 0.4502u -20n 0.95u -20n 0.9502u 0
+                     1.45u 0 1.4502u -20n 1.95u -20n 1.9502u 0 2.45u 0 2.4502u 20n
+                     2.95u 20n 2.9502u 0 3.45u 0 3.4502u 20n 3.95u 20n 3.9502u 0
+                     4.45u 0 4.4502u -20n 4.95u -20n 4.9502u 20n 5.45u 20n 5.4502u -20n)
Rsig   res   0    1g

XCAL   gd    rescal dc dbc vdda 0 vdda pa2 pi2 pr2 vbp vcp vcn vdda 0 viomonitor_stage

* The source array: slice 1's sources feed the stage under test, slice 2's the
* copy, and the rest are tied off at VDDA.
XSRC   vdda vdda pa1 pi1 pr1 pa2 pi2 pr2 vdda vdda vdda vdda vdda vdda vdda vdda vdda
+      vdda vdda vdda vdda vdda vdda vbp vdda viomonitor_sources
Vcal   rescal 0   0.9
Rcal   rescal 0   1g
Vdc    dc    0    0
Vdbc   dbc   0    {vdd}

.control
set num_threads=1

* node current of the copy, its node at its own dump level
op
let level = v(xcal.dump)
alter vcal dc = level
op
let level = v(xcal.dump)
alter vcal dc = level
op
let level = v(xcal.dump)
let offset = i(vcal)
alter ioff dc = offset
echo "stage node current $&offset A at $&level V"

save v(d) v(vdda)
tran 0.2n 6u

* D is read 10 ns after each compare tick: 1 for a falling node
let half = 0.5 * v(vdda)[0]
let wrong = 0

* A transient that stopped early counts every decision as wrong
let tend = time[length(time) - 1]
if tend lt 5.99e-6
  let wrong = 12
end

let k = 0
foreach want 0 1 0 1 0 0 1 0 1 1 0 1
  let when = 0.135e-6 + k * 0.5e-6
  meas tran dk find v(d) at=$&when
  let bit = dk gt half
  let miss = abs(bit - $want)
  echo "conversion $&k gives D at $&dk V, expected $want"
  let wrong = wrong + miss
  let k = k + 1
end
echo "wrong_decisions = $&wrong"
.endc
.end
