* hvst_c3_1: semi-static C-element, Y+ = I1 I2 I3 + Y (I1 + I2 + I3)
* sizes are provisional: the weak inverter meets inequality (2) with the
* 65 nm coefficients Kp,C 0.7 and Kn,C 8.1 and a margin of 1.5, until the
* sizing study refits K for sg13_hv
.subckt hvst_c3_1 I1 I2 I3 Y VDD VSS
XMN1 x I1 s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN2 s1 I2 s2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN3 s2 I3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP1 x I1 s3 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP2 s3 I2 s4 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP3 s4 I3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNW x Y VSS VSS sg13_hv_nmos w=0.3u l=2.5u ng=1 m=1
XMPW x Y VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XMNO Y x VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPO Y x VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
