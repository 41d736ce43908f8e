* 1 pF with 100 kOhm across it, so 2 uA holds RAMP at 0.2 V, under VL
.subckt cap_array RAMP VSS
C1 RAMP VSS 1p
R1 RAMP VSS 100k
.ends
