comp_high bench: charge-end loop delay and supply over one ramp cycle
.param vdd=3.3
.param vh=1.72
.param vl=0.57
.param ibias=0.25u
.param rise=1e6
.param fall=11.5e6
.param vtop={vh+0.02}
.param vbot={vl-0.046}
.param tpeak={(vtop-vbot)/rise}
.param ttrough={tpeak+(vtop-vbot)/fall}

VDDC VDDC 0 {vdd}
VDD VDD 0 {vdd}
VSS VSS 0 0
VVH VH 0 {vh}
VRST RST 0 0
VRAMP RAMP 0 pwl(0 {vbot} {tpeak} {vtop} {ttrough} {vbot} {2*ttrough} {vtop})
VS S 0 pwl(0 0 5n 0 6n {vdd} 20n {vdd} 21n 0 {ttrough-5n} 0 {ttrough-4n} {vdd} {ttrough+10n} {vdd} {ttrough+11n} 0)
IBN VDDC IBN {ibias}

XCMP RAMP VH IBN R VDDC VSS comp_high
XLAT S R RST CLK CHGB DIS VDD VSS rs_latch
CCLK CLK 0 100f
CCHG CHGB 0 10f
CDIS DIS 0 10f

.tran 0.2n {ttrough+150n}
.meas tran tvh when v(RAMP)={vh} rise=1
.meas tran tchg when v(CHGB)={vdd/2} rise=1 from=100n
.meas tran tvhf when v(RAMP)={vh} fall=1
.meas tran trf when v(R)={vdd/2} fall=1 from={tpeak}
.meas tran icomp avg i(VDDC) from=0 to={ttrough}
.meas tran delay_ns param='(tchg-tvh)*1e9'
.meas tran supply_ua param='-icomp*1e6'
.meas tran release_ns param='(trf-tvhf)*1e9'
.end
