* rs_latch: NOR latch with RST, switch drivers and CLK buffer
.subckt rs_latch S R RST CLK CHGB DIS VDD VSS
* NOR3 Q = NOR(R, RST, QB)
XQN1 Q R VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XQN2 Q RST VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XQN3 Q QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XQP1 QA R VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XQP2 QC RST QA VDD sg13_hv_pmos w=3u l=0.45u ng=1
XQP3 Q QB QC VDD sg13_hv_pmos w=3u l=0.45u ng=1
* NOR2 QB = NOR(S, Q)
XBN1 QB S VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XBN2 QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XBP1 QD S VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XBP2 QB Q QD VDD sg13_hv_pmos w=2u l=0.45u ng=1
* I1 SWITCH DRIVE
XCN CHGB Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XCP CHGB Q VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
* I2 SWITCH DRIVE
XDN1 DB QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XDP1 DB QB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XDN2 DIS DB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XDP2 DIS DB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
* CLK BUFFER
XKN1 KB Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XKP1 KB Q VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XKN2 CLK KB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XKP2 CLK KB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
.ends
