* hvst_buf_1 as Magic extracts it alone: 0.75 fF on X
.subckt hvst_buf_1 A X VDD VSS
X0 X a_n VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
Cw0 X VSS 0.5f
Cw1 X VDD 0.15f
Cw2 X a_n 0.1f
Cw3 A VSS 0.4f
.ends hvst_buf_1
