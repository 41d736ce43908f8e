* Cw1 has lost its value
.subckt cell RAMP VSS
Cw0 RAMP VSS 5.4148e-15
Cw1 RAMP__label0xt1 untied_substrate
.ends cell
