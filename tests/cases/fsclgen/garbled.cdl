* a netlist whose second device lost its model name
.subckt fscl_buf_1 A A_N Y Y_N VBN VBP VDD VSS
MM1 Y_N A tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MM2 Y A_N tail VSS w=2u l=0.45u ng=1 m=1
.ends
