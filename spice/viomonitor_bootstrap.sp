* ----------------------------------------------------------------------------
* viomonitor_bootstrap.sp    bootstrapped gate drive for an NMOS switch
* ----------------------------------------------------------------------------
.subckt viomonitor_bootstrap gate src on off rst vdda vss

* bootstrap capacitor, charged to VDDA while off
* 100 fF against about 12 fF on gate keeps the boost near 0.9 VDDA
XCB    bt    bb   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCT    bt    gate vdda bt   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCBT   bb    rst  vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bottom plate to the switch source while on
* Minimum width, because half its channel charge lands on src when it opens
XBS    bb    gate src  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* top plate to the switch gate
* The pass device's own gate rides on the bottom plate while on, so it sees
* VDDA and never the boosted level. XPGH only holds pg there and is long, so
* XPGP turns the pass device off before the pull-down drains the capacitor.
XTP    gate  pg   bt   bt   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGN   pg    on   bb   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPGH   pg    gate bb   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGP   pg    on   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPGK   pg    gate bt   bt   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate pull-down
* XPDC, gate at VDDA, keeps the boosted gate off XPDS's drain.
XPDC   gate  vdda pdm  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDS   pdm   off  vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends viomonitor_bootstrap
