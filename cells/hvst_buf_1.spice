* hvst_buf_1: buffer, X = A
* a small first stage keeps the input load near one gate of the central
* cells' stacks, and the second stage fills both device zones to drive a pin
.subckt hvst_buf_1 A X VDD VSS
XMN1 a_n A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP1 a_n A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN2 X a_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP2 X a_n VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
