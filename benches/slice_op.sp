* viomonitor slice operating points
* ----------------------------------------------------------------------------
* slice_op.sp    saturation of every analog slice device
* ----------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8

Vdda   vdda  0  {vdd}
Iref   vdda  iref 10u
Rref   vdda  iref 10meg
Cref   iref  0    1p
XBIAS  iref vbp vcp vcn vcnm 0 vdda 0 vdda 0 viomonitor_bias

* The transfer-state stage takes slice 1's array units and the clamp-state
* stage slice 4's, so both unit classes are listed.
XSRC   vdda vdda pa1 pi1 pr1 vdda vdda vdda vdda vdda vdda pa4 pi4 pr4 vdda vdda vdda
+      vdda vdda vdda vdda vdda vdda vbp vdda viomonitor_sources

* ----------------------------------------------------------------------------
* phases
* ----------------------------------------------------------------------------
* Four conversions of 20 ticks from 0.25 us, one for each held current. Each
* S/H tracks for six ticks, holds, and stage A transfers in ticks 8 to 13 of
* its conversion into the next slice's S/H. No compare is run, so each node is
* clamped outside transfer.
Vtrk   trks  0  pwl(0 0 0.25u 0 0.2502u {vdd} 0.625u {vdd} 0.6252u 0
+                    1.5u 0 1.5002u {vdd} 1.875u {vdd} 1.8752u 0
+                    2.75u 0 2.7502u {vdd} 3.125u {vdd} 3.1252u 0
+                    4u 0 4.0002u {vdd} 4.375u {vdd} 4.3752u 0)
Vxfr   xfrs0 0  pwl(0 0 0.75u 0 0.7502u {vdd} 1.125u {vdd} 1.1252u 0
+                    2u 0 2.0002u {vdd} 2.375u {vdd} 2.3752u 0
+                    3.25u 0 3.2502u {vdd} 3.625u {vdd} 3.6252u 0
+                    4.5u 0 4.5002u {vdd} 4.875u {vdd} 4.8752u 0)
Rtrk   trks  trk  50
Rxfr   xfrs0 xfrin 50
XDSH   trk   smp  smpb drn  drnb  smpl  vdda 0 viomonitor_phase_driver
XDTO   xfrin xfr  xfrb xfrs xfrsb xfrl  vdda 0 viomonitor_phase_driver

* Held currents of 10.2, 19.8, 20.2 and 29.8 uA. D follows the input (x above
* 10 uA gives D = 1) and changes while the S/H tracks.
Iin    0     iin  pwl(0 10.2u 1.4u 10.2u 1.4002u 19.8u 2.65u 19.8u 2.6502u 20.2u
+                     3.9u 20.2u 3.9002u 29.8u)
Vda    da    0    pwl(0 0 2.8u 0 2.8002u {vdd})
Vdba   dba   0    pwl(0 {vdd} 2.8u {vdd} 2.8002u 0)

* ----------------------------------------------------------------------------
* transfer state, loaded by the next slice's S/H
* ----------------------------------------------------------------------------
* While the S/H holds, its input current goes to a dump like the one in the
* stage before it.
Vina   iin   ina  0
XISA   ina   drnb inda 0  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDA1  inda  inda 0    0  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDA2  inda  inda 0    0  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSHA   ina   ga   smp  smpb drn vcn vdda 0 viomonitor_sample_hold
XSTA   ga    resa da dba 0 xfr xfrb pa1 pi1 pr1 vbp vcp vcn vdda 0 viomonitor_stage
XLD    resa  gl   xfr  xfrb xfrs vcnm vdda 0 viomonitor_sample_hold wu=8 lu=14

* ----------------------------------------------------------------------------
* clamp state
* ----------------------------------------------------------------------------
Iinb   0     inb  pwl(0 10.2u 1.4u 10.2u 1.4002u 19.8u 2.65u 19.8u 2.6502u 20.2u
+                     3.9u 20.2u 3.9002u 29.8u)
XISB   inb   drnb indb 0  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDB1  indb  indb 0    0  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDB2  indb  indb 0    0  sky130_fd_pr__nfet_01v8     w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSHB   inb   gb   smp  smpb drn vcn vdda 0 viomonitor_sample_hold
XSTB   gb    resb 0 vdda 0 0 vdda pa4 pi4 pr4 vbp vcp vcn vdda 0 viomonitor_stage

