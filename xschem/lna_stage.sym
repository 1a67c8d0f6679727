v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* lna_stage.sym
* Input HBT stage with collector-feedback self-bias
* ------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 7 -80 -30 -60 -30 {}
L 7 60 10 80 10 {}
L 7 60 -10 80 -10 {}
L 7 -80 -10 -60 -10 {}
L 7 60 -30 80 -30 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IN dir=in}
B 5 77.5 7.5 82.5 12.5 {name=COL dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=LT dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=E dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=LADB dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=VSS dir=inout}
T {IN} -55 -36 0 0 0.2 0.2 {}
T {COL} 55 4 0 1 0.2 0.2 {}
T {LT} 55 -16 0 1 0.2 0.2 {}
T {E} -55 -16 0 0 0.2 0.2 {}
T {LADB} 55 -36 0 1 0.2 0.2 {}
T {VSS} -55 4 0 0 0.2 0.2 {}
T {@symname} 0 32 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
