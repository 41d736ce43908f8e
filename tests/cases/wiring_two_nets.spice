* 3 fF between RAMP and OUT, and 1 fF and 2 fF from each to VSS
.subckt cell RAMP OUT VSS
Cw0 RAMP__label0xt1 OUT__label1xt0 3e-15
Cw1 RAMP VSS 1e-15
Cw2 OUT VSS 2e-15
.ends cell
