* ----------------------------------------------------------------------------
* viomonitor_comparator.sp    auto-zeroed two-stage comparator and latch
* ----------------------------------------------------------------------------
.subckt viomonitor_comparator res d db cmp cmpb az vbp vcp vdda vss

* first stage
* The load is a quarter of a bias unit behind a cascode at the copies' density,
* so each stage draws about 3 uA at every corner. An auto-zeroed CMOS inverter
* starves at ss_cold, where its two Vgs add up to VDDA. The lvt input auto-zeroes
* near 0.65 V, which leaves the az switch about 1 V of drive.
* The a1 dummy is sized from simulation, because the switch's charge does not
* split evenly between a1 and the driven b1. What the dummy leaves is an
* offset whose sign changes over the corners, so the switch is near minimum
* and XC1 has twice its former 7 x 7 um area. With w=0.84 and the 7 x 7 um
* XC1, the first switch moved a1 by 1 mV at ff_hot and 2.3 mV at ff, 85 C and
* 1.62 V, against about 1 mV of signal at the node there.
XC1    res   a1   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XP1    p1    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1C   b1    vcp  p1   vdda sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1    b1    a1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1    a1    az   b1   vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XA1D   a1    azb  a1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage
XC2    b1    a2   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XP2    p2    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2C   b2    vcp  p2   vdda sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2    b2    a2   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2    a2    az   b2   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2D   a2    azb  a2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dummy drive
XZP    azb   az   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XZN    azb   az   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffer
* A copy of the second stage's transistors on b2 trips exactly at b2's auto-zero
* level, and takes the latch's kickback away from the auto-zeroed nodes.
XP3    p3    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3C   b3    vcp  p3   vdda sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3    b3    b2   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch
* Its PMOS are l=0.18, so at ff_hot the state it keeps through power-down
* moves the supply by a few nA rather than some 36 nA a slice.
* Transparent during compare, regenerative once cmp falls. A falling residue
* node (node current below zero) leaves b3 high, which is D = 1.
XT1N   b3    cmp  l1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1P   b3    cmpb l1   vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1P   db    l1   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL1N   db    l1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2P   d     db   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL2N   d     db   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2N   d     cmpb l1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2P   d     cmp  l1   vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends viomonitor_comparator
