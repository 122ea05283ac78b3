* hvst_inv_1: inverter, Y = !A
* the output stage of the central cells, so a ring's output sees the same drive
.subckt hvst_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
