* made-up ring of a NAND and four inverters, with the output through one more inverter
.subckt ring_C c_en c_out VDD VSS
XNP1 s0 c_en VDD VDD sg13_hv_pmos w=1u l=0.45u pre_layout=0
XNP2 s0 s4 VDD VDD sg13_hv_pmos w=1u l=0.45u pre_layout=0
XNN1 s0 c_en mid VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
XNN2 mid s4 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
XP1 s1 s0 VDD VDD sg13_hv_pmos w=1u l=0.45u pre_layout=0
XN1 s1 s0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u pre_layout=0
XP2 s2 s1 VDD VDD sg13_hv_pmos w=1u l=0.45u pre_layout=0
XN2 s2 s1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u pre_layout=0
XP3 s3 s2 VDD VDD sg13_hv_pmos w=1u l=0.45u pre_layout=0
XN3 s3 s2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u pre_layout=0
XP4 s4 s3 VDD VDD sg13_hv_pmos w=1u l=0.45u pre_layout=0
XN4 s4 s3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u pre_layout=0
XP5 c_out s4 VDD VDD sg13_hv_pmos w=1u l=0.45u pre_layout=0
XN5 c_out s4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u pre_layout=0
C1 s1 0 20f
C2 s2 0 20f
C3 s3 0 20f
C4 s4 0 20f
C5 s0 0 20f
.ends
