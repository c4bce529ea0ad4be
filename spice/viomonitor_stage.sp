* ----------------------------------------------------------------------------
* viomonitor_stage.sp    2:1 output units, sources and reference steering
* ----------------------------------------------------------------------------
.subckt viomonitor_stage g res d db cmps xfr xfrb vbp vcp vcn vdda vss wu=4 lu=4

* output units
* Four units on the held gate sink 2 (Ib + x)
XO1    ou    g    vss  vss  sky130_fd_pr__nfet_01v8     w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XO2    ou    g    vss  vss  sky130_fd_pr__nfet_01v8     w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XO3    ou    g    vss  vss  sky130_fd_pr__nfet_01v8     w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XO4    ou    g    vss  vss  sky130_fd_pr__nfet_01v8     w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XOC    res   vcn  ou   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pedestal and first reference, 2 Ib + Ra = 40 uA
XPA1   pa    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA2   pa    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA3   pa    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA4   pa    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPAC   res   vcp  pa   vdda sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* transfer pedestal Ib = 10 uA
XPI    pi    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPIC   li    vcp  pi   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second reference Rb = 20 uA
XPR1   pr    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPR2   pr    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRC   lr    vcp  pr   vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering
* Wide NMOS switches, because their gate drive is only VDDA less the 0.9 V residue
* level and its body effect, and the cascode loses Ib once a switch drops 0.3 V
* Ib and Rb are never switched off, only steered, so their lines stay near the
* residue level and need no recharge when the transfer starts
XSI1   li    xfr  res  vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSI2   li    xfrb dump vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR1   lr    ron  res  vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR2   lr    roff dump vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp to the dump diode
* Outside compare and transfer the residue node is tied to the dump, which then sinks
* Ib + Ra + Rb - 2x (10 to 50 uA), so the node never rails and the held gate sees no kick
XCL    res   clamp dump vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDD1   dump  dump vss  vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD2   dump  dump vss  vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp = NOR(cmps, xfr)
XCP1   cl1   cmps vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCP2   clamp xfr  cl1  vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN1   clamp cmps vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCN2   clamp xfr  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ron = NOR(db, xfrb), roff its complement
XRP1   rl1   db   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRP2   ron   xfrb rl1  vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN1   ron   db   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN2   ron   xfrb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP3   roff  ron  vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN3   roff  ron  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends viomonitor_stage
