zero_start bench: the block released from a held state with no current in its reference, RST high
.param vdd=3.3
.param vh=1.72
.param vl=0.57
.param stop=3u
.csparam stop={stop}

VDD VDD 0 {vdd}
VSS VSS 0 0
VVH VH 0 {vh}
VVL VL 0 {vl}
VRST RST 0 {vdd}

XOSC VDD VSS VH VL RST RAMP CLK pwm800k_osc
CRAMP RAMP 0 50f
CCLK CLK 0 100f

* The operating point of the transient holds the follower gate and FB at 0 V and PB at VDD, and the
* transient releases them. A reference with a second solution at zero current stays there.
.ic v(xosc.xref.out)=0 v(xosc.xref.fb)=0 v(xosc.pb)={vdd} v(RAMP)={vl-0.02}
.options method=gear reltol=1e-4 rshunt=1e12

.control
* REFERENCE AT THE OPERATING POINT
op
let reference_v = v(xosc.xref.fb)
echo "op_fb_v = $&reference_v"
set reference = $&reference_v

* RELEASE
tran 1n $&stop 0 1n
let fb = v(xosc.xref.fb)
let fb_op = fb*0 + $reference
set filetype=ascii
write zero_start.raw fb fb_op
.endc
.end
