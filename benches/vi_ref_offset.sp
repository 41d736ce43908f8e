vi_ref offset bench: V(FB) against VL at the operating point
.param vdd=3.3
.param vl=0.57

VDD VDD 0 {vdd}
VSS VSS 0 0
VVL VL 0 {vl}
XDUT VL PB VDD VSS vi_ref

.control
op
let offset = (v(xdut.fb) - v(VL))*1e3
echo "offset_mv = $&offset"
.endc
.end
