v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=CN
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=CP
l=2u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -200 -600 0 0 {name=p9 lab=VBN}
C {devices/iopin.sym} -200 -560 0 0 {name=p10 lab=VBP}
C {devices/iopin.sym} -200 -520 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -200 -480 0 0 {name=p12 lab=VSS}
