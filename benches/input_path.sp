* viomonitor input path on two coherent records
* ----------------------------------------------------------------------------
* input_path.sp    conveyor and S/H 1 held currents, sine input
* ----------------------------------------------------------------------------
.param vdd=1.8 cpd=2p cycles=7 lead=1

* ----------------------------------------------------------------------------
* record
* ----------------------------------------------------------------------------
* A sine of `cycles` in 16 samples at -1 dBFS of the 10 uA full scale. The run
* starts in tick 8 of the lead conversion, so sample n is taken at the end of
* tick 15, (n + lead + 0.5) us. The sine's phase is zero at sample 0, and the
* lead conversions take samples -lead to -1 of the same sine.
.param middle    = 5u
.param amplitude = {5u * pwr(10, -0.05)}
.param frequency = {cycles / 16u}
.param start     = {-360 * cycles * (lead + 0.5) / 16}

* ----------------------------------------------------------------------------
* supplies and phases
* ----------------------------------------------------------------------------
* Tick n of every conversion is high from n to n + 1 ticks, with 0.2 ns edges,
* as the sequencer puts them out: compare_odd in tick 1, transfer_odd in
* ticks 2 to 7 and track_in in ticks 10 to 15.
Vdda   vdda  0  {vdd}
Vtrk   track_in     0 pulse(0 {vdd} 125n    0.2n 0.2n 374.8n 1u)
Vxfr   transfer_odd 0 pulse(0 {vdd} 625n    0.2n 0.2n 374.8n 1u)
Vcmp   compare_odd  0 pulse(0 {vdd} 562.5n  0.2n 0.2n 62.3n  1u)

XDTR   track_in     trk  trkb trks trksb trkl  vdda 0 viomonitor_phase_driver
XDTO   transfer_odd to   tob  tos  tosb  tol   vdda 0 viomonitor_phase_driver
XDCO   compare_odd  co   cob  cos  cosb  col   vdda 0 viomonitor_phase_driver

* ----------------------------------------------------------------------------
* reference and photodiode
* ----------------------------------------------------------------------------
Iref   vdda  iref 10u
Rref   vdda  iref 10meg
Cref   iref  0    1p

Ipd    iin   0    sin({middle} {amplitude} {frequency} 0 0 {start})
Cpd    iin   0    {cpd}
Rdark  iin   0    1g

* ----------------------------------------------------------------------------
* bias, conveyor and source array
* ----------------------------------------------------------------------------
XBIAS  iref vbp vcp vcn vcnm 0 vdda 0 vdda 0 viomonitor_bias
XCONV  iin  l0  trks trksb 0 cpo cpi vbp vcp vdda 0 viomonitor_conveyor
XSRC   cpo cpi pa1 pi1 pr1 pa2 pi2 pr2 vdda vdda vdda vdda vdda vdda vdda vdda vdda
+      vdda vdda vdda vdda vdda vdda vbp vdda viomonitor_sources

* ----------------------------------------------------------------------------
* slice 1, its S/H on a sensed supply
* ----------------------------------------------------------------------------
* The blocks and wire loads of viomonitor_slice, with the S/H fed through Vsh,
* so the supply current while holding is the held current.
Vsh    vdda  vsh  0
XSH1   l0    g1   trk  trkb trks vcn vsh 0 viomonitor_sample_hold wu=4 lu=4
XST1   g1    r1   d1   db1  cos  tos  tosb pa1 pi1 pr1 vbp vcp vcn vdda 0 viomonitor_stage wu=4 lu=4
XCMP1  r1    d1   db1  co   cob  col  vbp  vcp  vdda 0 viomonitor_comparator
Cwg1   g1    0    10f
Cwres1 r1    0    15f
Cwd1   d1    0    5f
Cwdb1  db1   0    5f

* slice 2's S/H as the load of slice 1's transfer
XSH2   r1    g2   to   tob  tos  vcnm vdda 0 viomonitor_sample_hold wu=8 lu=14
Cwg2   g2    0    20f

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------
Cwl0   l0    0    30f
Cwr1   r1    0    30f
Cwvbp  vbp   0    200f
Cwvcp  vcp   0    200f
Cwvcn  vcn   0    200f
Cwvcnm vcnm  0    100f
Cwiref iref  0    100f
Cwtrk  trk   0    20f
Cwtrks trks  0    40f
Cwto   to    0    40f
Cwtos  tos   0    100f
Cwco   co    0    60f
Cwcos  cos   0    60f
Cwcol  col   0    60f

* ----------------------------------------------------------------------------
* start state
* ----------------------------------------------------------------------------
* Every phase starts low, so both S/Hs hold. Their held gates start at VSS and
* their bootstrap capacitors charged, as in the hold state. These nodes float
* in the operating point and are written down here, so it converges without
* ngspice's transient fallback. The lead conversions settle them.
.ic v(g1)=0 v(g2)=0
.ic v(xsh1.xbg.bt)={vdd} v(xsh1.xbg.bb)=0 v(xsh1.xbi.bt)={vdd} v(xsh1.xbi.bb)=0
.ic v(xsh1.xbd.bt)={vdd} v(xsh1.xbd.bb)=0
.ic v(xsh2.xbg.bt)={vdd} v(xsh2.xbg.bb)=0 v(xsh2.xbi.bt)={vdd} v(xsh2.xbi.bb)=0
.ic v(xsh2.xbd.bt)={vdd} v(xsh2.xbd.bb)=0

* The held currents are read to a fraction of a nanoampere, hence reltol. KLU
* takes the same steps as the default solver in less time, and steps of up to
* 10 ns between edges moved no held current by more than 0.5 nA against 1 ns.
.options reltol=1e-5 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vsh)
tran 1n 17.05u 0 10n
wrdata held_7.txt i(vsh)
alterparam cycles=1
reset
tran 1n 17.05u 0 10n
wrdata held_1.txt i(vsh)
.endc
.end
