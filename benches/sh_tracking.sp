* viomonitor sample-and-hold tracking
* ----------------------------------------------------------------------------
* sh_tracking.sp    six-tick tracking of the small and matched S/H
* ----------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8

* ----------------------------------------------------------------------------
* supplies, bias and phases
* ----------------------------------------------------------------------------
Vdda   vdda  0  {vdd}
Vpd    pds   0  0
Rpd    pds   pdin 50
Vbst   bsts  0  0
Rbst   bsts  bstin 50
XDPD   pdin  pdn  pdb  pdsl  pdslb  pdl   vdda 0 viomonitor_phase_driver
XDBO   bstin bst  bstb bstsl bstslb bstl  vdda 0 viomonitor_phase_driver
Iref   vdda  iref 10u
Rref   vdda  iref 10meg
Cref   iref  0    1p
XBIAS  iref vbp vcp vcn vcnm pdn pdb bst vdda 0 viomonitor_bias

* The small stage takes slice 1's array units and the matched one slice 2's.
XSRC   vdda vdda pa1 pi1 pr1 pa2 pi2 pr2 vdda vdda vdda vdda vdda vdda vdda vdda vdda
+      vdda vdda vdda vdda vdda vdda vbp vdda viomonitor_sources

* Track windows: 2 us at 10 uA, six ticks at 30 uA, 1 us at 30 uA, six ticks
* at 10 uA. Each window ends in a 10-tick hold, as in the converter.
Vtrk   trks  0  pwl(0 0 0.25u 0 0.2502u {vdd} 2.25u {vdd} 2.2502u 0
+                    2.875u 0 2.8752u {vdd} 3.25u {vdd} 3.2502u 0
+                    3.875u 0 3.8752u {vdd} 4.875u {vdd} 4.8752u 0
+                    5.5u 0 5.5002u {vdd} 5.875u {vdd} 5.8752u 0)
Rtrk   trks  trk  50

* ----------------------------------------------------------------------------
* small S/H with its stage
* ----------------------------------------------------------------------------
XDA    trk   smpa smpba drna drnba lta vdda 0 viomonitor_phase_driver
XDCA   trk   cla  clba  cls  clsb  clt vdda 0 viomonitor_phase_driver

* line: previous residue node
* The bench current reaches the line through a PMOS mirror, so the line can
* never rise above VDDA. It carries 30 fF of wire and the previous stage's
* devices on its residue node, held off here for their drain capacitance. The
* transmission-gate clamp and two-unit dump of the previous stage hold the
* line while the S/H holds.
XSDa   psa  psa  vdda vdda sky130_fd_pr__pfet_01v8     w=4  l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOa   la   psa  vdda vdda sky130_fd_pr__pfet_01v8     w=4  l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
Ila    psa  0    pwl(0 10u 2.85u 10u 2.851u 30u 5.475u 30u 5.476u 10u)
Cwla   la    0    30f
XOCA   la    0    0    0    sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPACA  la    vdda vdda vdda sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPIRA  la    vdda vdda vdda sky130_fd_pr__pfet_01v8     w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XPRRA  la    vdda vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCCA   la    0    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCLA   la    clba dpa  0    sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLPA  la    cla  dpa  vdda sky130_fd_pr__pfet_01v8     w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA1   dpa   dpa  0    0    sky130_fd_pr__nfet_01v8     w=4  l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDA2   dpa   dpa  0    0    sky130_fd_pr__nfet_01v8     w=4  l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58

* The S/H supply is sensed alone, so its current while holding is the held current.
Vina   la    ina  0
Vsha   vdda  vsha 0
XSHA   ina   ga   smpa smpba drna vcn vsha vss viomonitor_sample_hold wu=4 lu=4
XSTA   ga    resa 0    vdda 0 0 vdda pa1 pi1 pr1 vbp vcp vcn vdda 0 viomonitor_stage wu=4 lu=4
Cwga   ga    0    10f

* ----------------------------------------------------------------------------
* matched S/H with its stage
* ----------------------------------------------------------------------------
XDB    trk   smpb2 smpbb drnb2 drnbb ltb vdda 0 viomonitor_phase_driver
XDCB   trk   clb2 clbb  clsb2 clsbb clt2 vdda 0 viomonitor_phase_driver

XSDb   psb  psb  vdda vdda sky130_fd_pr__pfet_01v8     w=4  l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOb   lb   psb  vdda vdda sky130_fd_pr__pfet_01v8     w=4  l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
Ilb    psb  0    pwl(0 10u 2.85u 10u 2.851u 30u 5.475u 30u 5.476u 10u)
Cwlb   lb    0    30f
XOCB   lb    0    0    0    sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPACB  lb    vdda vdda vdda sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPIRB  lb    vdda vdda vdda sky130_fd_pr__pfet_01v8     w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XPRRB  lb    vdda vdda vdda sky130_fd_pr__pfet_01v8     w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCCB   lb    0    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCLB   lb    clbb dpb  0    sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLPB  lb    clb2  dpb  vdda sky130_fd_pr__pfet_01v8     w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB1   dpb   dpb  0    0    sky130_fd_pr__nfet_01v8     w=4  l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDB2   dpb   dpb  0    0    sky130_fd_pr__nfet_01v8     w=4  l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58