* ----------------------------------------------------------------------------
* start state
* ----------------------------------------------------------------------------
* Every phase is low at 0, as after power-down. The held gates and the
* dummies' bootstrap capacitors float there, so they are written down.
.ic v(ga)=0 v(gb)=0 v(gl)=0
.ic v(xsha.xbd.bt)={vdd} v(xsha.xbd.bb)=0 v(xshb.xbd.bt)={vdd} v(xshb.xbd.bb)=0
.ic v(xld.xbd.bt)={vdd} v(xld.xbd.bb)=0

.control
set num_threads=1
set nfet = msky130_fd_pr__nfet_01v8
set lvt  = msky130_fd_pr__nfet_01v8_lvt
set pfet = msky130_fd_pr__pfet_01v8

* transfer state
set transfer = ( xsha.xm1.$nfet xsha.xm2.$nfet xsha.xmc.$lvt )
set transfer = ( $transfer xsta.xo1.$nfet xsta.xo2.$nfet xsta.xo3.$nfet xsta.xo4.$nfet xsta.xoc.$lvt )
set transfer = ( $transfer xsrc.xa11.$pfet xsrc.xa12.$pfet xsrc.xa13.$pfet xsrc.xa14.$pfet xsta.xpac.$pfet )
set transfer = ( $transfer xsrc.xi1.$pfet xsta.xpir.$pfet xsta.xpid.$pfet xsrc.xr11.$pfet xsrc.xr12.$pfet xsta.xprr.$pfet xsta.xprd.$pfet )
set transfer = ( $transfer xld.xm1.$nfet xld.xm2.$nfet xld.xmc.$lvt )

* clamp state
set clamp = ( xshb.xm1.$nfet xshb.xm2.$nfet xshb.xmc.$lvt )
set clamp = ( $clamp xstb.xo1.$nfet xstb.xo2.$nfet xstb.xo3.$nfet xstb.xo4.$nfet xstb.xoc.$lvt )
set clamp = ( $clamp xsrc.xa41.$pfet xsrc.xa42.$pfet xsrc.xa43.$pfet xsrc.xa44.$pfet xstb.xpac.$pfet )
set clamp = ( $clamp xsrc.xi4.$pfet xstb.xpir.$pfet xstb.xpid.$pfet xsrc.xr41.$pfet xsrc.xr42.$pfet xstb.xprr.$pfet xstb.xprd.$pfet )

foreach device $transfer $clamp
  save @m.{$device}[vds] @m.{$device}[vdsat]
end
tran 0.2n 5.25u

* Each state is read at the end of its window: the transfer 15 ns before its
* end, when the next S/H has settled, and the clamp state 100 ns into the hold.
* A device counts as saturated with 50 mV of Vds above its Vdsat.
set currents = ( 10.2u 19.8u 20.2u 29.8u )
set transfer_at = ( 1.11u 2.36u 3.61u 4.86u )
set clamp_at = ( 0.725u 1.975u 3.225u 4.475u )
let outside = 0
let margin_min = 1
let n = 1
while n <= 4
  set current = $currents[$&n]
  foreach state 1 2
    if $state = 1
      set name = transfer
      set when = $transfer_at[$&n]
      set devices = ( $transfer )
    else
      set name = clamp
      set when = $clamp_at[$&n]
      set devices = ( $clamp )
    end
    let point = mean(time lt $when) * length(time)
    foreach device $devices
      let vds = @m.{$device}[vds]
      let vdsat = @m.{$device}[vdsat]
      let margin = abs(vds[point]) - abs(vdsat[point])
      if margin < margin_min
        let margin_min = margin
      end
      if margin < 0.05
        let outside = outside + 1
        echo "out of saturation at $current, $name: $device, Vds less Vdsat $&margin V"
      end
    end
  end
  let n = n + 1
end
let margin_min_mv = margin_min * 1000
echo "devices_out_of_saturation = $&outside"
echo "saturation_margin_min_mv = $&margin_min_mv"
.endc
.end
