v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=A dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A_N dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=Y dir=out}
B 5 117.5 17.5 122.5 22.5 {name=Y_N dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=VBN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VBP dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} 105 -80 0 0 0.2 0.2 {}
T {A} -95 -46 0 0 0.15 0.15 {}
T {A_N} -95 -26 0 0 0.15 0.15 {}
T {VBN} -95 14 0 0 0.15 0.15 {}
T {VBP} -95 34 0 0 0.15 0.15 {}
T {Y} 95 -26 0 1 0.15 0.15 {}
T {Y_N} 95 14 0 1 0.15 0.15 {}
T {VDD} 4 -56 0 0 0.15 0.15 {}
T {VSS} 4 44 0 0 0.15 0.15 {}
