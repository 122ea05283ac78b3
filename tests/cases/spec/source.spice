* hvst_c2_1: a source of the run, named by its sha256 in report.json
.subckt hvst_c2_1 I1 I2 Y VDD VSS
.ends
