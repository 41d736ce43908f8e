powerup bench: VDD, VH and VL ramped together from 0 V with every node at 0 V, RST low
.param vdd=3.3
.param vh=1.72
.param vl=0.57
.param ramp=1u
.param stop=7u
.csparam stop={stop}

* The dc values set the operating point that the run must reach; the transient starts from 0 V. RST is high
* in that operating point only, because the running loop has no steady state for the solver.
VDD VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VSS VSS 0 0
VVH VH 0 dc {vh} pwl(0 0 {ramp} {vh})
VVL VL 0 dc {vl} pwl(0 0 {ramp} {vl})
VRST RST 0 dc {vdd} pwl(0 0 {stop} 0)

XOSC VDD VSS VH VL RST RAMP CLK pwm800k_osc
CRAMP RAMP 0 50f
CCLK CLK 0 100f

* RAMP floats under RST with both switches off, so the operating point starts it 20 mV under VL. A nodeset
* leaves the transient, which skips the operating point, at 0 V.
.nodeset v(RAMP)={vl-0.02}
.options method=gear reltol=1e-4 rshunt=1e12

.control
* REFERENCE AT THE OPERATING POINT
op
let reference_v = v(xosc.xref.fb)
echo "op_fb_v = $&reference_v"
set reference = $&reference_v

* RAMP UP FROM 0 V
tran 1n $&stop 0 1n uic
let fb = v(xosc.xref.fb)
let fb_op = fb*0 + $reference
set filetype=ascii
write powerup.raw v(RAMP) v(CLK) fb fb_op v(VDD) v(VH) v(VL)
.endc
.end
