v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=REF
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=N1
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=P1
l=0.45u
w=4.8u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=N2
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=P3
l=2u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l17 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=P4
l=2u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=D
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -200 -600 0 0 {name=p29 lab=IREF}
C {devices/opin.sym} -200 -560 0 0 {name=p30 lab=VBN}
C {devices/opin.sym} -200 -520 0 0 {name=p31 lab=VBP}
C {devices/iopin.sym} -200 -480 0 0 {name=p32 lab=VDD}
C {devices/iopin.sym} -200 -440 0 0 {name=p33 lab=VSS}
