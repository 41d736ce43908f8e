comparator offset bench: trip points of comp_high and comp_low from a slow DC sweep of RAMP
.param vdd=3.3
.param vh=1.72
.param vl=0.57
.param ibias_high=0.25u
.param ibias_low=0.5u

VDD VDD 0 {vdd}
VSS VSS 0 0
VVH VH 0 {vh}
VVL VL 0 {vl}
VRAMP RAMP 0 1
IBN VDD IBN {ibias_high}
IBP IBP 0 {ibias_low}

XHIGH RAMP VH IBN RHIGH VDD VSS comp_high
* Both tails of comp_low on, as at the VL crossing.
VDIS DIS 0 {vdd}
XLOW VL RAMP IBP DIS RLOW VDD VSS comp_low

.control
dc VRAMP 1.62 1.82 0.1m
let half = 0.5*v(VDD)
meas dc trip_high when v(RHIGH)=half rise=1
let high_offset = (trip_high - v(VH)[0])*1e3
dc VRAMP 0.47 0.67 0.1m
let half = 0.5*v(VDD)
meas dc trip_low when v(RLOW)=half fall=1
let low_offset = (v(VL)[0] - trip_low)*1e3
echo "high_offset_mv = $&dc1.high_offset"
echo "low_offset_mv = $&low_offset"
.endc
.end
