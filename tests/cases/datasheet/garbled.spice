* fscl_buf_1, extracted by Magic
.subckt fscl_buf_1 A A_N Y Y_N VBN VBP VDD VSS
X0 VDD VBP Y_N VDD sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X1 VDD VBP Y VDD sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 VSS VBN tail VSS sg13_hv_nmos ad=0.38p pd=2.3
