* comparator whose output never leaves VSS
.subckt comp_low INP INN IBP DIS OUT VDD VSS
ROUT OUT VSS 1k
RBIAS VDD IBP 100k
.ends
