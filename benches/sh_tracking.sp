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

* Track windows: 3 us at 10 uA, six ticks at 30 uA, 2 us at 30 uA, six ticks
* at 10 uA. Each window ends in a 10-tick hold, as in the converter.
Vtrk   trks  0  pwl(0 0 1u 0 1.0002u {vdd} 4u {vdd} 4.0002u 0
+                    4.625u 0 4.6252u {vdd} 5u {vdd} 5.0002u 0
+                    5.625u 0 5.6252u {vdd} 7.625u {vdd} 7.6252u 0
+                    8.25u 0 8.2502u {vdd} 8.625u {vdd} 8.6252u 0)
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
Ila    psa  0    pwl(0 10u 4.575u 10u 4.576u 30u 8.2u 30u 8.201u 10u)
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
XSHA   ina   ga   smpa smpba drna vcn vsha 0 viomonitor_sample_hold wu=4 lu=4
XSTA   ga    resa 0    vdda 0 0 vdda pa1 pi1 pr1 vbp vcp vcn vdda 0 viomonitor_stage wu=4 lu=4
Cwga   ga    0    10f

* ----------------------------------------------------------------------------
* matched S/H with its stage
* ----------------------------------------------------------------------------
XDB    trk   smpb2 smpbb drnb2 drnbb ltb vdda 0 viomonitor_phase_driver
XDCB   trk   clb2 clbb  clsb2 clsbb clt2 vdda 0 viomonitor_phase_driver

XSDb   psb  psb  vdda vdda sky130_fd_pr__pfet_01v8     w=4  l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOb   lb   psb  vdda vdda sky130_fd_pr__pfet_01v8     w=4  l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
Ilb    psb  0    pwl(0 10u 4.575u 10u 4.576u 30u 8.2u 30u 8.201u 10u)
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
XSHB   inb   gb   smpb2 smpbb drnb2 vcnm vshb 0 viomonitor_sample_hold wu=8 lu=14
XSTB   gb    resb 0    vdda 0 0 vdda pa2 pi2 pr2 vbp vcp vcnm vdda 0 viomonitor_stage wu=8 lu=14
Cwgb   gb    0    20f

* The small S/H's bootstrap capacitors start empty, to time their charge with
* every phase low, as in power-down.
.ic v(xsha.xbg.bt)=0 v(xsha.xbg.bb)=0 v(xsha.xbi.bt)=0 v(xsha.xbi.bb)=0

.control
set num_threads=1
option reltol=1e-4
save i(vsha) i(vshb) i(vina) i(vinb) v(ga) v(ina) v(xsha.dn) v(xsha.sgg) v(xsha.sgi)
+    v(xsha.xbg.bt) v(xsha.xbg.bb) v(xsha.xbg.pg) v(xsha.xbg.pdm)
+    v(xsha.xbi.bt) v(xsha.xbi.bb) v(xsha.xbi.pg) v(xsha.xbi.pdm)
+    v(xsha.sgd) v(xsha.xbd.bt) v(xsha.xbd.bb) v(xsha.xbd.pg) v(xsha.xbd.pdm)
+    v(smpa) v(smpba) v(drna) v(xsha.drnb) v(vdda)
tran 0.1n 9.25u

* held current after each window
meas tran ha_a  avg i(vsha) from=4.25u  to=4.6u
meas tran hb_a  avg i(vsha) from=5.25u  to=5.6u
meas tran hc_a  avg i(vsha) from=7.875u to=8.225u
meas tran hd_a  avg i(vsha) from=8.875u to=9.225u
meas tran ha_b  avg i(vshb) from=4.25u  to=4.6u
meas tran hb_b  avg i(vshb) from=5.25u  to=5.6u
meas tran hc_b  avg i(vshb) from=7.875u to=8.225u
meas tran hd_b  avg i(vshb) from=8.875u to=9.225u

* input current at the end of the long windows
meas tran ta_a  avg i(vina) from=3.95u  to=3.995u
meas tran tc_a  avg i(vina) from=7.575u to=7.62u
meas tran ta_b  avg i(vinb) from=3.95u  to=3.995u
meas tran tc_b  avg i(vinb) from=7.575u to=7.62u

* bootstrap charged from zero with the phases low
let boost = v(xsha.xbg.bt) - v(xsha.xbg.bb)
let boostn = boost / v(vdda)
meas tran boost_ns when boostn=0.99 cross=1
let boost_ns = boost_ns * 1e9
meas tran boost_v find boost at=0.99u

* gate switch opening ahead of the drain switch, Vgs through 0.4 V
let vgsg = v(xsha.sgg) - v(ga)
let vgsi = v(xsha.sgi) - v(ina)
meas tran open_g when vgsg=0.4 fall=1 from=3.9u
meas tran open_i when vgsi=0.4 fall=1 from=3.9u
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

* device stress in the small S/H, every pair of terminals
let gg = v(xsha.sgg)
let gi = v(xsha.sgi)
let stress = 0
let pair = vecmax(abs(v(xsha.dn) - v(ga)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(ina) - v(xsha.dn)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.dn) - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gg - v(xsha.dn)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gg - v(ga)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gi - v(ina)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gi - v(xsha.dn)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.bt) - gg))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.bt) - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.pg) - v(xsha.xbg.bt)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.pg) - gg))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.pg) - v(xsha.xbg.bb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.pg) - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.pg) - v(smpa)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(smpa) - v(xsha.xbg.bb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gg - v(xsha.xbg.bb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gg - v(xsha.xbg.pdm)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gg - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.pdm) - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.pdm) - 0))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.bb) - 0))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.bb) - v(xsha.dn)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbg.bb) - v(xsha.drnb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.bt) - gi))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.bt) - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.pg) - v(xsha.xbi.bt)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.pg) - gi))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.pg) - v(xsha.xbi.bb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.pg) - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.pg) - v(drna)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(drna) - v(xsha.xbi.bb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gi - v(xsha.xbi.bb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gi - v(xsha.xbi.pdm)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gi - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.pdm) - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.pdm) - 0))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.bb) - 0))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.bb) - v(ina)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbi.bb) - v(xsha.drnb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let bulk = vecmax(gg)
let pair = vecmax(gi)
let bulk = (bulk + pair + abs(bulk - pair)) / 2
* dummy and its bootstrap
let gd = v(xsha.sgd)
let pair = vecmax(abs(v(xsha.xbd.bt) - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbd.pg) - v(xsha.xbd.bt)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbd.pg) - gd))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbd.pg) - v(xsha.xbd.bb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbd.pg) - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbd.pg) - v(smpba)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(smpba) - v(xsha.xbd.bb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gd - v(xsha.xbd.bb)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gd - v(xsha.xbd.pdm)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gd - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(gd - v(ga)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbd.pdm) - v(vdda)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbd.pdm) - 0))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbd.bb) - 0))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbd.bb) - v(ina)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(abs(v(xsha.xbd.bb) - v(smpa)))
let stress = (stress + pair + abs(stress - pair)) / 2
let pair = vecmax(gd)
let bulk = (bulk + pair + abs(bulk - pair)) / 2
echo "stress_max_v = $&stress"
echo "gate_bulk_max_v = $&bulk"

echo "tracking_error_pct = $&tracking"
.endc
.end
