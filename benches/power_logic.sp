* viomonitor sequencer supply current while converting
* ----------------------------------------------------------------------------
* power_logic.sp    kit-cell sequencer, VDDD part of power
* ----------------------------------------------------------------------------
.include $ROOT/build/sequencer_cells.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include decisions.inc

.param vdd=1.8 vddd=1.8

* KLU takes the same time steps as the default solver in less time.
.options klu

* ----------------------------------------------------------------------------
* supplies, clock and power-down
* ----------------------------------------------------------------------------
* The same clock and release as the analog run, so the decisions that it
* wrote arrive in the same ticks. Vddd feeds the sequencer alone, and its
* current is the figure.
* The clock and PD take 0.5 ns edges, the slowest that a phase driver puts
* out (0.4 to 0.5 ns from 10 to 90%), because sharper ones only add steps.
Vdda   vdda  0     {vdd}
Vddd   vddd  0     {vddd}
Vclk   clks  0     pulse(0 {vddd} 31.1n 0.5n 0.5n 30.75n 62.5n)
Rclk   clks  clk   50
Vpd    pds   0     pwl(0 {vddd} 0.49985u {vddd} 0.50035u 0)
Rpwd   pds   pd    50

* ----------------------------------------------------------------------------
* sequencer and its loads
* ----------------------------------------------------------------------------
* Each phase output drives one phase driver, as in viomonitor_adc. The drivers
* hang on the bench's VDDA, so their current is left out of this figure.
XSEQ   clk pd d1 d2 d3 d4 d5 d6 d7 pd_analog boost reset_odd compare_odd transfer_odd
+      reset_even compare_even transfer_even track_in
+      code0 code1 code2 code3 code4 code5 code6 valid vddd 0 viomonitor_sequencer_cells

XDPD   pd_analog     pdn  pdb  pds1 pdsb  pdl   vdda 0 viomonitor_phase_driver
XDBO   boost         bst  bstb bsts bstsb bstl  vdda 0 viomonitor_phase_driver
XDTR   track_in      trk  trkb trks trksb trkl  vdda 0 viomonitor_phase_driver
XDTO   transfer_odd  to   tob  tos  tosb  tol   vdda 0 viomonitor_phase_driver
XDTE   transfer_even te   teb  tes  tesb  tel   vdda 0 viomonitor_phase_driver
XDCO   compare_odd   co   cob  cos  cosb  col   vdda 0 viomonitor_phase_driver
XDCE   compare_even  ce   ceb  ces  cesb  cel   vdda 0 viomonitor_phase_driver

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* VDDD is averaged over the same two conversions as VDDA, and the codes that
* the cells assemble from the replayed decisions must read 126 or 127.
.control
set num_threads=1
save i(vddd) v(vddd) v(valid) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 10u 0 10n
meas tran imd avg i(vddd) from=5.59375u to=7.59375u

* codes at the middle of each valid pulse
let logic = v(vddd) / 2
let flag = v(valid) gt logic
let word = (v(code6) gt logic) * 64 + (v(code5) gt logic) * 32 + (v(code4) gt logic) * 16
+        + (v(code3) gt logic) * 8 + (v(code2) gt logic) * 4 + (v(code1) gt logic) * 2 + (v(code0) gt logic)
meas tran valid_a find flag at=8.9375u
meas tran valid_b find flag at=9.9375u
meas tran code_a  find word at=8.9375u
meas tran code_b  find word at=9.9375u
let flagged = valid_a * valid_b
let full = (code_a ge 126) * (code_b ge 126)
echo "logic codes $&code_a $&code_b, valid $&valid_a $&valid_b"

let ivddd = -imd * 1e6
if flagged * full > 0.5
  echo "ivddd_ua = $&ivddd"
else
  echo "power: the cell sequencer does not present full-scale codes, so no supply figure"
end
.endc
.end
