* vi_ref with 5 mV in series with the FB input of the pair
.subckt vi_ref VL PB VDD VSS
XRT VDD TAIL VSS rppd w=0.5u l=28.67u b=64
XMA1 DA VL TAIL VDD sg13_hv_pmos w=11.42u l=2u ng=2
XMA2 OUT FBI TAIL VDD sg13_hv_pmos w=11.42u l=2u ng=2
VOS FBI FB 5m
XMLA DA DA VSS VSS sg13_hv_nmos w=1.64u l=10u ng=1
XMLB OUT DA VSS VSS sg13_hv_nmos w=1.64u l=10u ng=1
XMF PB OUT FB VSS sg13_hv_nmos w=10.12u l=1u ng=2
XR FB VSS VSS rppd w=0.5u l=18.965u b=10
XMR1 PB PB VDD VDD sg13_hv_pmos w=6.38u l=10u ng=1
XMR2 PB PB VDD VDD sg13_hv_pmos w=6.38u l=10u ng=1
XMR3 PB PB VDD VDD sg13_hv_pmos w=6.38u l=10u ng=1
XMR4 PB PB VDD VDD sg13_hv_pmos w=6.38u l=10u ng=1
.ends
