* hvst_gm9_1: multi-input H-trigger, Y+ = I1 ... I9 + Y (I1 + ... + I9)
* I9 is IN: it drives the weak inverter on x, and the state only moves
* through that inverter after I1 to I8 have all switched. the weak inverter
* meets inequality (1), L/W of XMNW >= Kn,GM (L/W of XMP1 + L/W of XMPF) and
* L/W of XMPW >= Kp,GM (L/W of XMN1 + L/W of XMNF), with the coefficients of
* reports/sizing.csv (Kn,GM 3.38, Kp,GM 0.465) and a margin of 1.5. both weak
* devices sit at that margin, rounded to the drawing grid, because they alone
* move x
.subckt hvst_gm9_1 I1 I2 I3 I4 I5 I6 I7 I8 I9 Y VDD VSS
XMN1 x I1 n VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN2 x I2 n VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN3 x I3 n VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN4 x I4 n VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN5 x I5 n VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN6 x I6 n VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN7 x I7 n VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN8 x I8 n VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP1 x I1 p VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP2 x I2 p VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP3 x I3 p VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP4 x I4 p VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP5 x I5 p VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP6 x I6 p VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP7 x I7 p VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP8 x I8 p VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNF n Y VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPF p Y VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNW x I9 VSS VSS sg13_hv_nmos w=0.3u l=0.69u ng=1 m=1
XMPW x I9 VDD VDD sg13_hv_pmos w=0.635u l=0.4u ng=1 m=1
XMNO Y x VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPO Y x VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
