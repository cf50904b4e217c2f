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
L 4 -100 -170 100 -170 {}
L 4 -100 170 100 170 {}
L 4 -100 -170 -100 170 {}
L 4 100 -170 100 170 {}
L 7 -120 -150 -100 -150 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=VDD dir=inout}
T {VDD} -95 -156 0 0 0.2 0.2 {}
L 7 -120 -130 -100 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=VSS dir=inout}
T {VSS} -95 -136 0 0 0.2 0.2 {}
L 7 120 -150 100 -150 {}
B 5 117.5 -152.5 122.5 -147.5 {name=X dir=inout}
T {X} 95 -156 0 1 0.2 0.2 {}
L 7 -120 -110 -100 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=RST dir=in}
T {RST} -95 -116 0 0 0.2 0.2 {}
L 7 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=PHI_R dir=in}
T {PHI_R} -95 -96 0 0 0.2 0.2 {}
L 7 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=PHI_S dir=in}
T {PHI_S} -95 -76 0 0 0.2 0.2 {}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=B[9] dir=in}
T {B[9]} -95 -56 0 0 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=B[8] dir=in}
T {B[8]} -95 -36 0 0 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=B[7] dir=in}
T {B[7]} -95 -16 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=B[6] dir=in}
T {B[6]} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=B[5] dir=in}
T {B[5]} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=B[4] dir=in}
T {B[4]} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=B[3] dir=in}
T {B[3]} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=B[2] dir=in}
T {B[2]} -95 84 0 0 0.2 0.2 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=B[1] dir=in}
T {B[1]} -95 104 0 0 0.2 0.2 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=B[0] dir=in}
T {B[0]} -95 124 0 0 0.2 0.2 {}
L 7 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=CLK dir=in}
T {CLK} -95 144 0 0 0.2 0.2 {}
L 7 120 -130 100 -130 {}
B 5 117.5 -132.5 122.5 -127.5 {name=CMP dir=out}
T {CMP} 95 -136 0 1 0.2 0.2 {}
T {@symname} -90 -200 0 0 0.3 0.3 {}
T {@name} -90 180 0 0 0.2 0.2 {}
