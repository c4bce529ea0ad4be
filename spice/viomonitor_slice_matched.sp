* ----------------------------------------------------------------------------
* viomonitor_slice_matched.sp    1-bit slice with large matched units
* ----------------------------------------------------------------------------
.subckt viomonitor_slice_matched in res d db smp smpb drn cmp cmpb cmps az xfr xfrb pa pi pr vbp vcp vcn vdda vss
+ wu=8 lu=14

* mirror units
* w=8 l=14 (112 um2, 0.38 V of overdrive at 10 uA a unit at tt) gives 0.127%
* and 0.115% sigma on the slice 2 and 3 ratios over 40 samples with SNDR above
* 40 dB at every corner (model bench). w=10 l=10 left 0.17 to 0.21%, and
* w=12 l=20 reached 0.08% but settled too slowly for 40 dB (38.3 dB at tt).
* Benches that load a slice with a matched S/H use the same numbers.
XSH    in    g    smp  smpb drn vcn vdda vss viomonitor_sample_hold wu={wu} lu={lu}
XST    g     res  d    db   cmps xfr xfrb pa pi pr vbp vcp vcn vdda vss viomonitor_stage wu={wu} lu={lu}
XCMP   res   d    db   cmp  cmpb az   vbp  vcp  vdda vss viomonitor_comparator

* estimated wire loads
Cwg    g     vss  20f
Cwres  res   vss  15f
Cwd    d     vss  5f
Cwdb   db    vss  5f

.ends viomonitor_slice_matched
