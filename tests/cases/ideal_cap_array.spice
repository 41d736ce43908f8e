* one ideal 1 pF capacitor in place of the cap_array tiles
.subckt cap_array RAMP VSS
C1 RAMP VSS 1p
.ends
