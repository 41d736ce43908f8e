* the only capacitor on RAMP joins two of its pieces
.subckt cell RAMP VSS
Rw0 RAMP RAMP__label0xt1 0.0175
Cw0 RAMP RAMP__label0xt1 3e-15
Cw1 VSS untied_substrate 4e-15
.ends cell
