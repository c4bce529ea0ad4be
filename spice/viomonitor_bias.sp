* ----------------------------------------------------------------------------
* viomonitor_bias.sp    reference mirror and bias line generator
* ----------------------------------------------------------------------------
.subckt viomonitor_bias iref vbp vcp vcn pd pdb boost vdda vss

* reference diode
* The IREF node is the gate line of every NMOS unit sink (10 uA at W=4 L=4).
* Its lvt cascode gives the unit the same 0.46 V drain as the S/H units.
XNREF  nref  iref vss  vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XNREFC iref  vcn  nref vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* vbp line
* Diode of two PMOS units at 20 uA, so the 5 pF line settles with a 40 ns time constant.
* Its cascode holds the units at the drain voltage of every copy.
XNP1   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XNP2   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XPP1   pp    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP2   pp    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPC   vbp   vcp  pp   vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fast-start leg
* While boost is high, four more sinks and four more diode units join the vbp
* diode at its own current density, so the line slews three times faster
* towards the same voltage.
XNB1   nboost iref vss vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XNB2   nboost iref vss vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XNB3   nboost iref vss vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XNB4   nboost iref vss vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XSB    vbp   boost nboost vss sky130_fd_pr__nfet_01v8   w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1   pboost vbp vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2   pboost vbp vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB3   pboost vbp vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB4   pboost vbp vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPBC   cboost vcp pboost vdda sky130_fd_pr__pfet_01v8   w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSBP   vbp   boost cboost vss sky130_fd_pr__nfet_01v8   w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcp line
* A unit in series with a cascode replica at four times the copies' current density,
* so every copy's unit keeps one cascode overdrive above its own saturation voltage.
XPC1   pc    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPC2   vcp   vcp  pc   vdda sky130_fd_pr__pfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XNC    vcp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58

* vcn line
* Narrow diode puts the lvt cascode sources near 0.46 V
XPN    vcn   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XNN    vcn   vcn  vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58

* power-down clamps
XSR    iref  pd   vss  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP    vbp   pdb  vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC    vcp   pdb  vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN    vcn   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends viomonitor_bias
