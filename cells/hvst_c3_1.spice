* hvst_c3_1: semi-static C-element, Y+ = I1 I2 I3 + Y (I1 + I2 + I3)
* the weak inverter meets inequality (2), L/W of XMNW >= Kn,C (sum of L/W of
* XMP1 to XMP3) and L/W of XMPW >= Kp,C (sum of L/W of XMN1 to XMN3), with
* the coefficients of reports/sizing.csv (Kn,C 2.61, Kp,C 0.312) and a margin
* of 1.5. XMPW takes the length of the column that XMNW sets
.subckt hvst_c3_1 I1 I2 I3 Y VDD VSS
XMN1 x I1 s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN2 s1 I2 s2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN3 s2 I3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP1 x I1 s3 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP2 s3 I2 s4 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP3 s4 I3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNW x Y VSS VSS sg13_hv_nmos w=0.3u l=0.8u ng=1 m=1
XMPW x Y VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1 m=1
XMNO Y x VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPO Y x VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
