* made-up flat block of one open segment with its load and buffer, a tie cell and a stray gate
.subckt block s_i1 s_i2 s_out hi lo VDD VSS
X0 a_50_10# s_i1 VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u pre_layout=0
X1 a_50_10# s_i2 VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X2 a_60_10# a_50_10# VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u pre_layout=0
X3 a_60_10# a_50_10# VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X4 s_out a_60_10# VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=2u l=0.45u pre_layout=0
X5 s_out a_60_10# VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X6 hi a_400_20# VDD VDD sg13_hv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=1u l=0.45u pre_layout=0
X7 lo a_400_20# VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
X8 a_500_20# a_400_20# VSS VSS sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u pre_layout=0
C0 a_50_10# VDD 1f
C1 a_60_10# VDD 0.5f
C2 s_i1 VDD 0.2f
C3 a_50_10# VSS 1.1f
C4 a_50_10# a_500_20# 0.1f
C5 a_50_10# hi 0.05f
C6 a_400_20# VSS 0.3f
C7 VDD VSS 5f
.ends
