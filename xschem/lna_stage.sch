v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* lna_stage.sch
* Input HBT stage with collector-feedback self-bias
* ------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lna_stage  input stage: self-biased HBT, collector feedback} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=COL}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=LT}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=E}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=LADB}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1A
model=npn13G2
spiceprefix=X
Nx=8}
N 320 -30 320 -50 {lab=COL}
C {devices/lab_pin.sym} 320 -50 0 1 {name=p7 lab=COL}
C {devices/lab_pin.sym} 280 0 0 0 {name=p8 lab=B}
N 320 30 320 50 {lab=E}
C {devices/lab_pin.sym} 320 50 0 1 {name=p9 lab=E}
N 320 0 400 0 {lab=VSS}
C {devices/lab_pin.sym} 400 0 0 1 {name=p10 lab=VSS}
T {two of Nx 8: half the base resistance} 260 70 0 0 0.2 0.2 {}
T {of one Nx 10, for NF} 260 86 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=Q1B
model=npn13G2
spiceprefix=X
Nx=8}
N 320 370 320 350 {lab=COL}
C {devices/lab_pin.sym} 320 350 0 1 {name=p1001 lab=COL}
C {devices/lab_pin.sym} 280 400 0 0 {name=p1101 lab=B}
N 320 430 320 450 {lab=E}
C {devices/lab_pin.sym} 320 450 0 1 {name=p1002 lab=E}
N 320 400 400 400 {lab=VSS}
C {devices/lab_pin.sym} 400 400 0 1 {name=p1102 lab=VSS}
T {second half of Q1} 260 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB
w=5e-6
l=8.51e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 600 -30 600 -50 {lab=COL}
C {devices/lab_pin.sym} 600 -50 0 1 {name=p11 lab=COL}
N 600 30 600 50 {lab=B}
C {devices/lab_pin.sym} 600 50 0 1 {name=p12 lab=B}
T {about 460 ohm: match and self-bias} 560 70 0 0 0.2 0.2 {}
T {RB Cin under 2.5 ns} 560 86 0 0 0.2 0.2 {}
T {w 5: 14 contacts a head, about 1 ohm;} 560 102 0 0 0.2 0.2 {}
T {extraction hangs Q1's bases on its head} 560 118 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 0 0 0 {name=RC
w=12e-6
l=6e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 900 -30 900 -50 {lab=LADB}
C {devices/lab_pin.sym} 900 -50 0 1 {name=p13 lab=LADB}
N 900 30 900 50 {lab=LT}
C {devices/lab_pin.sym} 900 50 0 1 {name=p14 lab=LT}
T {about 4 ohm: fixed share of the load} 860 70 0 0 0.2 0.2 {}
T {w 12: 35 contacts an end for 9 mA} 860 86 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RD
w=1e-6
l=2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1200 -30 1200 -50 {lab=LT}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=p15 lab=LT}
N 1200 30 1200 50 {lab=COL}
C {devices/lab_pin.sym} 1200 50 0 1 {name=p16 lab=COL}
T {about 590 ohm across the choke:} 1160 70 0 0 0.2 0.2 {}
T {damps the collector resonance} 1160 86 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CIN
model=cap_cmim
w=45e-6
l=45e-6
m=1
spiceprefix=X}
N 300 170 300 150 {lab=B}
C {devices/lab_pin.sym} 300 150 0 1 {name=p17 lab=B}
N 300 230 300 250 {lab=IN}
C {devices/lab_pin.sym} 300 250 0 1 {name=p18 lab=IN}
T {3.0 pF, bottom plate on the pad side; not larger:} 260 270 0 0 0.2 0.2 {}
T {more lifts S21 below the band over the band} 260 286 0 0 0.2 0.2 {}
