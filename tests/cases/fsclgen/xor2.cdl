* fscl_xor2_1 as its schematic gives it (19 devices, with the diode shifters of B and B_N), for the ladder's undecided case
.subckt fscl_xor2_1 A A_N B B_N Y Y_N VBN VBP VDD VSS
MQP1 Y VBP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
MQP2 Y_N VBP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
MQB1 VSS VSS Y VDD sg13_hv_pmos w=1u l=1.5u ng=1 m=1
MQB2 VSS VSS Y_N VDD sg13_hv_pmos w=1u l=1.5u ng=1 m=1
MA11 Y A n1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MA10 Y_N A_N n1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MA01 Y_N A n0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MA00 Y A_N n0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MB1 n1 b2 tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MB0 n0 b2_N tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MT tail VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MQFB b2 VBP VDD VDD sg13_hv_pmos w=2.56u l=0.45u ng=2 m=1
MDB b2 b2 b3 VSS sg13_hv_nmos w=10u l=0.45u ng=5 m=1
MFB VDD B b3 VSS sg13_hv_nmos w=2u l=1.5u ng=1 m=1
MSB b3 VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MQFBN b2_N VBP VDD VDD sg13_hv_pmos w=2.56u l=0.45u ng=2 m=1
MDBN b2_N b2_N b3_N VSS sg13_hv_nmos w=10u l=0.45u ng=5 m=1
MFBN VDD B_N b3_N VSS sg13_hv_nmos w=2u l=1.5u ng=1 m=1
MSBN b3_N VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
.ends
