* comp_low: PMOS-input comparator at VL, OUT high while INP > INN
.subckt comp_low INP INN IBP OUT VDD VSS
* BIAS MIRROR
XMB0 IBP IBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMT1 TAIL IBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMT2 TAIL IBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMT3 TAIL IBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMT4 TAIL IBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMT5 TAIL IBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMT6 TAIL IBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMT7 TAIL IBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMT8 TAIL IBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1
* INPUT PAIR
XMI1A DN INN TAIL VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI1B DN INN TAIL VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI2A DP INP TAIL VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI2B DP INP TAIL VDD sg13_hv_pmos w=2u l=0.5u ng=1
* DIODE LOADS
XMLN DN DN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMLP DP DP VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* OUTPUT MIRRORS
XMN1 MP DN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN2 MP DN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN3 MP DN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMP1 MP MP VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMP2 O2 MP VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMO1 O2 DP VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMO2 O2 DP VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMO3 O2 DP VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* OUTPUT BUFFER
XMAN NB O2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMAP NB O2 VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMON OUT NB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOP OUT NB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
.ends
