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
* The clock and PD cross mid-rail at the same times as in the analog run, so
* the decisions that it wrote arrive in the same ticks. The clock keeps its
* 0.2 ns edges here, because 0.5 ns edges raised VDDD by 0.45 uA at tt and
* saved no time. Vddd feeds the sequencer alone, and its current is the
* figure.
Vdda   vdda  0     {vdd}
Vddd   vddd  0     {vddd}
Vclk   clks  0     pulse(0 {vddd} 31.25n 0.2n 0.2n 31.05n 62.5n)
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
* VDDD is averaged over the same two conversions as VDDA. The analog run has
* checked their codes, so this run stops at the window's end and checks only
* that the cells run the phases: track_in must be high 6 ticks in 16.
.control
set num_threads=1
save i(vddd) v(vddd) v(track_in)
tran 2n 7.6u 0 10n
meas tran imd   avg i(vddd)     from=5.59375u to=7.59375u
meas tran track avg v(track_in) from=5.59375u to=7.59375u
meas tran level avg v(vddd)     from=5.59375u to=7.59375u

let duty = track / level
let ivddd = -imd * 1e6
echo "logic track_in high for $&duty of the window"
if abs(duty - 0.375) < 0.01
  echo "ivddd_ua = $&ivddd"
else
  echo "power: the cell sequencer does not run its phases, so no supply figure"
end
.endc
.end
