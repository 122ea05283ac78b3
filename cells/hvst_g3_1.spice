* hvst_g3_1: static hysteretic trigger (H-trigger), Y+ = I1 I2 I3 + Y (I1 + I2 + I3)
* sizes are provisional until the sizing study; the keeper paths are cut
* whenever every input disagrees with the stored state, so their sizes are free
.subckt hvst_g3_1 I1 I2 I3 Y VDD VSS
XMN1 x I1 s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN2 s1 I2 s2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN3 s2 I3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP1 x I1 s3 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP2 s3 I2 s4 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP3 s4 I3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMNK1 x I1 n VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMNK2 x I2 n VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMNK3 x I3 n VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMNF n Y VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMPK1 x I1 p VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMPK2 x I2 p VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMPK3 x I3 p VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMPF p Y VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMNO Y x VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPO Y x VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
