* made-up flat ring: two segment input nets of six gates, three inner nets of four gates
.subckt ring_made en out VDD VSS
X0 a s1 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X1 a s1 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X2 a s1 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X3 a s1 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X4 a s1 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X5 a s1 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X6 b s2 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X7 b s2 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X8 b s2 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X9 b s2 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X10 b s2 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X11 b s2 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X12 c i1 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X13 c i1 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X14 c i1 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X15 c i1 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X16 c i2 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X17 c i2 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X18 c i2 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X19 c i2 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X20 c i3 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X21 c i3 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X22 c i3 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X23 c i3 VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
X24 out x VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X25 out x VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
C0 s1 VSS 20f
C1 s2 VSS 30f
C2 i1 VSS 4f
C3 i2 VSS 5f
C4 i3 VSS 9f
C5 s1 i1 1f
.ends
