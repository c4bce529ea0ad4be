* ----------------------------------------------------------------------------
* viomonitor_phase_driver.sp    phase buffer with delayed trailing edge
* ----------------------------------------------------------------------------
.subckt viomonitor_phase_driver in fast fastb slow slowb lateb vdda vss

* input buffer from VDDA
* Every PMOS is l=0.18. At ff_hot an off pfet_01v8 of l=0.15 passes 52 nA a
* micrometre and one of l=0.18 2.5 nA, for 7% less drive, and in power-down
* these off pull-ups were most of the analog supply current.
XI1P   n1    in   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N   n1    in   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P   fast  n1   vdda vdda sky130_fd_pr__pfet_01v8     w=3   l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI2N   fast  n1   vss  vss  sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XI3P   fastb fast vdda vdda sky130_fd_pr__pfet_01v8     w=3   l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI3N   fastb fast vss  vss  sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* delay chain
* Long-channel inverters delay the trailing edge by about 3 ns, so every gate
* switch opens at least 2 ns before its drain switch
XD1P   d1    fast vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1N   d1    fast vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2P   d2    d1   vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2N   d2    d1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lateb, both edges delayed and inverted
XLP    lateb d2   vdda vdda sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
XLN    lateb d2   vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* slowb = NOR(fast, d2), slow its complement
XNP1   nl1   fast vdda vdda sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNP2   slowb d2   nl1  vdda sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNN1   slowb fast vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNN2   slowb d2   vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP    slow  slowb vdda vdda sky130_fd_pr__pfet_01v8    w=3   l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN    slow  slowb vss  vss  sky130_fd_pr__nfet_01v8    w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

.ends viomonitor_phase_driver
