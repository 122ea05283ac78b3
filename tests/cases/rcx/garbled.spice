* a Magic netlist cut off before its .ends
.subckt block inside_high VDD VSS
C1 inside_high VSS 5.24f
