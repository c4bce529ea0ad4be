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
* Twice the S/H cascode's width, w=8 on small units and w=24 on matched ones
XOC    res   vcn  ou   vss  sky130_fd_pr__nfet_01v8_lvt w={4*wu-8} l=0.5 ad={0.29*(4*wu-8)} as={0.29*(4*wu-8)} pd={2*(4*wu-8+0.29)} ps={2*(4*wu-8+0.29)}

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
* idle one at VDDA. The logic PMOS of this block are l=0.18, because at ff_hot
* an off l=0.15 device leaks 20 times more and this logic sits in every slice.
XGIRP  gir   xfr  vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGIRN  gir   xfr  vcp  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGIDP  gid   xfrb vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGIDN  gid   xfrb vcp  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGRRP  grr   ron  vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGRRN  grr   ron  vcp  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGRDP  grd   roff vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
* Each catch drains to the dump and takes its gate from a replica that sits on
* a copy of the dump at its compare current, so its distance from the dump
* follows the slope of weak inversion over corners and temperature. At ff_hot
* XLN takes 20 uA 0.29 V below the dump and XLP 0.23 V above it, and the
* node's conductance at the dump level is 13 uS, against 60 uS with catches
* whose gates followed vcn and vcp. XOC then leaves saturation by up to 76 mV
* in a full-scale compare at ff_hot, which stage_kick covers.
XLN    dump  gx   res  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP    dump  gpx  res  vdda sky130_fd_pr__pfet_01v8     w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* catch references
* XRD runs at the current density of the dump units at 30 uA. XRN and XRP
* carry about 1.3 and 1 uA, and their widths against their catches' set how
* far each catch sits from the dump.
XRDS   dr    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD    dr    dr   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNS   gs    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRN    gs    gs   dr   vss  sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.1 as=37.1 pd=256.6 ps=256.6
XRP    gps   gps  dr   vdda sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPS   gps   vcn  vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58

* catch gates, off during transfer
XGXP   gx    xfr  gs   vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGXN   gx    xfr  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGPN   gpx   xfrb gps  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGPP   gpx   xfrb vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamp = NOR(cmps, xfr), clampb its complement
XCP1   cl1   cmps vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCP2   clamp xfr  cl1  vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN1   clamp cmps vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCN2   clamp xfr  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP3   clampb clamp vdda vdda sky130_fd_pr__pfet_01v8   w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN3   clampb clamp vss  vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ron = NOR(db, xfrb), roff its complement
XRP1   rl1   db   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRP2   ron   xfrb rl1  vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN1   ron   db   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN2   ron   xfrb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP3   roff  ron  vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN3   roff  ron  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends viomonitor_stage
