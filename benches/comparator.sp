* viomonitor comparator resolution
* ----------------------------------------------------------------------------
* comparator.sp    plus and minus 20 nA at a 150 fF residue node
* ----------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8

Vdda   vdda  0  {vdd}

* ----------------------------------------------------------------------------
* compare phase, one tick of every eight
* ----------------------------------------------------------------------------
Vcmp   cmpin 0  pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 500n)
XDRV   cmpin cmp cmpb cmps cmpsb az vdda 0 viomonitor_phase_driver

* ----------------------------------------------------------------------------
* residue node
* ----------------------------------------------------------------------------
* The node is clamped to a dump diode outside compare, as in the stage. Each
* compare tick sees the next current of the list. Full-scale residues between
* the small ones check that the inverters and the latch recover from a rail.
XCRES  res   0    sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCL    res   cmpsb dump 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD1   dump  dump 0    0  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD2   dump  dump 0    0  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibias  vdda  dump 30u
Ires   0     res  pwl(0 20n 0.45u 20n 0.46u -20n 0.95u -20n 0.96u 20u 1.45u 20u
+                     1.46u -20n 1.95u -20n 1.96u -20u 2.45u -20u 2.46u 20n 2.95u 20n
+                     2.96u -20n 3.45u -20n)

XCMP   res d db cmp cmpb az vdda 0 viomonitor_comparator
Cwd    d     0    5f

.control
set num_threads=1
save v(d) v(res)
tran 0.5n 3.5u
* D is read 5 ns after each compare tick: 1 for a falling node
meas tran d1 find v(d) at=0.130u
meas tran d2 find v(d) at=0.630u
meas tran d3 find v(d) at=1.130u
meas tran d4 find v(d) at=1.630u
meas tran d5 find v(d) at=2.130u
meas tran d6 find v(d) at=2.630u
meas tran d7 find v(d) at=3.130u
let half = 0.9
let wrong = (d1 > half) + (d2 lt half) + (d3 gt half) + (d4 lt half)
let wrong = wrong + (d5 lt half) + (d6 gt half) + (d7 lt half)
echo "wrong_decisions = $&wrong"
.endc
.end
