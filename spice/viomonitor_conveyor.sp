* ----------------------------------------------------------------------------
* viomonitor_conveyor.sp    regulated common-gate input current conveyor
* ----------------------------------------------------------------------------
.subckt viomonitor_conveyor_core iin out trk trkb pd po pi vbp vcp amp gate vdda vss

* regulating amplifier
* Common source on IIN, so IIN sits at the Vgs of XA, 0.45 to 0.56 V over the
* corners. XCC puts the crossover near 5.5 MHz, below the input pole of the
* common gate with 4 pF at zero photocurrent.
XAL    amp   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
XA     amp   iin  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XCC    amp   vss  sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* cascode line for the mirror units
* XRA repeats XA at half its current, so rep sits at the IIN level, and XRC
* lifts it by one cascode Vgs. The diode and output units then have their
* drains within 25 mV of IIN, where the standing sink's drain is, at every
* corner. On vcn they sat up to 0.1 V away, which put 0.5% into the gain.
XRL    vcl   vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=1 l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
XRC    vcl   vcl  rep  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
XRA    rep   rep  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* common gate
* Wide, so it runs in weak inversion and its gate stays low at ss_cold
XCG    cgd   gate iin  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* drain source, 2 Ib
* The two units sit in viomonitor_sources on pi, the five of the output source
* on po, so that they share the slices' unit geometry and array. The cascodes
* repeat the stage's: the drain source is built like Rb (w=8) and the output
* source like 2 Ib + Ra and B together (w=16 and w=4). At ss_cold the units
* follow their cascode's width by up to 0.4%, and the pedestal 5 Ib - 4 Ib
* multiplies that fivefold. With cascodes of twice the stage's width the
* pedestal sat 79 nA above slice 1's units at ss_cold.
XPIC   cgd   vcp  pi   vdda sky130_fd_pr__pfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* diode and standing current
* The diode takes what the common gate leaves of 2 Ib, and XS mirrors it 1:1 out
* of IIN, so the common gate carries (2 Ib + Iin) / 2 and the diode (2 Ib - Iin) / 2.
* The output is then 5 Ib - 4 (2 Ib - Iin) / 2, in which only PMOS units set the
* pedestal. The units are long because the sink's drain is not cascoded.
XD     nd    cgd  vss  vss  sky130_fd_pr__nfet_01v8     w=8 l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDC    cgd   vcl  nd   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XS     iin   cgd  vss  vss  sky130_fd_pr__nfet_01v8     w=8 l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58

* output sink, four units
XO1    no    cgd  vss  vss  sky130_fd_pr__nfet_01v8     w=8 l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
XO2    no    cgd  vss  vss  sky130_fd_pr__nfet_01v8     w=8 l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
XO3    no    cgd  vss  vss  sky130_fd_pr__nfet_01v8     w=8 l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
XO4    no    cgd  vss  vss  sky130_fd_pr__nfet_01v8     w=8 l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58
XOCO   out   nco  no   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOCD   dump  ncd  no   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output source, Ib + 4 Ib, five array units on po
XPCO   out   pco  po   vdda sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPCOB  out   pco  po   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCD   dump  pcd  po   vdda sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPCDB  dump  pcd  po   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dump diode
* Two units put the dump at the S/H input level for Ib + 2 Iin.
XDD1   dump  dump vss  vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XDD2   dump  dump vss  vss  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58

* cascode gate drivers
* PMOS gates swing between vcp and VDDA, NMOS gates between vcl and VSS.
XGCOP  pco   trk  vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGCON  pco   trk  vcp  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGCDP  pcd   trkb vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGCDN  pcd   trkb vcp  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGNOP  nco   trkb vcl  vcl  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGNON  nco   trkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGNDP  ncd   trk  vcl  vcl  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGNDN  ncd   trk  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output filter
* S/H 1 tracks through its memory's 1/gm, so this capacitor sets the band in
* which it samples the conveyor's output noise: 42 nA rms without it, 26.5 at
* 26 x 26 um. Its lag falls with the held current while the conveyor's rises,
* and 26 um gave the flattest sum (41.5 dB at tt against 41.3 at 32 um).
XCF    out   vss  sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* power-down
* IIN goes to VSS and the common gate closes, so a lit photodiode draws nothing from VDDA.
XZI    iin   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XZA    amp   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZD    cgd   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZC    vcl   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends viomonitor_conveyor_core

.subckt viomonitor_conveyor iin out trk trkb pd po pi vbp vcp vdda vss
* po and pi are the array's conveyor sources cpo (5 units) and cpi (2 units).
XCORE  iin out trk trkb pd po pi vbp vcp amp amp vdda vss viomonitor_conveyor_core
.ends viomonitor_conveyor
