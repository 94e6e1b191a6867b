* the bias cell as xschem wrote it, a copy for the generator tests
.subckt fscl_bias_1 IREF VBN VBP VDD VSS
*.PININFO IREF:I VBN:O VBP:O VDD:B VSS:B
MREF IREF IREF VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MN1 VBP IREF VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MP1 VBP VBP VDD VDD sg13_hv_pmos w=4.8u l=0.45u ng=3 m=1
MN2 pm IREF VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MP3 pm pm VDD VDD sg13_hv_pmos w=8u l=2u ng=4 m=1
MP4 VBN pm VDD VDD sg13_hv_pmos w=8u l=2u ng=4 m=1
MD VBN VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
.ends
