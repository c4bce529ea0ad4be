* ----------------------------------------------------------------------------
* viomonitor_sample_hold.sp    cascoded switched-current memory
* ----------------------------------------------------------------------------
.subckt viomonitor_sample_hold in g smp smpb drn vcn vdda vss wu=4 lu=4

* memory, two mirror units
* The held gate g also drives the stage's four output units.
* W/L of 1 gives 0.2 to 0.35 V of overdrive over 5 to 15 uA a unit.
XM1    m     g    vss  vss  sky130_fd_pr__nfet_01v8     w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
XM2    m     g    vss  vss  sky130_fd_pr__nfet_01v8     w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}

* cascode
* Half the output cascode's width at half its current, so both unit drains sit
* alike. w=4 for the small memory and w=12 for the matched one (wu=8). With
* w=4 the matched units sat at Vdsat at 29.6 uA at ff_hot, and w=12 leaves
* them and the cascode 84 to 93 mV above it.
XMC    dn    vcn  m    vss  sky130_fd_pr__nfet_01v8_lvt w={2*wu-4} l=0.5 ad={0.29*(2*wu-4)} as={0.29*(2*wu-4)} pd={2*(2*wu-4+0.29)} ps={2*(2*wu-4+0.29)}

* gate switch and half-size dummy
XSG    dn    sgg  g    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSD    g     sgd  g    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drain changeover
* While holding, the cascode drain is tied to VDDA so the memory stays saturated
* and its gate charge does not move.
XSI    in    sgi  dn   vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH    dn    drn  vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch gate drives
* Both switches sit near 1.04 V at ss_cold, so each gate is bootstrapped.
* The capacitors follow the input line. Following g put 2.5 times the charge
* injection on the held gate, and following dn lifted the gate to twice VDDA
* at the start of tracking, when dn still sits at VDDA. The gate switch's
* bottom plate is discharged only once drn falls, after that switch has opened.
XBG    sgg   in   smp  smpb drnb vdda vss viomonitor_bootstrap
XBI    sgi   in   drn  drnb drnb vdda vss viomonitor_bootstrap

* dummy drive
* The dummy is bootstrapped like the switch, so both channels hold charge for
* VDDA above the line. With the dummy on smpb its channel shrank as g rose,
* and the left-over injection took the doubling gain to 1.991 at tt.
* It turns on with drnb, after the gate switch has opened. Turning on with the
* gate switch, its bottom plate took its charge from the line while the gate
* switch was still closing, and the held gate kept part of that dip.
XBD    sgd   in   drnb drn  drn  vdda vss viomonitor_bootstrap

* drn complement
XIP    drnb  drn  vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN    drnb  drn  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends viomonitor_sample_hold
