v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
L 7 120 -30 100 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=X dir=inout}
T {X} 95 -36 0 1 0.2 0.2 {}
L 7 120 -10 100 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=BR dir=inout}
T {BR} 95 -16 0 1 0.2 0.2 {}
L 7 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=BS dir=inout}
T {BS} 95 4 0 1 0.2 0.2 {}
L 7 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=D dir=inout}
T {D} 95 24 0 1 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VSS dir=inout}
T {VSS} -95 -36 0 0 0.2 0.2 {}
T {@symname} -90 -80 0 0 0.3 0.3 {}
T {@name} -90 60 0 0 0.2 0.2 {}
