* viomonitor bias line settling after power-down release
* ----------------------------------------------------------------------------
* bias_settling.sp    bias lines loaded by the whole converter
* ----------------------------------------------------------------------------
.include $ROOT/spice/viomonitor_slice.sp
.include $ROOT/spice/viomonitor_slice_matched.sp
.include $ROOT/spice/viomonitor_adc.sp

.param vdd=1.8 vddd=1.8 cpd=2p settle_ticks=80 boost_ticks=32

* ----------------------------------------------------------------------------
* supplies and phases
* ----------------------------------------------------------------------------
* pd_analog falls at 1 us and boost is high for the sequencer's boost count.
* The slices stay idle with their nodes clamped, so the lines see every gate
* of the converter but no phase kicks.
Vdda   vdda  0  {vdd}
Vpd    pds   0  pwl(0 {vddd} 1u {vddd} 1.0002u 0)
Rpd    pds   pd_analog 50
Vbst   bsts  0  pwl(0 0 1u 0 1.0002u {vddd} {1u + boost_ticks*62.5n} {vddd}
+                   {1.0002u + boost_ticks*62.5n} 0)
Vcnt   count 0  {1u + settle_ticks*62.5n}
Rcnt   count 0  1meg
Rbst   bsts  boost 50
Rlow   low   0    50
Vlow   low   0    0

* ----------------------------------------------------------------------------
* reference and photodiode
* ----------------------------------------------------------------------------
* The copies are judged against the current that enters the pin, read by
* Vref, because the source's 10 MOhm adds about 1% to the nominal 10 uA.
Iref   vdda  irefs 10u
Rref   vdda  irefs 10meg
Cref   irefs 0    1p
Vref   irefs iref 0
Ipd    iin   0    5u
Cpd    iin   0    {cpd}
Rdark  iin   0    1g

XADC   iin iref pd_analog boost low low low low low
+      d1 d2 d3 d4 d5 d6 d7 vdda 0 viomonitor_adc

* ----------------------------------------------------------------------------
* line copies
* ----------------------------------------------------------------------------
* One PMOS unit with its share of a stage cascode, and one NMOS unit with the
* S/H cascode, each into a fixed 0.9 V, read what a slice draws from the lines.
Vpm    pm    0    0.9
XPU    pu    xadc.vbp vdda vdda sky130_fd_pr__pfet_01v8     w=72 l=18 ad=20.88 as=20.88 pd=144.6 ps=144.6
XPUC   pm    xadc.vcp pu   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
Vnm    nm    0    0.9
XNU    nu    iref 0    0    sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNUC   nm    xadc.vcn nu   0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* The stage's other two cascode widths, Rb (two units, w=8) and 2 Ib + Ra
* (four units, w=16), into the same 0.9 V. Their gates follow vbp through a
* bench buffer, because six more units would add some 40 pF to the line and
* slow its settling.
Ebp    vbq   0    xadc.vbp 0 1
Vp2    p2    0    0.9
XP2A   u2    vbq      vdda vdda sky130_fd_pr__pfet_01v8     w=72 l=18 ad=20.88 as=20.88 pd=144.6 ps=144.6
XP2B   u2    vbq      vdda vdda sky130_fd_pr__pfet_01v8     w=72 l=18 ad=20.88 as=20.88 pd=144.6 ps=144.6
XP2K   p2    xadc.vcp u2   vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vp4    p4    0    0.9
XP4A   u4    vbq      vdda vdda sky130_fd_pr__pfet_01v8     w=72 l=18 ad=20.88 as=20.88 pd=144.6 ps=144.6
XP4B   u4    vbq      vdda vdda sky130_fd_pr__pfet_01v8     w=72 l=18 ad=20.88 as=20.88 pd=144.6 ps=144.6
XP4C   u4    vbq      vdda vdda sky130_fd_pr__pfet_01v8     w=72 l=18 ad=20.88 as=20.88 pd=144.6 ps=144.6
XP4D   u4    vbq      vdda vdda sky130_fd_pr__pfet_01v8     w=72 l=18 ad=20.88 as=20.88 pd=144.6 ps=144.6
XP4K   p4    xadc.vcp u4   vdda sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1
option method=gear
save i(vpm) i(vnm) i(vp2) i(vp4) i(vref) v(iref) v(count)
tran 5n 12u

* The first sampling instant ends the settling count after release. The final
* value is the average of the last 2 us.
let count_from = v(count)[0] - 10n
let count_to = v(count)[0] + 10n
meas tran ip_final avg i(vpm) from=10u to=12u
meas tran in_final avg i(vnm) from=10u to=12u
meas tran ip_count avg i(vpm) from=$&count_from to=$&count_to
meas tran in_count avg i(vnm) from=$&count_from to=$&count_to
let error_p = abs(ip_count / ip_final - 1) * 100
let error_n = abs(in_count / in_final - 1) * 100
let error_max = max(error_p, error_n)

* last exit from the 0.05% band
let band_p = abs(i(vpm) / ip_final - 1) * 100
let band_n = abs(i(vnm) / in_final - 1) * 100
meas tran exit_p when band_p=0.05 fall=last
meas tran exit_n when band_n=0.05 fall=last
let settle_us = (max(exit_p, exit_n) - 1u) * 1e6

* copies against the pin current
meas tran ipin_final avg i(vref) from=10u to=12u
meas tran i2_final avg i(vp2) from=10u to=12u
meas tran i4_final avg i(vp4) from=10u to=12u
meas tran vpin_final avg v(iref) from=10u to=12u
let copy1 = (ip_final / ipin_final - 1) * 100
let copy2 = (i2_final / 2 / ipin_final - 1) * 100
let copy4 = (i4_final / 4 / ipin_final - 1) * 100
let copies_max = max(abs(copy1), max(abs(copy2), abs(copy4)))

let ip_ua = ip_final * 1e6
let in_ua = -in_final * 1e6
echo "pmos_copy_ua = $&ip_ua"
echo "nmos_copy_ua = $&in_ua"
echo "line_error_pct = $&error_max"
echo "settle_us = $&settle_us"
echo "copy_w4_pct = $&copy1"
echo "copy_w8_pct = $&copy2"
echo "copy_w16_pct = $&copy4"
echo "bias_copies_pct = $&copies_max"
echo "iref_pin_v = $&vpin_final"
.endc
.end
