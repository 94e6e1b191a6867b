* one-level FSCL buffer with provisional sizes, for the generator's tests
.subckt fscl_buf_1 A A_N Y Y_N VBN VBP VDD VSS
XQP1 Y VBP VDD VDD sg13_hv_pmos w=16u l=1u ng=8 m=1
XQP2 Y_N VBP VDD VDD sg13_hv_pmos w=16u l=1u ng=8 m=1
XQB1 VSS VSS Y VDD sg13_hv_pmos w=1u l=1.25u ng=1 m=1
XQB2 VSS VSS Y_N VDD sg13_hv_pmos w=1u l=1.25u ng=1 m=1
XM1 Y_N A tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM2 Y A_N tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMT tail VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
.ends
