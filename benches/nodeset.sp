nodeset bench: the operating point searched from zero reference current, beside the one from the default start
.param vdd=3.3
.param vh=1.72
.param vl=0.57

VDD VDD 0 {vdd}
VSS VSS 0 0
VVH VH 0 {vh}
VVL VL 0 {vl}
VRST RST 0 {vdd}

* Two copies of the block on the same supplies: XOSC from the default start, XZERO from its follower gate and
* reference resistor at 0 V and its PB diodes off.
XOSC VDD VSS VH VL RST RAMP CLK pwm800k_osc
XZERO VDD VSS VH VL RST RAMPZ CLKZ pwm800k_osc
CRAMP RAMP 0 50f
CRAMPZ RAMPZ 0 50f
CCLK CLK 0 100f
CCLKZ CLKZ 0 100f

.nodeset v(xzero.xref.out)=0 v(xzero.xref.fb)=0 v(xzero.pb)={vdd}

* RAMP floats under RST with both switches off, so the operating point holds it 20 mV under VL.
.ic v(RAMP)={vl-0.02} v(RAMPZ)={vl-0.02}
.options rshunt=1e12

.control
op
let ratio = v(xzero.xref.fb)/v(xosc.xref.fb)
echo "default_fb_v = $&v(xosc.xref.fb)"
echo "zero_start_fb_v = $&v(xzero.xref.fb)"
echo "reference_ratio = $&ratio"
.endc
.end
