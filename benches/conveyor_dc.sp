* viomonitor conveyor transfer and power-down current
* ----------------------------------------------------------------------------
* conveyor_dc.sp    conveyor gain, pedestal and power-down current
* ----------------------------------------------------------------------------
.param vdd=1.8 cpd=2p down=0

* ----------------------------------------------------------------------------
* supplies, reference and photodiode
* ----------------------------------------------------------------------------
Vdda   vdda  0  {vdd}
Vconv  vdda  vddc 0
Vpd    pd    0  {vdd*down}
Vpdb   pdb   0  {vdd*(1-down)}
Vtrk   trk   0  {vdd}
Vtrkb  trkb  0  0
Iref   vdda  irefs 10u
Rref   vdda  irefs 10meg
Cref   irefs 0    1p
Vref   irefs iref 0
Ipd    iin   0    0
Cpd    iin   0    {cpd}
Rdark  iin   0    1g

* ----------------------------------------------------------------------------
* bias, conveyor and S/H 1 load
* ----------------------------------------------------------------------------
XBIAS  iref vbp vcp vcn vcnm pd pdb 0 vdda 0 viomonitor_bias
XCONV  iin  out trk trkb pd po pi vbp vcp vddc 0 viomonitor_conveyor
* The source array sits on the conveyor's own supply, so the supply current
* counts the conveyor's seven units. Slice 1's 2 Ib + Ra source pa1 feeds the
* comparison below, whose current is taken out of the supply figure. The
* other slice outputs are tied to the array's own supply and carry nothing.
XSRC   po pi pa vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc vddc
+      vddc vddc vddc vddc vddc vddc vbp vddc viomonitor_sources
Vout   out   outs 0
* The load is S/H 1's memory diode-connected through its cascode. The drain
* switch is left out, because it cannot pass 10 uA at ss_cold.
XLC    outs  vcn  lm   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1    lm    outs 0    0    sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2    lm    outs 0    0    sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58

* pedestal as slice 1 receives it
* Slice 1 compares twice the held current with 2 Ib + Ra, four array units
* behind the stage's w=16 cascode, so a quarter of that source is the pedestal
* the conveyor must match. The residue node sits near 0.9 V when clamped.
XPAC   unit  vcp  pa   vdda sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vunit  unit  0    0.9

.control
set num_threads=1
save i(vout) i(vconv) i(vunit) i(vref) v(iin)

* transfer
* The offset is taken against a quarter of slice 1's 2 Ib + Ra, the pedestal
* that slice 1 subtracts. The pedestal error is taken against the current
* that enters IREF, which the source's 10 MOhm lifts above 10 uA.
dc ipd 0 10u 1u
let iout = i(vout)
let span = length(iout) - 1
let gain = (iout[span] - iout[0]) / 10u
let fit = iout[0] + gain * vector(span + 1) * 1u
let error = vecmax(abs(iout - fit)) * 1e9
let unit = i(vunit)
let offset = (iout[0] - unit[0] / 4) * 1e9
let pin = i(vref)
let pedestal = (iout[0] - pin[0]) * 1e9
let viin = v(iin)
let low = vecmin(viin)
let high = vecmax(viin)
echo "conveyor_gain = $&gain"
echo "conveyor_offset_na = $&offset"
echo "conveyor_pedestal_error_na = $&pedestal"
echo "conveyor_linearity_na = $&error"
echo "conveyor_iin_min_v = $&low"
echo "conveyor_iin_max_v = $&high"

* supply, converting at zero input
tran 10n 2u
meas tran supply avg i(vconv) from=1u to=2u
meas tran compare avg i(vunit) from=1u to=2u
let ivdda = (supply - compare) * 1e6
echo "conveyor_ivdda_ua = $&ivdda"

* power-down, 10 uA lit
alter ipd dc=10u
alterparam down=1
reset
tran 10n 4u
meas tran supply_down avg i(vconv) from=3u to=4u
meas tran compare_down avg i(vunit) from=3u to=4u
let pdna = (supply_down - compare_down) * 1e9
echo "conveyor_pd_ivdda_na = $&pdna"
.endc
.end
