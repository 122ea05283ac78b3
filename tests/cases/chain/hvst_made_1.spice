* made-up extracted cell with three tied inputs
.subckt hvst_made_1 I1 I2 I3 Y VDD VSS
X0 x I1 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X1 x I2 VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
X2 Y x VDD VDD sg13_hv_pmos w=2u l=0.45u pre_layout=0
C0 I1 I2 1f
C1 I1 VSS 2f
C2 I2 Y 0.5f
C3 I3 VDD 0.25f
C4 Y x 3f
.ends
