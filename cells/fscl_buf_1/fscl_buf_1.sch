v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -460 320 -460 {lab=VDD}
N 320 -460 680 -460 {lab=VDD}
N 320 -460 320 -430 {lab=VDD}
N 680 -460 680 -430 {lab=VDD}
N 320 -400 350 -400 {lab=VDD}
N 650 -400 680 -400 {lab=VDD}
N 250 -400 280 -400 {lab=VBP}
N 720 -400 750 -400 {lab=VBP}
N 320 -370 320 -340 {lab=Y}
N 320 -340 320 -300 {lab=Y}
N 320 -300 320 -190 {lab=Y}
N 320 -340 380 -340 {lab=Y}
N 200 -300 320 -300 {lab=Y}
N 680 -370 680 -340 {lab=Y_N}
N 680 -340 680 -300 {lab=Y_N}
N 680 -300 680 -190 {lab=Y_N}
N 620 -340 680 -340 {lab=Y_N}
N 680 -300 800 -300 {lab=Y_N}
N 200 -240 200 -210 {lab=VSS}
N 130 -270 160 -270 {lab=VSS}
N 200 -270 230 -270 {lab=VDD}
N 800 -240 800 -210 {lab=VSS}
N 840 -270 870 -270 {lab=VSS}
N 770 -270 800 -270 {lab=VDD}
N 250 -160 280 -160 {lab=A_N}
N 720 -160 750 -160 {lab=A}
N 320 -160 350 -160 {lab=VSS}
N 650 -160 680 -160 {lab=VSS}
N 320 -130 320 -110 {lab=tail}
N 320 -110 500 -110 {lab=tail}
N 500 -110 680 -110 {lab=tail}
N 680 -110 680 -130 {lab=tail}
N 500 -110 500 -90 {lab=tail}
N 430 -60 460 -60 {lab=VBN}
N 500 -60 530 -60 {lab=VSS}
N 500 -30 500 0 {lab=VSS}
N 100 0 500 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=QP1
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 1 {name=QP2
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -270 0 0 {name=QB1
l=1.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -270 0 1 {name=QB2
l=1.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -160 0 0 {name=M2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -160 0 1 {name=M1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -60 0 0 {name=MT
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/iopin.sym} 100 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 250 -400 0 0 {name=p3 lab=VBP}
C {devices/lab_pin.sym} 750 -400 0 1 {name=p4 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 350 -400 0 1 {name=p5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 650 -400 0 0 {name=p6 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 380 -340 0 0 {name=p7 lab=Y}
C {devices/opin.sym} 620 -340 0 1 {name=p8 lab=Y_N}
C {devices/lab_pin.sym} 200 -210 0 0 {name=p9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 -270 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 230 -270 0 1 {name=p11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -210 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 -270 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 -270 0 0 {name=p14 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} 250 -160 0 0 {name=p15 lab=A_N}
C {devices/ipin.sym} 750 -160 0 1 {name=p16 lab=A}
C {devices/lab_pin.sym} 350 -160 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 650 -160 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -110 0 1 {name=p19 sig_type=std_logic lab=tail}
C {devices/ipin.sym} 430 -60 0 0 {name=p20 lab=VBN}
C {devices/lab_pin.sym} 530 -60 0 1 {name=p21 sig_type=std_logic lab=VSS}