Vinb   lb    inb  0
Vshb   vdda  vshb 0
XSHB   inb   gb   smpb2 smpbb drnb2 vcnm vshb vss viomonitor_sample_hold wu=8 lu=14
XSTB   gb    resb 0    vdda 0 0 vdda pa2 pi2 pr2 vbp vcp vcnm vdda 0 viomonitor_stage wu=8 lu=14
Cwgb   gb    0    20f

* ----------------------------------------------------------------------------
* start state
* ----------------------------------------------------------------------------
* The run starts as after power-down, every phase low. The held gates start
* at VSS, so the first track is the one after power-down, and the dummies'
* bootstrap capacitors hold VDDA as they turn on. The small S/H's other
* bootstrap capacitors start empty, to time their charge. These nodes float
* in the operating point and are written down here, so it converges without
* ngspice's transient fallback.
Vss    vss   0    0
.ic v(ga)=0 v(gb)=0
.ic v(xsha.xbd.bt)={vdd} v(xsha.xbd.bb)=0 v(xshb.xbd.bt)={vdd} v(xshb.xbd.bb)=0
.ic v(xsha.xbg.bt)=0 v(xsha.xbg.bb)=0 v(xsha.xbi.bt)=0 v(xsha.xbi.bb)=0

.control
set num_threads=1
option reltol=1e-4

* ----------------------------------------------------------------------------
* saved nodes
* ----------------------------------------------------------------------------
set hosts   = ( xsha  xshb  )
set lines   = ( ina   inb   )
set gates   = ( ga    gb    )
set tracks  = ( smpa  smpb2 )
set holds   = ( smpba smpbb )
set drains  = ( drna  drnb2 )
set cascode = ( vcn   vcnm  )
set supply  = ( vsha  vshb  )
save i(vsha) i(vshb) i(vina) i(vinb) v(vss) v(vdda)
let n = 1
while n <= 2
  set p = $hosts[$&n]
  save v($lines[$&n]) v($gates[$&n]) v($tracks[$&n]) v($holds[$&n]) v($drains[$&n])
  save v($cascode[$&n]) v($supply[$&n])
  save v({$p}.m) v({$p}.dn) v({$p}.sgg) v({$p}.sgi) v({$p}.sgd) v({$p}.drnb)
  foreach boot xbg xbi xbd
    save v({$p}.{$boot}.bt) v({$p}.{$boot}.bb) v({$p}.{$boot}.pg) v({$p}.{$boot}.pdm)
  end
  let n = n + 1
end

tran 0.1n 6.5u

* ----------------------------------------------------------------------------
* held and tracked currents
* ----------------------------------------------------------------------------
* Each hold is read from 250 ns after it starts, and before the line current
* steps.
meas tran ha_a  avg i(vsha) from=2.5u   to=2.85u
meas tran hb_a  avg i(vsha) from=3.5u   to=3.85u
meas tran hc_a  avg i(vsha) from=5.125u to=5.475u
meas tran hd_a  avg i(vsha) from=6.125u to=6.475u
meas tran ha_b  avg i(vshb) from=2.5u   to=2.85u
meas tran hb_b  avg i(vshb) from=3.5u   to=3.85u
meas tran hc_b  avg i(vshb) from=5.125u to=5.475u
meas tran hd_b  avg i(vshb) from=6.125u to=6.475u

meas tran ta_a  avg i(vina) from=2.2u   to=2.245u
meas tran tc_a  avg i(vina) from=4.825u to=4.87u
meas tran ta_b  avg i(vinb) from=2.2u   to=2.245u
meas tran tc_b  avg i(vinb) from=4.825u to=4.87u

* bootstrap charged from empty with the phases low
let boost = v(xsha.xbg.bt) - v(xsha.xbg.bb)
let boostn = boost / v(vdda)
meas tran boost_ns when boostn=0.99 cross=1
let boost_ns = boost_ns * 1e9
meas tran boost_v find boost at=0.24u

* gate switch opening ahead of the drain switch, Vgs through 0.4 V
let vgsg = v(xsha.sgg) - v(ga)
let vgsi = v(xsha.sgi) - v(ina)
meas tran open_g when vgsg=0.4 fall=1 from=2.2u
meas tran open_i when vgsi=0.4 fall=1 from=2.2u
let lead = (open_i - open_g) * 1e9
echo "gate_lead_ns = $&lead"

* rise 10 to 30 uA against the 30 uA reference, fall 30 to 10 uA against 10 uA
let rise_a = abs(hb_a - hc_a) / hc_a * 100
let fall_a = abs(hd_a - ha_a) / ha_a * 100
let rise_b = abs(hb_b - hc_b) / hc_b * 100
let fall_b = abs(hd_b - ha_b) / ha_b * 100
let tracking = (rise_a + fall_a + abs(rise_a - fall_a)) / 2
let tracking = (tracking + rise_b + abs(tracking - rise_b)) / 2
let tracking = (tracking + fall_b + abs(tracking - fall_b)) / 2

