* hv_inverter: thick-oxide inverter with its own ties
.subckt hv_inverter A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos
+ w=2u l=0.4u ng=1 m=1
XTN VDD VDD ntap1 w=0.96u l=0.3u
XTP VSS VSS ptap1 w=0.96u l=0.3u
.ends
