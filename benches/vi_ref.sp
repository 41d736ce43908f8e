vi_ref bench: reference current, its line change, the amplifier current and a power-up from 0 V
.param vdd=3.3
.param vl=0.57
.param ramp=1u

* RESISTOR BY HAND
* The kit's rppd model widens w by 6 nm in its subcircuit and again by its xw of 6 nm, and each
* end adds rzspec/w. rsh_rppd is the sheet resistance of the corner's resistor library.
.param rw=0.5u
.param rl=18.94u
.param rb=10
.param rsheet={rsh_rppd}
.param rend={35e-6/rw}
.param kappa=1.85
.param rlength={(rb+1)*rl+(2/kappa*(rw+6n)+0.18u)*rb}
.param rhand={rsheet*rlength/(rw+12n)+2*rend}

VRH RH 0 {rhand}

VDD VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VSUP VDD VDDC 0
VSS VSS 0 0
VVL VL 0 dc {vl} pwl(0 0 {ramp} {vl})

XDUT VL PB VDDC VSS vi_ref

* One PB diode copied in the bench, with its drain held at V(PB), carries a quarter of the reference current.
XMC CD PB VDD VDD sg13_hv_pmos w=6.38u l=10u ng=1
VMC CD CH 0
ECH CH 0 PB 0 1

.control
op
let reference = 4*i(VMC)*1e6
let amplifier = i(VSUP)*1e6 - reference
let ratio = reference*1e-6*v(RH)/v(VL)
let final = reference
echo "reference_ua = $&reference"
echo "amplifier_ua = $&amplifier"
echo "reference_ratio = $&ratio"
echo "tail_v = $&v(xdut.tail)"
set final = $&final

dc VDD 3.0 3.6 0.3
let swept = 4*i(VMC)*1e6
let line = (swept[2] - swept[0])/swept[1]*100
echo "line_pct = $&line"

tran 10n 20u 0 uic
let reference = 4*i(VMC)*1e6
let target = reference*0 + $final
set wr_singlescale
set wr_vecnames
wrdata powerup.txt reference target
.endc
.end
