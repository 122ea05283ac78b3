* hvst_tap_1: ties the NWell to VDD and the substrate to VSS
.subckt hvst_tap_1 VDD VSS
XTN VDD VDD ntap1 w=0.96u l=0.3u
XTP VSS VSS ptap1 w=0.96u l=0.3u
.ends
