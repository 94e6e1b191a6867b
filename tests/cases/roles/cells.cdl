* a buffer as xschem writes it, a second-level shifter with a one-level pair under its own tail, the bias cell and the end cell
.subckt fscl_buf_1 A A_N Y Y_N VBN VBP VDD VSS
XQP1 Y VBP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
XQP2 Y_N VBP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
XQB1 VSS VSS Y VDD sg13_hv_pmos w=1u l=1.5u ng=1 m=1
XQB2 VSS VSS Y_N VDD sg13_hv_pmos w=1u l=1.5u ng=1 m=1
XM1 Y_N A tail VSS sg13_hv_nmos l=0.45u w=2u ng=1 m=1
XM2 Y A_N tail VSS sg13_hv_nmos l=0.45u w=2u ng=1 m=1
XMT tail VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
.ends

.subckt shift_case A A_N Y Y_N VBN VBP VDD VSS
XQF t2 VBP VDD VDD sg13_hv_pmos w=2.56u l=0.45u ng=2 m=1
XMD t2 t2 t3 VSS sg13_hv_nmos w=10u l=0.45u ng=5 m=1
XMF VDD A t3 VSS sg13_hv_nmos w=2u l=1.5u ng=1 m=1
XMS t3 VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
XQP1 Y VBP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
XQP2 Y_N VBP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
XQB1 VSS VSS Y VDD sg13_hv_pmos w=1u l=1.5u ng=1 m=1
XQB2 VSS VSS Y_N VDD sg13_hv_pmos w=1u l=1.5u ng=1 m=1
XM1 Y_N t3 tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM2 Y t2 tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMT tail VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
.ends

.subckt fscl_bias_1 IREF VBN VBP VDD VSS
MREF IREF IREF VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MN1 VBP IREF VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MP1 VBP VBP VDD VDD sg13_hv_pmos w=4.8u l=0.45u ng=3 m=1
MN2 pm IREF VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MP3 pm pm VDD VDD sg13_hv_pmos w=8u l=2u ng=4 m=1
MP4 VBN pm VDD VDD sg13_hv_pmos w=8u l=2u ng=4 m=1
MD VBN VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
.ends

.subckt fscl_biasend_1 VBN VBP VDD VSS
MCN VSS VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MCP VDD VBP VDD VDD sg13_hv_pmos w=8u l=2u ng=4 m=1
.ends
