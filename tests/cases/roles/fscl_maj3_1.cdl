* the three-level majority with diode shifters on B and B_N and third-level shifters on C and C_N
.subckt fscl_maj3_1 A A_N B B_N C C_N Y Y_N VBN VBP VDD VSS
MQP1 Y VBP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
MQP2 Y_N VBP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
MQB1 VSS VSS Y VDD sg13_hv_pmos w=1u l=1.5u ng=1 m=1
MQB2 VSS VSS Y_N VDD sg13_hv_pmos w=1u l=1.5u ng=1 m=1
MC1 nc1 c3 tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MC0 nc0 c3_N tail VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MB11 Y_N b2 nc1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MB10 nx b2_N nc1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MB01 nx b2 nc0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MB00 Y b2_N nc0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MA1 Y_N A nx VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MA0 Y A_N nx VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MT tail VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MQFB b2 VBP VDD VDD sg13_hv_pmos w=2.56u l=0.45u ng=2 m=1
MDB b2 b2 b3 VSS sg13_hv_nmos w=10u l=0.45u ng=5 m=1
MFB VDD B b3 VSS sg13_hv_nmos w=2u l=1.5u ng=1 m=1
MSB b3 VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MQFBN b2_N VBP VDD VDD sg13_hv_pmos w=2.56u l=0.45u ng=2 m=1
MDBN b2_N b2_N b3_N VSS sg13_hv_nmos w=10u l=0.45u ng=5 m=1
MFBN VDD B_N b3_N VSS sg13_hv_nmos w=2u l=1.5u ng=1 m=1
MSBN b3_N VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
MFC VDD C c3 VSS sg13_hv_nmos w=2u l=1.5u ng=1 m=1
MSC c3 VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=2 m=1
MFCN VDD C_N c3_N VSS sg13_hv_nmos w=2u l=1.5u ng=1 m=1
MSCN c3_N VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=2 m=1
.ends
