v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* lna_trim.sym
* Four-bit switched resistor ladder from VCCL to LADB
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
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 7 60 -40 80 -40 {}
L 7 60 0 80 0 {}
L 7 60 20 80 20 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 60 40 80 40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VCCL dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=LADB dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CODE0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CODE1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CODE2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CODE3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=PD dir=in}
B 5 77.5 37.5 82.5 42.5 {name=PDB dir=out}
T {VCCL} 55 -46 0 1 0.2 0.2 {}
T {LADB} 55 -6 0 1 0.2 0.2 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
T {CODE0} -55 -46 0 0 0.2 0.2 {}
T {CODE1} -55 -26 0 0 0.2 0.2 {}
T {CODE2} -55 -6 0 0 0.2 0.2 {}
T {CODE3} -55 14 0 0 0.2 0.2 {}
T {PD} -55 34 0 0 0.2 0.2 {}
T {PDB} 55 34 0 1 0.2 0.2 {}
T {@symname} 0 42 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
