* viomonitor bias loop stability
* ----------------------------------------------------------------------------
* bias_loop.sp    small-signal peaking of the bias lines
* ----------------------------------------------------------------------------
.param vdd=1.8

* ----------------------------------------------------------------------------
* supplies and reference
* ----------------------------------------------------------------------------
Vdda   vdda  0  {vdd}
Vpd    pd    0  0
Vpdb   pdb   0  {vdd}
Vbst   bst   0  0
Iref   vdda  irefs dc 10u ac 1
Rref   vdda  irefs 10meg
Cref   irefs 0    1p
Vref   irefs iref 0

* ----------------------------------------------------------------------------
* bias with the source array as its load
* ----------------------------------------------------------------------------
* Every array unit drains into 0.9 V, so each loads vbp as a saturated unit
* does in the converter.
XBIAS  iref vbp vcp vcn vcnm pd pdb bst vdda 0 viomonitor_bias
XSRC   out out out out out out out out out out out out out out out out out
+      out out out out out out vbp vdda viomonitor_sources
Vout   out   0    0.9

* one PMOS unit copy with a stage cascode
Vpm    pm    0    0.9
XPU    pu    vbp  vdda vdda sky130_fd_pr__pfet_01v8     w=72 l=18 ad=20.88 as=20.88 pd=144.6 ps=144.6
XPUC   pm    vcp  pu   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58

* test currents into the vcr and vbp lines
Ivcr   0     xbias.vcr dc 0 ac 0
Ivbp   0     vbp       dc 0 ac 0

.control
set num_threads=1

* The vcr replica closes a loop through the reference cascode and the sinks
* (positive, with a gain well below one). A pole pair of that loop, or of the
* lines around it, would show as peaking in the response from the pin to a
* copy, or in the impedance of either line. 0.3 dB is the peaking of a
* second-order loop with 60 degrees of phase margin.
op
let vbp_v = v(vbp)
let vcr_v = v(xbias.vcr)
echo "vbp_v = $&vbp_v"
echo "vcr_v = $&vcr_v"

* pin to copy
ac dec 40 1k 1g
let response = db(i(vpm) / i(vpm)[0])
meas ac response_peak max response
meas ac response_bw_hz when response=-3 fall=1
set response_peak = "$&response_peak"
set response_bw = "$&response_bw_hz"

* vcr line
alter iref acmag=0
alter ivcr acmag=1
ac dec 40 1k 1g
let zvcr = db(v(xbias.vcr) / v(xbias.vcr)[0])
meas ac vcr_peak max zvcr
set vcr_peak = "$&vcr_peak"

* vbp line
alter ivcr acmag=0
alter ivbp acmag=1
ac dec 40 1k 1g
let zvbp = db(v(vbp) / v(vbp)[0])
meas ac vbp_peak max zvbp

let peaking = max($response_peak, max($vcr_peak, vbp_peak))
echo "response_peaking_db = $response_peak"
echo "response_bandwidth_hz = $response_bw"
echo "vcr_peaking_db = $vcr_peak"
echo "vbp_peaking_db = $&vbp_peak"
echo "peaking_db = $&peaking"
.endc
.end
