* viomonitor slice operating points
* ----------------------------------------------------------------------------
* slice_op.sp    saturation of every analog slice device
* ----------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8

Vdda   vdda  0  {vdd}
Vhigh  high  0  {vdd}
Iref   vdda  iref 10u
Rref   vdda  iref 10meg
XBIAS  iref vbp vcp vcn vcnm 0 high 0 vdda 0 viomonitor_bias

* The transfer-state stage takes slice 1's array units and the clamp-state
* stage slice 4's, so both unit classes are listed.
XSRC   vdda vdda pa1 pi1 pr1 vdda vdda vdda vdda vdda vdda pa4 pi4 pr4 vdda vdda vdda
+      vdda vdda vdda vdda vdda vdda vbp vdda viomonitor_sources

* ----------------------------------------------------------------------------
* transfer state, loaded by the next slice's S/H
* ----------------------------------------------------------------------------
* The S/H tracks a bench current so that its gate has an operating point.
* D follows the input (x above 10 uA gives D = 1).
Iina   0     ina  20u
XSHA   ina   ga   high 0 high vcn vdda 0 viomonitor_sample_hold
XSTA   ga    resa da dba 0 high 0 pa1 pi1 pr1 vbp vcp vcn vdda 0 viomonitor_stage
XLD    resa  gl   high 0 high vcnm vdda 0 viomonitor_sample_hold wu=8 lu=14
Vda    da    0  0
Vdba   dba   0  {vdd}

* ----------------------------------------------------------------------------
* clamp state
* ----------------------------------------------------------------------------
Iinb   0     inb  20u
XSHB   inb   gb   high 0 high vcn vdda 0 viomonitor_sample_hold
XSTB   gb    resb 0 high 0 0 high pa4 pi4 pr4 vbp vcp vcn vdda 0 viomonitor_stage

.control
set num_threads=1
set nfet = msky130_fd_pr__nfet_01v8
set lvt  = msky130_fd_pr__nfet_01v8_lvt
set pfet = msky130_fd_pr__pfet_01v8
set devices = ( xsha.xm1.$nfet xsha.xm2.$nfet xsha.xmc.$lvt )
set devices = ( $devices xsta.xo1.$nfet xsta.xo2.$nfet xsta.xo3.$nfet xsta.xo4.$nfet xsta.xoc.$lvt )
set devices = ( $devices xsrc.xa11.$pfet xsrc.xa12.$pfet xsrc.xa13.$pfet xsrc.xa14.$pfet xsta.xpac.$pfet )
set devices = ( $devices xsrc.xi1.$pfet xsta.xpir.$pfet xsta.xpid.$pfet xsrc.xr11.$pfet xsrc.xr12.$pfet xsta.xprr.$pfet xsta.xprd.$pfet )
set devices = ( $devices xld.xm1.$nfet xld.xm2.$nfet xld.xmc.$lvt )
set devices = ( $devices xshb.xm1.$nfet xshb.xm2.$nfet xshb.xmc.$lvt )
set devices = ( $devices xstb.xo1.$nfet xstb.xo2.$nfet xstb.xo3.$nfet xstb.xo4.$nfet xstb.xoc.$lvt )
set devices = ( $devices xsrc.xa41.$pfet xsrc.xa42.$pfet xsrc.xa43.$pfet xsrc.xa44.$pfet xstb.xpac.$pfet )
set devices = ( $devices xsrc.xi4.$pfet xstb.xpir.$pfet xstb.xpid.$pfet xsrc.xr41.$pfet xsrc.xr42.$pfet xstb.xprr.$pfet xstb.xprd.$pfet )

* A device counts as saturated with 50 mV of Vds above its Vdsat.
let outside = 0
let margin_min = 1
foreach current 10.2u 19.8u 20.2u 29.8u
  alter iina dc=$current
  alter iinb dc=$current
  if $current = 20.2u
    let high = v(high)
    alter vda dc=$&high
    alter vdba dc=0
  end
  op
  foreach device $devices
    let margin = abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])
    if margin < margin_min
      let margin_min = margin
    end
    if margin < 0.05
      let outside = outside + 1
      echo "out of saturation at $current: $device, Vds less Vdsat $&margin V"
    end
  end
end
let margin_min_mv = margin_min * 1000
echo "devices_out_of_saturation = $&outside"
echo "saturation_margin_min_mv = $&margin_min_mv"
.endc
.end
