* ----------------------------------------------------------------------------
* viomonitor_slice_matched.sp    1-bit slice with large matched units
* ----------------------------------------------------------------------------
.subckt viomonitor_slice_matched in res d db smp smpb drn cmp cmpb cmps az xfr xfrb pa pi pr vbp vcp vcn vdda vss
+ wu=10 lu=10

* mirror units
* About 100 um2 a unit for 0.14% ratio sigma. The size is provisional, to be
* chosen with the model's DNL and SNDR, and benches that load a slice with a
* matched S/H use the same numbers.
XSH    in    g    smp  smpb drn vcn vdda vss viomonitor_sample_hold wu={wu} lu={lu}
XST    g     res  d    db   cmps xfr xfrb pa pi pr vbp vcp vcn vdda vss viomonitor_stage wu={wu} lu={lu}
XCMP   res   d    db   cmp  cmpb az   vbp  vcp  vdda vss viomonitor_comparator

* estimated wire loads
Cwg    g     vss  20f
Cwres  res   vss  15f
Cwd    d     vss  5f
Cwdb   db    vss  5f

.ends viomonitor_slice_matched
