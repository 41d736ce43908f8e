ramp_core step bench: RAMP step when DIS rises, dump level, sink saturation and IM ripple at code 0 and code 31
.param vdd=3.3
.param vh=1.72

VDD VDD 0 {vdd}
VSS VSS 0 0
IIM 0 IM 4u
VIBN IBN 0 0.8
VIBP IBP 0 {vdd-0.9}
* CHGB rises at 49.5 ns and DIS at 50 ns, at the peak. STOP latches high once RAMP has fallen through
* the trough, 0.524 V, and ends the discharge there as comp_low and the latch would.
VCHGB CHGB 0 pwl(0 0 49.5n 0 49.8n {vdd})
VDIS DIS 0 pwl(0 0 50n 0 50.3n {vdd})
BARM 0 STOPC I=(V(DIS) > 1 && V(RAMP) < 0.524 && V(TRUN) < 0.5) ? 10m : 0
CSTOP STOPC 0 1p
RSTOP STOPC 0 1e15
BSTOP STOP 0 V=min(1, max(0, V(STOPC)))
BCHGB CHGBX 0 V=V(CHGB)*(1-V(STOP))
BDIS DISX 0 V=V(DIS)*(1-V(STOP))
CRAMP RAMP 0 2p
* RAMP is forced only for the DC sweep of the trough headroom.
.model force sw vt=0.5 vh=0.1 ron=1 roff=1e13
VTRUN TRUN 0 0
VRAMP RFORCE 0 0.5
SFORCE RAMP RFORCE TRUN 0 force
* The charge starts 50 mV under the peak of VH plus the 20 mV overshoot.
.ic v(RAMP)={vh+0.02-0.05}

XDUT IM CHGBX DISX RAMP IBN IBP VDD VSS ramp_core

.options method=gear reltol=1e-4
.control
op
let supply_v = v(VDD)
let half_v = supply_v / 2
set supply = "$&supply_v"
set half = "$&half_v"
set trough = 0.524
foreach code 0 31
  * Master current of the code over that of the nominal code 14, with 47 base units
  if $code = 0
    let scale = 47 / 61
  else
    let scale = 78 / 61
  end
  let im_code = 4e-6 * scale
  alter IIM dc = $&im_code

  * Headroom: I2 against a forced RAMP with both drives high; the knee is where I2 has fallen 1%
  * below its value at 1.0 V, read on RAMP and on NS.
  alter VTRUN dc = 1
  alter VCHGB pwl = [ 0 $supply 1 $supply ]
  alter VDIS pwl = [ 0 $supply 1 $supply ]
  dc VRAMP 1.0 0.2 -0.005
  let i2 = -i(VRAMP)
  let target = 0.99 * i2[0]
  meas dc knee when i2=$&target cross=1
  meas dc ns_knee find v(XDUT.NS) when i2=$&target cross=1
  let headroom = $trough - knee
  set headroom_$code = "$&headroom"
  set ns_knee = "$&ns_knee"

  alter VTRUN dc = 0
  alter VCHGB pwl = [ 0 0 49.5e-9 0 49.8e-9 $supply ]
  alter VDIS pwl = [ 0 0 50e-9 0 50.3e-9 $supply ]
  tran 0.05n 450n 0 0.1n
  meas tran tdis when v(DISX)=$half rise=1
  let tlate = tdis + 10e-9
  meas tran before find v(RAMP) at=$&tdis
  meas tran after max v(RAMP) from=$&tdis to=$&tlate
  meas tran level find v(XDUT.NX) at=49e-9
  meas tran source find v(XDUT.LV) at=49e-9
  meas tran gate find v(XDUT.VG) at=49e-9
  meas tran ns_least min v(XDUT.NS) from=20e-9 to=450e-9
  meas tran im_top max v(IM) from=20e-9 to=450e-9
  meas tran im_bottom min v(IM) from=20e-9 to=450e-9
  meas tran low_point min v(RAMP) from=$&tdis to=450e-9
  let step = (after - before) * 1e3
  let drop = (source - level) * 1e3
  let ripple = (im_top - im_bottom) * 1e3
  let margin = ns_least - $ns_knee
  set step_$code = "$&step"
  set level_$code = "$&level"
  set drop_$code = "$&drop"
  set ripple_$code = "$&ripple"
  set trough_$code = "$&low_point"
  set margin_$code = "$&margin"
  set gate_$code = "$&gate"
end

echo "step_code0_mv = $step_0"
echo "step_code31_mv = $step_31"
echo "dump_level_code0_v = $level_0"
echo "dump_level_code31_v = $level_31"
echo "dump_drop_code31_mv = $drop_31"
echo "sink_margin_code0_v = $margin_0"
echo "sink_margin_code31_v = $margin_31"
echo "im_ripple_code0_mv = $ripple_0"
echo "im_ripple_code31_mv = $ripple_31"
echo "headroom_code31_v = $headroom_31"
echo "level_gate_code31_v = $gate_31"
echo "trough_code0_v = $trough_0"
echo "trough_code31_v = $trough_31"
.endc
.end
