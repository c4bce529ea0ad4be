* ----------------------------------------------------------------------------
* viomonitor_comparator.sp    auto-zeroed inverter comparator and latch
* ----------------------------------------------------------------------------
.subckt viomonitor_comparator res d db cmp cmpb az vdda vss

* coupling capacitor
* 50 fF keeps the inverter's gate small against the residue node
XC1    res   a1   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* first inverter, auto-zeroed outside compare
* az opens a few ns after the clamp, so the clamp's charge is zeroed out, and
* closes a few ns after the latch
* L=1 holds the auto-zero current near 3 uA for a gain of about 20
XP1    b1    a1   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1    b1    a1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1    a1    az    b1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second inverter
XC2    b1    a2   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XP2    b2    a2   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2    b2    a2   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA2    a2    az    b2  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch
* Transparent during compare, regenerative once cmp falls. A falling residue
* node (node current below zero) leaves b2 low, which is D = 1.
XT1N   b2    cmp  l1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1P   b2    cmpb l1   vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1P   d     l1   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL1N   d     l1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2P   db    d    vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL2N   db    d    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2N   db    cmpb l1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2P   db    cmp  l1   vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends viomonitor_comparator
