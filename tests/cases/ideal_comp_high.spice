* ideal comparator and load for the comp_high bench tests
.subckt comp_high INP INN IBN OUT VDD VSS
.param offset=10m
BOUT OUT VSS V={1.65*(1+tanh((V(INP)-V(INN)-offset)/0.1m))}
ILOAD VDD VSS 5u
RBIAS IBN VSS 100k
.ends
