comp_low bench: discharge-end loop delay, boost turn-on and supply, with DIS fed back from rs_latch
.param vdd=3.3
.param vh=1.72
.param vl=0.57
.param ibias=0.5u
.param rise=1e6
.param fall=11.5e6
.param vtop={vh+0.02}
.param vbot={vl-0.046}
.param tpeak={(vtop-vbot)/rise}
.param ttrough={tpeak+(vtop-vbot)/fall}

VDDC VDDC 0 {vdd}
VDD VDD 0 {vdd}
VSS VSS 0 0
VVL VL 0 {vl}
VRST RST 0 0
VRAMP RAMP 0 pwl(0 {vbot} {tpeak} {vtop} {ttrough} {vbot} {2*ttrough} {vtop})
VR R 0 pwl(0 0 {tpeak-5n} 0 {tpeak-4n} {vdd} {tpeak+10n} {vdd} {tpeak+11n} 0)
IBP IBP 0 {ibias}

* The boost tail follows DIS as it will in the oscillator.
XCMP VL RAMP IBP DIS S VDDC VSS comp_low
XLAT S R RST CLK CHGB DIS VDD VSS rs_latch
CCLK CLK 0 100f
CCHG CHGB 0 10f
CDIS DIS 0 10f

.tran 0.2n {ttrough+200n}

.control
run
let half = v(VDD)[0] / 2
let low = v(VL)[0]
meas tran tpeak max_at v(RAMP)
meas tran ttrough min_at v(RAMP) from=$&tpeak
meas tran tvl when v(RAMP)=$&low fall=1
meas tran tdis when v(DIS)=$&half fall=1 from=$&tpeak
meas tran icomp avg i(VDDC) from=0 to=$&ttrough
let delay = (tdis - tvl) * 1e9
let supply = -icomp * 1e6
echo "delay_ns = $&delay"
echo "supply_ua = $&supply"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(RAMP) v(VL) v(S) v(DIS) v(CLK) v(CHGB)
.endc
.end
