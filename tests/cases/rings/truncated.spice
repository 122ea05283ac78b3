* made-up flat block cut short by a full disc
.subckt rings c_en c_out g_en g_out gm_en gm_out hi lo VDD VSS
X0 a_10_20# c_en VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u pre_layout=0
X1 a_10_20# c_en VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X2 c_out a_10_20# VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u pre_layout=0
X3 c_out a_10_20# VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X4 a_10_20# c_out hi VDD sg13_hv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.3u l=0.53u pre_layout=0
X5 g_s0_u1.Y g_en VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u pre_layout=0
X6 g_s0_u1.Y g_en VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X7 g_out g_s0_u1.Y VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u pre_layout=0
X8 g_out g_s0_u1.Y VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X9 a_300_20# gm_en VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u pre_layout=0
