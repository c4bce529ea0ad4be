* ----------------------------------------------------------------------------
* viomonitor_bias.sp    reference mirror and bias line generator
* ----------------------------------------------------------------------------
.subckt viomonitor_bias iref vbp vcp vcn vcnm pd pdb boost vdda vss wb=72 lb=18

* reference diode
* The IREF node is the gate line of the sinks below and of nothing outside
* this block. W=16 L=8 keeps Vdsat near 0.15 V at ss_cold, where the sinks'
* drains sit at vbp, only 0.22 V. At ff_hot the pin sits at 0.70 V, below
* vbp's 0.74 V, so the cascode runs in triode there and is made wide to leave
* nref within 0.07 V of vbp.
XNREF  nref  iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNREFC iref  vcr  nref vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbp line
* Ten units of the array's geometry at 10 uA each, so that every big source
* carries the diode's density. wb and lb must equal those of
* viomonitor_sources. Eleven sinks feed the ten units and the vcr replica
* unit, all with their drains at vbp like the reference diode's.
XNP1   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP2   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP3   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP4   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP5   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP6   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP7   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP8   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP9   vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP10  vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP11  vbp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPP1   pp1   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XPP2   pp1   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XPP3   pp2   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XPP4   pp2   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XPP5   pp3   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XPP6   pp3   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XPP7   pp4   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XPP8   pp4   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XPP9   pp5   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XPP10  pp5   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
* Cascodes of the stage's middle geometry, w=8 for two units. The stage's
* cascodes of w=4, 8 and 16 differ in source level by some 10 mV at ss_cold,
* where the units have about 50 mV of room, so a copy follows its cascode's
* width by up to 0.4%. With one w=40 cascode every copy ran about 0.12%
* higher, and the w=4 copy 0.31% high there.
XPPC1  vbp   vcp  pp1  vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPC2  vbp   vcp  pp2  vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPC3  vbp   vcp  pp3  vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPC4  vbp   vcp  pp4  vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPC5  vbp   vcp  pp5  vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fast-start leg
* While boost is high, ten more sinks and ten w=36.6 l=9.2 units, which carry
* the big unit's current within 0.25% at every corner, form a second diode on
* vbb and join vbp through a transmission gate. The sinks' gates are switched
* rather than their drains, and vbb is parted from vbp before it moves, so the
* end of boost leaves no charge on iref or vbp. Drain switching kicked vbp by
* 8 mV at the end of boost.
XNB1   vbb   gnb  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB2   vbb   gnb  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB3   vbb   gnb  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB4   vbb   gnb  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB5   vbb   gnb  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB6   vbb   gnb  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB7   vbb   gnb  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB8   vbb   gnb  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB9   vbb   gnb  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB10  vbb   gnb  vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGNP   gnb   boost iref vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNO   gnb   boostb vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1   pboost vbb  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XPB2   pboost vbb  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XPB3   pboost vbb  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XPB4   pboost vbb  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XPB5   pboost vbb  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XPB6   pboost vbb  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XPB7   pboost vbb  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XPB8   pboost vbb  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XPB9   pboost vbb  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XPB10  pboost vbb  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XPBC   vbb   vcp  pboost vdda sky130_fd_pr__pfet_01v8     w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XGBU   vbb   boost vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGN   vbp   boost vbb  vss  sky130_fd_pr__nfet_01v8     w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTGP   vbp   boostb vbb  vdda sky130_fd_pr__pfet_01v8     w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XIBP   boostb boost vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIBN   boostb boost vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iref precharge
* In power-down the capacitor charges to VDDA, and on release it shares its
* charge with the iref line, which takes iref to 0.6 to 0.7 V within 0.1 us.
* It stays on iref while the converter runs, so nothing is switched later.
XCPR   pre   vss  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XPRC   pre   pdb  vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRS   iref  pdb  pre  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcp line
* A narrow diode from VDDA into an iref sink. At ss_cold vcp rests on the
* sink's triode drop at 20 mV, inside a window of about 22 mV between the array
* units' saturation edge and that of XPAC in the clamp state at x = 0. The
* former replica, an array unit in series with a w=0.42 l=1 diode, left the
* unit in triode at 4.3 uA and vcp at 38 mV, with the units 37 mV above Vdsat.
* l=2.5 leaves 51.9 mV on the units at ss_cold and on XPIR at ff_hot, and
* l=3 left XPIR 38 mV at ff_hot.
XPC2   vcp   vcp  vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC    vcp   iref vss  vss  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* vcn line
* XPN, XPNM and XRU are units of the array's small class, which carries the
* diode's density. With w=8 l=2 they ran 15 to 18% high, which lifted vcn by
* 67 mV at ff_hot and took the doubling gain there to 1.9936. The narrow
* diode puts the lvt cascode sources near 0.46 V.
XPN    vcn   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XNN    vcn   vcn  vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcr line
* The reference cascode's gate sits one cascode Vgs above vbp, taken from a
* replica of the cascode whose source is vbp, so nref follows vbp at every
* corner. Its unit's 10 uA enters vbp and the eleventh sink takes it out. The
* old vcr, a fixed diode, left nref 0.22 V above vbp at ss_cold and the copies
* 1.5% low. The follower lifts vcr during boost, so the reference cascode
* conducts before vbp has fallen. Without it iref overshot by up to 0.27 V
* and vbp undershot.
XRU    pr    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XRUC   vcr   vcp  pr   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR    vcr   vcr  vbp  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVB    vdda  boost vcr  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcnm line
* The matched slices' own cascode line
XPNM   vcnm  vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=36.6 l=9.2 ad=10.61 as=10.61 pd=73.78 ps=73.78
XNNM   vcnm  vcnm vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
XSR    iref  pd   vss  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP    vbp   pdb  vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC    vcp   pdb  vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN    vcn   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNM   vcnm  pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNR   vcr   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends viomonitor_bias
