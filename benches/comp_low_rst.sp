comp_low RST bench: RAMP below VL with RST high for 2 us, then released
.param vdd=3.3
.param vl=0.57
.param ibias=0.5u
.param release=2u

VDDC VDDC 0 {vdd}
VDD VDD 0 {vdd}
VSS VSS 0 0
VVL VL 0 {vl}
VRAMP RAMP 0 {vl-0.05}
VRST RST 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
VR R 0 0
IBP IBP 0 {ibias}

XCMP VL RAMP IBP DIS S VDDC VSS comp_low
XLAT S R RST CLK CHGB DIS VDD VSS rs_latch
CCLK CLK 0 100f
CCHG CHGB 0 10f
CDIS DIS 0 10f

.tran 1n {release+200n}

.control
run
meas tran trelease when v(RST)=1.5 fall=1
meas tran icomp avg i(VDDC) from=100n to=$&trelease
let supply = -icomp * 1e6
echo "supply_ua = $&supply"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(RST) v(S) v(DIS) v(CLK) v(CHGB)
.endc
.end
