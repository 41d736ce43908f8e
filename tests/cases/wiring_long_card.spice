* Cw1 carries a multiplier, which the sum would miss
.subckt cell RAMP VSS
Cw0 RAMP VSS 5.4148e-15
Cw1 RAMP__label0xt1 untied_substrate 1.63941e-15 m=2
.ends cell
