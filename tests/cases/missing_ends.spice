.subckt missing_ends A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
