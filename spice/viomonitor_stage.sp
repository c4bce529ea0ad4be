* ----------------------------------------------------------------------------
* viomonitor_stage.sp    2:1 output units, source cascodes and reference steering
* ----------------------------------------------------------------------------
.subckt viomonitor_stage g res d db cmps xfr xfrb pa pi pr vbp vcp vcn vdda vss wu=4 lu=4

* output units
* Four units on the held gate sink 2 (Ib + x)
XO1    ou    g    vss  vss  sky130_fd_pr__nfet_01v8     w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XO2    ou    g    vss  vss  sky130_fd_pr__nfet_01v8     w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XO3    ou    g    vss  vss  sky130_fd_pr__nfet_01v8     w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XO4    ou    g    vss  vss  sky130_fd_pr__nfet_01v8     w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XOC    res   vcn  ou   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS sources
* The units sit in viomonitor_sources, on the ports pa (2 Ib + Ra, four units),
* pi (the transfer pedestal Ib, one unit) and pr (Rb, two units). Their
* cascodes and steering stay here.

* pedestal and first reference, 2 Ib + Ra = 40 uA
XPAC   res   vcp  pa   vdda sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* transfer pedestal Ib = 10 uA
* Steered by switching its two cascodes, so no switch sits in series with the
* residue node, where an NMOS switch has too little gate drive at 0.9 V
XPIR   res   gir  pi   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPID   dump  gid  pi   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second reference Rb = 20 uA, steered the same way
XPRR   res   grr  pr   vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRD   dump  grd  pr   vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate drivers
* Inverters whose low rail is vcp, so an active cascode sits at its bias and an
* idle one at VDDA
XGIRP  gir   xfr  vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGIRN  gir   xfr  vcp  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGIDP  gid   xfrb vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGIDN  gid   xfrb vcp  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGRRP  grr   ron  vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGRRN  grr   ron  vcp  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGRDP  grd   roff vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGRDN  grd   roff vcp  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clamp to the dump diode
* Outside compare and transfer the residue node is tied to the dump, which then sinks
* Ib + Ra + Rb - 2x (10 to 50 uA). Two units put the dump at 0.9 V for 30 uA, the
* middle of the window in which the sources and output units stay saturated.
* The dump sits near 1 V for 50 uA, where an nfet switch has little drive at
* ss_cold, so the clamp is a transmission gate. Half-size dummies take back most
* of its charge when it opens.
XCL    res   clamp  dump vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLP   res   clampb dump vdda sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCLD   res   clampb res  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLPD  res   clamp  res  vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD1   dump  dump vss  vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD2   dump  dump vss  vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58

* swing limiter
* Both catches drain to the dump, so neither carries current while the node
* sits at the dump level, and each conducts 20 nA only some 0.3 V away from it.
* The lvt catch's gate sits at the vcn level and the short pfet shares vcp with
* XPAC, so both follow the edges they guard. XLP holds the node 30 to 50 mV
* inside XPAC's edge. XLN holds it just inside XOC's edge at tt, but lets it
* reach 10 to 30 mV past that edge at ss_cold.
XLN    dump  gl   res  vss  sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=27.8 as=27.8 pd=192.6 ps=192.6
XLP    dump  gid  res  vdda sky130_fd_pr__pfet_01v8     w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58

* catch gate, vcn level outside transfer, vss during transfer
* gl comes from its own quarter-current copy of the vcn diode, because
* switching it on vcn itself moved some 0.3 pC a slice at every transfer edge
* and pulled vcn down by 0.24 V, which took slice 1's decision off by more
* than 1 uA. XCGL holds gl against the node's swing through XLN's 90 fF of gate.
XGLS   gl    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XGLD   gl    gl   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58
XCGL   gl    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XGLN   gl    xfr  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamp = NOR(cmps, xfr), clampb its complement
XCP1   cl1   cmps vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCP2   clamp xfr  cl1  vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN1   clamp cmps vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCN2   clamp xfr  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP3   clampb clamp vdda vdda sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN3   clampb clamp vss  vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ron = NOR(db, xfrb), roff its complement
XRP1   rl1   db   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRP2   ron   xfrb rl1  vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN1   ron   db   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN2   ron   xfrb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP3   roff  ron  vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN3   roff  ron  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends viomonitor_stage
