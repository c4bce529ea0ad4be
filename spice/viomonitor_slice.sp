* ----------------------------------------------------------------------------
* viomonitor_slice.sp    1-bit slice with small fast units
* ----------------------------------------------------------------------------
.subckt viomonitor_slice in res d db smp smpb drn cmp cmpb cmps az xfr xfrb pa pi pr vbp vcp vcn vdda vss

XSH    in    g    smp  smpb drn vcn vdda vss viomonitor_sample_hold wu=4 lu=4
XST    g     res  d    db   cmps xfr xfrb pa pi pr vbp vcp vcn vdda vss viomonitor_stage wu=4 lu=4
XCMP   res   d    db   cmp  cmpb az   vbp  vcp  vdda vss viomonitor_comparator

* estimated wire loads
Cwg    g     vss  10f
Cwres  res   vss  15f
Cwd    d     vss  5f
Cwdb   db    vss  5f

.ends viomonitor_slice
