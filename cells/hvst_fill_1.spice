* hvst_fill_1: one-site filler, wells, implants and rails only
.subckt hvst_fill_1 VDD VSS
.ends
