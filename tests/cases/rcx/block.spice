* a routed block as Magic extracts it: each net's capacitance is its routing
* part (against OpenRCX's 5 fF in block_spef.txt) plus the 0.75 fF that X of
* hvst_buf_1 holds in cells/hvst_buf_1.spice
.subckt block inside_high past_high inside_low past_low magic_only VDD VSS
X0 inside_high a_1# VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
C1 inside_high VSS 5.24f
C2 inside_high VDD 1.5f
C3 past_high VSS 5.26f
C4 past_high VDD 1.5f
C5 inside_low VSS 3.26f
C6 inside_low VDD 1.5f
C7 past_low VSS 3.24f
C8 past_low VDD 1.5f
C9 magic_only VSS 2f
.ends
