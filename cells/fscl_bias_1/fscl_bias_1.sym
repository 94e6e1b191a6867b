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
B 5 -122.5 -42.5 -117.5 -37.5 {name=IREF dir=in}
T {IREF} -95 -46 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBN dir=out}
T {VBN} -95 -26 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VBP dir=out}
T {VBP} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VDD dir=inout}
T {VDD} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
T {VSS} -95 34 0 0 0.15 0.15 {}
T {@symname} -45 40 0 0 0.25 0.25 {}
T {@name} 105 -80 0 0 0.2 0.2 {}
