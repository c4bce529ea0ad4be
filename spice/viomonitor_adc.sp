* ----------------------------------------------------------------------------
* viomonitor_adc.sp    analog part of the converter
* ----------------------------------------------------------------------------
.subckt viomonitor_adc iin iref pd_analog boost track_in transfer_odd transfer_even compare_odd compare_even
+ d1 d2 d3 d4 d5 d6 d7 vdda vss

* ----------------------------------------------------------------------------
* phase drivers
* ----------------------------------------------------------------------------
XDPD   pd_analog     pd   pdb  pds  pdsb  pdl   vdda vss viomonitor_phase_driver
XDBO   boost         bst  bstb bsts bstsb bstl  vdda vss viomonitor_phase_driver
XDTR   track_in      trk  trkb trks trksb trkl  vdda vss viomonitor_phase_driver
XDTO   transfer_odd  to   tob  tos  tosb  tol   vdda vss viomonitor_phase_driver
XDTE   transfer_even te   teb  tes  tesb  tel   vdda vss viomonitor_phase_driver
XDCO   compare_odd   co   cob  cos  cosb  col   vdda vss viomonitor_phase_driver
XDCE   compare_even  ce   ceb  ces  cesb  cel   vdda vss viomonitor_phase_driver

* ----------------------------------------------------------------------------
* bias and input
* ----------------------------------------------------------------------------
XBIAS  iref vbp vcp vcn vcnm pd pdb bst vdda vss viomonitor_bias
XCONV  iin  l0  trks trksb pd cpo cpi vbp vcp vdda vss viomonitor_conveyor

* ----------------------------------------------------------------------------
* source array
* ----------------------------------------------------------------------------
* Every pedestal and reference of the conveyor and the seven slices, on vbp
XSRC   cpo cpi pa1 pi1 pr1 pa2 pi2 pr2 pa3 pi3 pr3 pa4 pi4 pr4 pa5 pi5 pr5
+      pa6 pi6 pr6 pa7 pi7 pr7 vbp vdda viomonitor_sources

* ----------------------------------------------------------------------------
* pipeline
* ----------------------------------------------------------------------------
* S/H k+1 samples during slice k's transfer, so its phases come from the other parity.
* Slice 7 hands on nothing, so its transfer is held off and its node stays clamped.
* The matched slices 2 and 3 take their cascodes from their own line vcnm (R21).
XS1    l0 r1 d1 db1 trk  trkb trks co cob cos col tos  tosb pa1 pi1 pr1 vbp vcp vcn  vdda vss viomonitor_slice
XS2    r1 r2 d2 db2 to   tob  tos  ce ceb ces cel tes  tesb pa2 pi2 pr2 vbp vcp vcnm vdda vss viomonitor_slice_matched
XS3    r2 r3 d3 db3 te   teb  tes  co cob cos col tos  tosb pa3 pi3 pr3 vbp vcp vcnm vdda vss viomonitor_slice_matched
XS4    r3 r4 d4 db4 to   tob  tos  ce ceb ces cel tes  tesb pa4 pi4 pr4 vbp vcp vcn  vdda vss viomonitor_slice
XS5    r4 r5 d5 db5 te   teb  tes  co cob cos col tos  tosb pa5 pi5 pr5 vbp vcp vcn  vdda vss viomonitor_slice
XS6    r5 r6 d6 db6 to   tob  tos  ce ceb ces cel tes  tesb pa6 pi6 pr6 vbp vcp vcn  vdda vss viomonitor_slice
XS7    r6 r7 d7 db7 te   teb  tes  co cob cos col vss  vdda pa7 pi7 pr7 vbp vcp vcn  vdda vss viomonitor_slice

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------
Cwl0   l0   vss  30f
Cwr1   r1   vss  30f
Cwr2   r2   vss  30f
Cwr3   r3   vss  30f
Cwr4   r4   vss  30f
Cwr5   r5   vss  30f
Cwr6   r6   vss  30f
Cwvbp  vbp  vss  200f
Cwvcp  vcp  vss  200f
Cwvcn  vcn  vss  200f
Cwvcnm vcnm vss  100f
Cwiref iref vss  100f
Cwtrk  trk  vss  20f
Cwtrks trks vss  40f
Cwto   to   vss  40f
Cwtos  tos  vss  100f
Cwte   te   vss  40f
Cwtes  tes  vss  100f
Cwco   co   vss  60f
Cwcos  cos  vss  60f
Cwcol  col  vss  60f
Cwce   ce   vss  60f
Cwces  ces  vss  60f
Cwcel  cel  vss  60f

.ends viomonitor_adc
