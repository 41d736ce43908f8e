* RAMP in three pieces with 5 + 1.5 + 2 fF leaving it and 7 fF between two of its pieces; RAMP_ is another net
.subckt cell RAMP OUT VSS
X0 RAMP__label0xt1 VSS cap_cmim l=6.875u w=6.875u
X1 RAMP___label3xt0 VSS cap_cmim
+ l=6.875u w=6.875u
Rw0 RAMP RAMP__label0xt1 0.0175
Rw1 ramp__label0xt1 RAMP__label0xt2 0.0345
Cw0 RAMP__label0xt1 VSS 5e-15
Cw1 RAMP__label0xt2 untied_substrate 1.5e-15 $ **FLOATING
Cw2 RAMP OUT__a_1_2n0 2f
Cw3 RAMP__label0xt1 RAMP__label0xt2 7e-15
Cw4 RAMP___label3xt0 VSS 9e-15
Cw5 OUT VSS 4e-15
Rfloat0 untied_substrate 0 1e15
.ends cell
