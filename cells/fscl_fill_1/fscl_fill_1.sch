v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=VBN}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -480 0 0 {name=p4 lab=VSS}
