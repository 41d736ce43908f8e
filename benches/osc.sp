osc bench: the whole oscillator released from RST, with its raw waveform for the crossing period
.param vdd=3.3
.param vh=1.72
.param vl=0.57
.param release=200n

VDD VDD 0 {vdd}
VSS VSS 0 0
VVH VH 0 {vh}
VVL VL 0 {vl}
VRST RST 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)

XOSC VDD VSS VH VL RST RAMP CLK pwm800k_osc
CRAMP RAMP 0 50f
CCLK CLK 0 100f

* RAMP floats under RST with both switches off, and the operating point then failed to converge; an
* ideal switch holds it 20 mV under VL until RST falls.
.model hold sw vt={vdd/2} vh=0.1 ron=1k roff=1e12
VHOLD HOLD 0 {vl-0.02}
SHOLD RAMP HOLD RST 0 hold

* Trapezoidal steps stalled where the latch switches (timestep too small). On the extracted top the operating
* point at sf ended in NaN after gmin and source stepping; 1e12 Ohm from every node to ground lets gmin
* stepping finish, and moves RAMP by about 2 pA.
.options method=gear reltol=1e-4 rshunt=1e12
.tran 0.5n 3.4u 0 0.5n

.control
save v(RAMP) v(CLK) v(xosc.dis) i(VDD) v(VDD) v(VH) v(VL) v(RST)
run

* PERIOD FROM CLK
* CLK rises once at the release, so the second and third rising edges span the last whole cycle.
let half = v(VDD)[0] / 2
meas tran period_meas trig v(CLK) val=$&half rise=2 targ v(CLK) val=$&half rise=3
let period_meas_us = period_meas * 1e6
echo "period_meas_us = $&period_meas_us"
echo "period_meas_us = $&period_meas_us" > osc_meas.txt

* RAW WAVEFORM
set filetype=ascii
write osc.raw v(RAMP) v(CLK) v(xosc.dis) i(VDD) v(VDD) v(VH) v(VL) v(RST)
.endc
.end
