* ----------------------------------------------------------------------------
* viomonitor_bias.sp    reference mirror and bias line generator
* ----------------------------------------------------------------------------
.subckt viomonitor_bias iref vbp vcp vcn vcnm pd pdb boost vdda vss

* reference diode
* The IREF node is the gate line of the sinks below and of nothing outside
* this block. W=16 L=8 keeps Vdsat near 0.15 V at ss_cold, so the sinks under
* vbp, whose drains sit at only 0.23 V there, stay saturated and long.
XNREF  nref  iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNREFC iref  vcn  nref vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* vbp line
* Diode of two PMOS units at 20 uA, so the 5 pF line settles with a 40 ns time constant.
* Its cascode holds the units at the drain voltage of every copy.
XNP1   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP2   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPP1   pp    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP2   pp    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPC   vbp   vcp  pp   vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fast-start leg
* While boost is high, four more sinks and four more diode units join the vbp
* diode at its own current density, so the line slews three times faster
* towards the same voltage.
XNB1   nboost iref vss vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB2   nboost iref vss vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB3   nboost iref vss vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB4   nboost iref vss vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSB    vbp   boost nboost vss sky130_fd_pr__nfet_01v8   w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1   pboost vbp vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2   pboost vbp vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB3   pboost vbp vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB4   pboost vbp vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPBC   cboost vcp pboost vdda sky130_fd_pr__pfet_01v8   w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSBP   vbp   boost cboost vss sky130_fd_pr__nfet_01v8   w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcp line
* A unit in series with a narrow cascode replica puts vcp 40 to 160 mV above
* VSS. At ss_cold the copies' units then keep about 50 mV above Vdsat, with
* XNC in triode, which only lowers the replica's current.
XPC1   pc    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPC2   vcp   vcp  pc   vdda sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC    vcp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* vcn line
* Narrow diode puts the lvt cascode sources near 0.46 V
XPN    vcn   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XNN    vcn   vcn  vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58

* vcnm line
* The matched slices' own cascode line (R21), for now a copy of the vcn diode
XPNM   vcnm  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XNNM   vcnm  vcnm vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58

* power-down clamps
XSR    iref  pd   vss  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP    vbp   pdb  vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC    vcp   pdb  vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN    vcn   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNM   vcnm  pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends viomonitor_bias
