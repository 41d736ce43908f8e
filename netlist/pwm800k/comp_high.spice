* comp_high: NMOS-input comparator at VH, OUT high while INP > INN
.subckt comp_high INP INN IBN OUT VDD VSS
* BIAS MIRROR
XMB0 IBN IBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMT1 TAIL IBN VSS VSS sg13_hv_nmos w=1.5u l=4u ng=1
XMT2 TAIL IBN VSS VSS sg13_hv_nmos w=1.5u l=4u ng=1
XMT3 TAIL IBN VSS VSS sg13_hv_nmos w=1.5u l=4u ng=1
XMT4 TAIL IBN VSS VSS sg13_hv_nmos w=1.5u l=4u ng=1
* INPUT PAIR
XMI1A DN INN TAIL VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMI1B DN INN TAIL VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMI2A DP INP TAIL VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMI2B DP INP TAIL VSS sg13_hv_nmos w=2u l=0.5u ng=1
* DIODE LOADS
XMLN DN DN VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XMLP DP DP VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
* OUTPUT MIRRORS
XMP1 MN DN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMN1 MN MN VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMN2 O2 MN VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMO1 O2 DP VDD VDD sg13_hv_pmos w=1u l=1u ng=1
* OUTPUT BUFFER
XMAN NB O2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMAP NB DN VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XMON OUT NB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOP OUT NB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
.ends
