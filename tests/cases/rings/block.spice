* made-up flat block of three rings, a tie cell and an open segment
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
X10 a_300_20# gm_en VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X11 gm_out a_300_20# VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u pre_layout=0
X12 gm_out a_300_20# VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X13 gm_out a_300_20# lo VSS sg13_hv_nmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.3u l=0.53u pre_layout=0
X14 hi a_400_20# VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=1u l=0.45u pre_layout=0
X15 lo a_400_20# VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X16 c_open_y c_open_i1 VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
C0 a_10_20# VSS 1.5f
C1 c_out VDD 0.7f
C2 a_10_20# hi 0.05f
C3 c_out g_s0_u1.Y 0.3f
C4 gm_out c_out 0.4f
C5 g_out c_open_y 0.2f
C6 g_s0_u1.Y VSS 1.1f
C7 a_300_20# VSS 0.9f
C8 VDD VSS 5f
C9 c_open_y c_open_i1 0.1f
C10 a_400_20# VSS 0.25f
C11 a_300_20# gm_out 0.12f
C12 c_en a_10_20# 0
.ends
