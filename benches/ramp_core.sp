ramp_core bench: I1 and I2 against RAMP, switch leakage, mirror stage ratios
.param vdd=3.3
.param im=4u

* WIDTH AND COUNT RATIOS OF THE STAGES
.param sink_ratio={23*2.95/(4*2.795)}
.param leg_ratio={2/4}
.param source_ratio={2*4.99/(2*4.99)}

VDD VDD 0 {vdd}
VSS VSS 0 0
IIM 0 IM {im}
VRAMP RAMP 0 0.57
* comp_high takes IBN into an NMOS diode and comp_low gives IBP from a PMOS diode.
VIBN IBN 0 0.8
VIBP IBP 0 {vdd-0.9}

* Latch outputs follow VDD: SELC high gives CHGB high, SELD high gives DIS high.
VSELC SELC 0 0
VSELD SELD 0 0
BCHGB CHGB 0 V=V(VDD)*V(SELC)
BDIS DIS 0 V=V(VDD)*V(SELD)

XDUT IM CHGB DIS RAMP IBN IBP VDD VSS ramp_core

* The level stack takes one source unit from VDD. For the PD leg VG is pulled to VSS through VVG,
* which then carries that unit, while the follower and the LV sink turn off.
.model pull sw vt=0.5 vh=0.1 ron=1 roff=1e13
VPULL PULL 0 0
VVG VGP 0 0
SVG XDUT.VG VGP PULL 0 pull

* The control section reads the parameters as node voltages.
BSINK SINKR 0 V={sink_ratio}
BLEG LEGR 0 V={leg_ratio}
BSOURCE SOURCER 0 V={source_ratio}
BIM IMREF 0 V={im}

.control
* CHARGE: CHGB LOW, DIS LOW
alter VSELC dc=0
alter VSELD dc=0
alter VRAMP dc=0.57
op
let i1_vl = i(VRAMP) * 1e6
let ratio_sink = v(SINKR)
let ratio_leg = v(LEGR)
let ratio_source = v(SOURCER)
let master = v(IMREF) * 1e6
let im_amps = v(IMREF)
let supply = v(VDD)
set ratio_sink = "$&ratio_sink"
set ratio_leg = "$&ratio_leg"
set ratio_source = "$&ratio_source"
set master = "$&master"
set im_amps = "$&im_amps"
set supply = "$&supply"
set i1_vl = "$&i1_vl"
alter VRAMP dc=1.72
op
let i1_vh = i(VRAMP) * 1e6
set i1_vh = "$&i1_vh"

* DISCHARGE: CHGB HIGH, DIS HIGH
alter VSELC dc=1
alter VSELD dc=1
alter VRAMP dc=0.57
op
let i2_vl = -i(VRAMP) * 1e6
set i2_vl = "$&i2_vl"
alter VRAMP dc=1.72
op
let i2_vh = -i(VRAMP) * 1e6
set i2_vh = "$&i2_vh"

* BOTH SWITCHES OFF: CHGB HIGH, DIS LOW
* The I1 switch leaks out of RAMP more as RAMP rises and the I2 switch into it less, so the two cannot
* cancel at both VL and VH.
alter VSELD dc=0
alter VRAMP dc=0.57
op
let leak_vl = abs(i(VRAMP)) * 1e8 / $i1_vl
let nx_off = v(XDUT.NX)
let ps_off = v(XDUT.PS)
set leak_vl = "$&leak_vl"
set nx_off = "$&nx_off"
set ps_off = "$&ps_off"
alter VRAMP dc=1.72
op
let leak_vh = abs(i(VRAMP)) * 1e8 / $i1_vh
set leak_vh = "$&leak_vh"

* STAGE RATIOS AT MID-RAMP
alter VRAMP dc=1.145
alter VSELC dc=0
alter VSELD dc=0
op
let i1_mid = i(VRAMP) * 1e6
set i1_mid = "$&i1_mid"
alter VSELC dc=1
alter VSELD dc=1
op
let i2_mid = -i(VRAMP) * 1e6
set i2_mid = "$&i2_mid"
* With RAMP at VDD the I1 source carries nothing, and VDD feeds only the PMOS diode, the IBN copy and
* the source unit of the level stack.
alter VSELC dc=0
alter VRAMP dc=$supply
alter VPULL dc=1
op
let i_pd = (-i(VDD) - i(VIBN) - i(VVG)) * 1e6
set i_pd = "$&i_pd"
alter VPULL dc=0
let sink_pct = 100 * $i2_mid / $master / $ratio_sink
let leg_pct = 100 * $i_pd / $master / $ratio_leg
let source_pct = 100 * $i1_mid / $i_pd / $ratio_source
set sink_pct = "$&sink_pct"
set leg_pct = "$&leg_pct"
set source_pct = "$&source_pct"

* SWING AT 3.0 V, VL LESS THE UNDERSHOOT TO VH PLUS THE OVERSHOOT
alter VDD dc=3.0
alter VIBP dc=2.1
alter VSELC dc=0
alter VSELD dc=0
alter VRAMP dc=0.524
op
let i1_low = i(VRAMP) * 1e6
set i1_low = "$&i1_low"
alter VRAMP dc=1.74
op
let i1_high = i(VRAMP) * 1e6
set i1_high = "$&i1_high"
alter VSELC dc=1
alter VSELD dc=1
alter VRAMP dc=0.524
op
let i2_low = -i(VRAMP) * 1e6
set i2_low = "$&i2_low"
alter VRAMP dc=1.74
op
let i2_high = -i(VRAMP) * 1e6
set i2_high = "$&i2_high"
let i1_swing = 200 * abs($i1_low - $i1_high) / ($i1_low + $i1_high)
let i2_swing = 200 * abs($i2_low - $i2_high) / ($i2_low + $i2_high)

echo "i1_vl_ua = $i1_vl"
echo "i1_vh_ua = $i1_vh"
echo "i2_vl_ua = $i2_vl"
echo "i2_vh_ua = $i2_vh"
echo "leak_vl_pct = $leak_vl"
echo "leak_vh_pct = $leak_vh"
echo "nx_off_v = $nx_off"
echo "ps_off_v = $ps_off"
echo "i1_swing_pct = $&i1_swing"
echo "i2_swing_pct = $&i2_swing"
echo "pd_leg_ua = $i_pd"
echo "sink_ratio_pct = $sink_pct"
echo "leg_ratio_pct = $leg_pct"
echo "source_ratio_pct = $source_pct"
.endc
.end
