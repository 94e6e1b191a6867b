v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VBN dir=inout}
T {VBN} -95 -36 0 0 0.15 0.15 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VBP dir=inout}
T {VBP} -95 -16 0 0 0.15 0.15 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
T {VDD} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
T {VSS} -95 24 0 0 0.15 0.15 {}
T {@symname} -45 30 0 0 0.25 0.25 {}
T {@name} 105 -70 0 0 0.2 0.2 {}
