.subckt mos_without_w A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos l=0.45u
XMP Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends
