* hvst_tie_1: HI = 1, LO = 0
* each output is a drain, and each gate is held by a diode-connected device
* of the other polarity, so no output reaches a gate
.subckt hvst_tie_1 HI LO VDD VSS
XMND nl nl VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMPH HI nl VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMPD nh nh VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XMNL LO nh VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends
