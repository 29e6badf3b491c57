v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -60 -80 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 -60 60 -60 80 {}
L 4 60 60 60 80 {}
L 4 60 -80 60 -60 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=PC dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=PC_B dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=VCC dir=inout}
B 5 57.5 77.5 62.5 82.5 {name=VGND dir=inout}
B 5 57.5 -82.5 62.5 -77.5 {name=VPWR dir=inout}
T {PC} -60 -56 0 0 0.2 0.2 {hcenter=true}
T {PC_B} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VCC} -60 44 0 0 0.2 0.2 {hcenter=true}
T {VGND} 60 44 0 0 0.2 0.2 {hcenter=true}
T {VPWR} 60 -56 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -16 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 4 0 0 0.2 0.2 {hcenter=true}
