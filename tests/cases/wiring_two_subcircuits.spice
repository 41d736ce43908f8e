* two cells, each with a node of its own named RAMP
.subckt first RAMP VSS
Cw0 RAMP VSS 1e-15
.ends first
.subckt second RAMP VSS
Cw0 RAMP VSS 2e-15
.ends second
