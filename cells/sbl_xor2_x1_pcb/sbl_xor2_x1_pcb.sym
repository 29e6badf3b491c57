v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -60 -100 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 -60 80 -60 100 {}
L 4 60 80 60 100 {}
L 4 60 -100 60 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=A dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A_N dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=B dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=B_N dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=Y dir=out}
B 5 117.5 17.5 122.5 22.5 {name=Y_N dir=out}
B 5 -62.5 -102.5 -57.5 -97.5 {name=PC dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=PC_B dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=VCC dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=VGND dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=VPWR dir=inout}
T {A} -95 -66 0 0 0.2 0.2 {}
T {A_N} -95 -26 0 0 0.2 0.2 {}
T {B} -95 14 0 0 0.2 0.2 {}
T {B_N} -95 54 0 0 0.2 0.2 {}
T {Y} 95 -26 0 1 0.2 0.2 {}
T {Y_N} 95 14 0 1 0.2 0.2 {}
T {PC} -60 -76 0 0 0.2 0.2 {hcenter=true}
T {PC_B} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VCC} -60 64 0 0 0.2 0.2 {hcenter=true}
T {VGND} 60 64 0 0 0.2 0.2 {hcenter=true}
T {VPWR} 60 -76 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -16 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 4 0 0 0.2 0.2 {hcenter=true}
