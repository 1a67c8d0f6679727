v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* lna_esd.sch
* Dual ESD diodes from one pad to both rails
* ------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lna_esd  dual ESD diodes: PAD to VDD and VSS to PAD} 0 -160 0 0 0.4 0.4 {}
T {The kit's 2 kV pair, one of each: the smallest that the kit offers, about 30 fF each.} 0 -80 0 0 0.25 0.25 {}
T {A zap above VDD or below VSS is steered into that rail, one diode drop past it.} 0 -56 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 300 0 0 0 {name=DUP
model=diodevdd_2kv
m=1
spiceprefix=X}
N 300 -30 300 -50 {lab=VDD}
C {devices/lab_pin.sym} 300 -50 0 1 {name=p4 lab=VDD}
N 300 30 300 50 {lab=PAD}
C {devices/lab_pin.sym} 300 50 0 1 {name=p5 lab=PAD}
N 270 0 250 0 {lab=VSS}
C {devices/lab_pin.sym} 250 0 0 0 {name=p6 lab=VSS}
T {PAD to VDD: takes a positive zap;} 260 70 0 0 0.2 0.2 {}
T {2 kV, 30 fF at zero bias} 260 86 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 600 0 0 0 {name=DDOWN
model=diodevss_2kv
m=1
spiceprefix=X}
N 600 -30 600 -50 {lab=PAD}
C {devices/lab_pin.sym} 600 -50 0 1 {name=p7 lab=PAD}
N 600 30 600 50 {lab=VSS}
C {devices/lab_pin.sym} 600 50 0 1 {name=p8 lab=VSS}
N 570 0 550 0 {lab=VDD}
C {devices/lab_pin.sym} 550 0 0 0 {name=p9 lab=VDD}
T {VSS to PAD: takes a negative zap;} 560 70 0 0 0.2 0.2 {}
T {2 kV, 33 fF at zero bias} 560 86 0 0 0.2 0.2 {}
