v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* lna_buffer.sym
* Emitter-follower output buffer into 50 ohm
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
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 7 -80 -20 -60 -20 {}
L 7 60 0 80 0 {}
L 7 60 -20 80 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=COL dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=VCC dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=PDB dir=in}
T {COL} -55 -26 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {VCC} 55 -26 0 1 0.2 0.2 {}
T {VSS} -55 -6 0 0 0.2 0.2 {}
T {PDB} -55 14 0 0 0.2 0.2 {}
T {@symname} 0 22 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
