cap_array bench: capacitance from the charge time at a known current
.param icharge=2u
.param vl=0.57
.param vh=1.72

VSS VSS 0 0
VVL VL 0 {vl}
VVH VH 0 {vh}
ICHG 0 FEED pwl(0 0 1n {icharge})
VSENSE FEED RAMP 0
XCAP RAMP VSS cap_array

* RAMP has no DC path, so the run starts from 0 V on every node.
.tran 2n 2u uic

.control
run
let low = v(VL)[0]
let high = v(VH)[0]
meas tran tlow when v(RAMP)=$&low rise=1
meas tran thigh when v(RAMP)=$&high rise=1
meas tran current avg i(VSENSE) from=$&tlow to=$&thigh
let cap = current * (thigh - tlow) / (high - low) * 1e12
echo "cap_pf = $&cap"
.endc
.end
