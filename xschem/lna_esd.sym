v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* lna_esd.sym
* Dual ESD diodes from one pad to both rails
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
L 4 -60 -30 60 -30 {}
L 4 -60 50 60 50 {}
L 4 -60 -30 -60 50 {}
L 4 60 -30 60 50 {}
L 7 -80 -10 -60 -10 {}
L 7 60 -10 80 -10 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=PAD dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=VDD dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=VSS dir=inout}
T {PAD} -55 -16 0 0 0.2 0.2 {}
T {VDD} 55 -16 0 1 0.2 0.2 {}
T {VSS} -55 4 0 0 0.2 0.2 {}
T {@symname} 0 22 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
