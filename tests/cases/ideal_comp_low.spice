* ideal comparator and load for the comp_low bench tests
.subckt comp_low INP INN IBP DIS OUT VDD VSS
.param offset=23m
BOUT OUT VSS V={1.65*(1+tanh((V(INP)-V(INN)-offset)/0.1m))}
ILOAD VDD VSS 5u
RBIAS VDD IBP 100k
.ends