let inj_a10 = (ha_a - ta_a) / ta_a * 100
let inj_a30 = (hc_a - tc_a) / tc_a * 100
let inj_b10 = (ha_b - ta_b) / ta_b * 100
let inj_b30 = (hc_b - tc_b) / tc_b * 100

echo "rise_small_pct = $&rise_a"
echo "fall_small_pct = $&fall_a"
echo "rise_matched_pct = $&rise_b"
echo "fall_matched_pct = $&fall_b"
echo "injection_small_10_pct = $&inj_a10"
echo "injection_small_30_pct = $&inj_a30"
echo "injection_matched_10_pct = $&inj_b10"
echo "injection_matched_30_pct = $&inj_b30"
echo "boost_v = $&boost_v"
echo "boost_charge_ns = $&boost_ns"

* ----------------------------------------------------------------------------
* device stress
* ----------------------------------------------------------------------------
* Every MOS of both S/Hs and their bootstraps, listed as drain, gate, source
* and bulk, and every pair of the four terminals over the whole run.
let stress = 0
let n = 1
while n <= 2
  set p   = $hosts[$&n]
  set in  = $lines[$&n]
  set g   = $gates[$&n]
  set smp = $tracks[$&n]
  set smb = $holds[$&n]
  set drn = $drains[$&n]
  set vc  = $cascode[$&n]
  set vd  = $supply[$&n]
  set devices = ( {$p}.m $g vss vss   {$p}.dn $vc {$p}.m vss )
  set devices = ( $devices {$p}.dn {$p}.sgg $g vss   $g {$p}.sgd $g vss )
  set devices = ( $devices $in {$p}.sgi {$p}.dn vss   {$p}.dn $drn $vd $vd )
  set devices = ( $devices {$p}.drnb $drn $vd $vd   {$p}.drnb $drn vss vss )

  * bootstraps: gate, source, on, off and reset
  set boots = ( xbg {$p}.sgg $in $smp $smb {$p}.drnb )
  set boots = ( $boots xbi {$p}.sgi $in $drn {$p}.drnb {$p}.drnb )
  set boots = ( $boots xbd {$p}.sgd $in $smb $smp $smp )
  let b = 1
  while b < $#boots
    let b1 = b + 1
    let b2 = b + 2
    let b3 = b + 3
    let b4 = b + 4
    let b5 = b + 5
    set name = $boots[$&b]
    set q   = {$p}.{$name}
    set gt  = $boots[$&b1]
    set src = $boots[$&b2]
    set on  = $boots[$&b3]
    set off = $boots[$&b4]
    set rst = $boots[$&b5]
    set devices = ( $devices {$q}.bt {$q}.bb {$q}.bt {$q}.bb   {$q}.bt $gt $vd {$q}.bt )
    set devices = ( $devices {$q}.bb $rst vss vss   {$q}.bb $gt $src vss )
    set devices = ( $devices $gt {$q}.pg {$q}.bt {$q}.bt   {$q}.pg $on {$q}.bb vss )
    set devices = ( $devices {$q}.pg $gt {$q}.bb vss   {$q}.pg $on $vd $vd )
    set devices = ( $devices {$q}.pg $gt {$q}.bt {$q}.bt   $gt $vd {$q}.pdm vss )
    set devices = ( $devices {$q}.pdm $off vss vss   {$q}.pdm $off $vd $vd )
    let b = b + 6
  end

  let k = 1
  while k < $#devices
    let k1 = k + 1
    let k2 = k + 2
    let k3 = k + 3
    set t1 = $devices[$&k]
    set t2 = $devices[$&k1]
    set t3 = $devices[$&k2]
    set t4 = $devices[$&k3]
    let v1 = v($t1)
    let v2 = v($t2)
    let v3 = v($t3)
    let v4 = v($t4)
    let pair = vecmax(abs(v1 - v2))
    let other = vecmax(abs(v1 - v3))
    let pair = (pair + other + abs(pair - other)) / 2
    let other = vecmax(abs(v2 - v3))
    let pair = (pair + other + abs(pair - other)) / 2
    let other = vecmax(abs(v1 - v4))
    let pair = (pair + other + abs(pair - other)) / 2
    let other = vecmax(abs(v2 - v4))
    let pair = (pair + other + abs(pair - other)) / 2
    let other = vecmax(abs(v3 - v4))
    let pair = (pair + other + abs(pair - other)) / 2
    if pair > 1.98
      echo "over 1.98 V: $t1 $t2 $t3 $t4, $&pair V"
    end
    let other = pair
    let stress = (stress + other + abs(stress - other)) / 2
    let k = k + 4
  end
  let n = n + 1
end
echo "stress_max_v = $&stress"

echo "tracking_error_pct = $&tracking"
.endc
.end
