osc bench: the whole oscillator released from RST, held by RST mid-charge and mid-discharge, with its raw waveform
.param vdd=3.3
.param vh=1.72
.param vl=0.57
.param release=200n
.param hold=2u
.param charge_hold=650n
.param arm=6u
.param stop=12.5u
.csparam after={charge_hold+hold}
.csparam finish={(hold + 35n + 2.6u)*1e6}

VDD VDD 0 {vdd}
VSS VSS 0 0
VVH VH 0 {vh}
VVL VL 0 {vl}

XOSC VDD VSS VH VL RST RAMP CLK pwm800k_osc
CRAMP RAMP 0 50f
CCLK CLK 0 100f

* RST
* High until the release, then for a hold from 450 ns into the first charge, which lasts 0.95 us or more
* at every corner, so RAMP is still under the middle level.
VRSTA RSTA 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0 {charge_hold} 0 {charge_hold+1n} {vdd}
+ {charge_hold+hold} {vdd} {charge_hold+hold+1n} 0)

* A second hold starts 35 ns into the first discharge after arm, which leaves two whole cycles after the
* first hold at the slowest corner. TIMER rises at 1 V/us from the DIS edge that starts it.
.func rising(x, w) {0.5*(1 + tanh(x/w))}
CTIMER TIMER 0 1p
BTIMER 0 TIMER I=1u*max(rising(v(xosc.dis) - vdd/2, 50m)*rising(time - arm, 1n), rising(v(TIMER) - 30m, 1m))
BRST RST 0 V=max(v(RSTA), vdd*rising(v(TIMER) - 35m, 0.5m)*(1 - rising(v(TIMER) - 35m - hold*1e6, 0.5m)))

* RAMP floats under RST with both switches off, so the operating point holds it 20 mV under VL; the
* transient then leaves it to the block.
.ic v(RAMP)={vl-0.02} v(TIMER)=0

* Trapezoidal steps stalled where the latch switches (timestep too small). On the extracted top the operating
* point at sf ended in NaN after gmin and source stepping; 1e12 Ohm from every node to ground lets gmin
* stepping finish, and moves RAMP by about 2 pA.
.options method=gear reltol=1e-4 rshunt=1e12
.tran 1n {stop} 0 1n

.control
save v(RAMP) v(CLK) v(xosc.dis) v(xosc.chgb) i(VDD) v(VDD) v(VH) v(VL) v(RST) v(TIMER)
* The run ends 2.6 us after the release of the second hold, which leaves room for a first cycle of 2 us
* and the rising crossing after it.
stop when v(TIMER) > $&finish
run

* PERIOD FROM CLK
* CLK rises at the release after the first hold and then at the end of each discharge, so the second and
* third rising edges after it span the second whole cycle.
let half = v(VDD)[0] / 2
meas tran period_meas trig v(CLK) val=$&half td=$&after rise=2 targ v(CLK) val=$&half td=$&after rise=3
let period_meas_us = period_meas * 1e6
echo "period_meas_us = $&period_meas_us"
echo "period_meas_us = $&period_meas_us" > osc_meas.txt

* RAW WAVEFORM
set filetype=ascii
write osc.raw v(RAMP) v(CLK) v(xosc.dis) v(xosc.chgb) i(VDD) v(VDD) v(VH) v(VL) v(RST)
.endc
.end
