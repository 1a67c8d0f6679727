v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* lna_buffer.sch
* Emitter-follower output buffer into 50 ohm
* ------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lna_buffer  output buffer: emitter follower into 50 ohm, with power-down} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=COL}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VCC}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} 0 160 0 0 {name=p23 lab=PDB}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=6}
N 320 -30 320 -50 {lab=VCCB}
C {devices/lab_pin.sym} 320 -50 0 1 {name=p5 lab=VCCB}
C {devices/lab_pin.sym} 280 0 0 0 {name=p6 lab=B2}
N 320 30 320 50 {lab=E2}
C {devices/lab_pin.sym} 320 50 0 1 {name=p7 lab=E2}
N 320 0 400 0 {lab=VSS}
C {devices/lab_pin.sym} 400 0 0 1 {name=p8 lab=VSS}
T {Nx 6: 1 mA an emitter at 6 mA} 260 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RTOP
w=1e-6
l=3.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 600 -30 600 -50 {lab=VCCB}
C {devices/lab_pin.sym} 600 -50 0 1 {name=p9 lab=VCCB}
N 600 30 600 50 {lab=B2}
C {devices/lab_pin.sym} 600 50 0 1 {name=p10 lab=B2}
T {divider top, about 0.9 kohm} 560 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RBOT
w=0.62e-6
l=18e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 900 -30 900 -50 {lab=B2}
C {devices/lab_pin.sym} 900 -50 0 1 {name=p11 lab=B2}
N 900 30 900 50 {lab=VSS}
C {devices/lab_pin.sym} 900 50 0 1 {name=p12 lab=VSS}
T {divider bottom, w 0.62: about 7.6 kohm, so that B2} 860 70 0 0 0.2 0.2 {}
T {sits 30 mV over its old place behind the header; Thevenin 0.8 kohm} 860 86 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CC
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X}
N 1200 -30 1200 -50 {lab=B2}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=p13 lab=B2}
N 1200 30 1200 50 {lab=COL}
C {devices/lab_pin.sym} 1200 50 0 1 {name=p14 lab=COL}
T {0.4 pF: Thevenin R times C} 1160 70 0 0 0.2 0.2 {}
T {under 0.5 ns} 1160 86 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 200 0 0 {name=RE
w=8e-6
l=112e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 300 170 300 150 {lab=E2}
C {devices/lab_pin.sym} 300 150 0 1 {name=p15 lab=E2}
N 300 230 300 250 {lab=VSS}
C {devices/lab_pin.sym} 300 250 0 1 {name=p16 lab=VSS}
T {about 100 ohm emitter bias} 260 270 0 0 0.2 0.2 {}
T {w 8: 23 contacts an end for 6 mA} 260 286 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=COUT
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
N 600 170 600 150 {lab=E2}
C {devices/lab_pin.sym} 600 150 0 1 {name=p17 lab=E2}
N 600 230 600 250 {lab=OUT}
C {devices/lab_pin.sym} 600 250 0 1 {name=p18 lab=OUT}
T {7.4 pF DC block into 50 ohm} 560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CBYP1
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
N 900 170 900 150 {lab=VCCB}
C {devices/lab_pin.sym} 900 150 0 1 {name=p19 lab=VCCB}
N 900 230 900 250 {lab=DAMPV}
C {devices/lab_pin.sym} 900 250 0 1 {name=p20 lab=DAMPV}
T {bypass of the switched supply VCCB} 860 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CBYP2
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
N 1200 170 1200 150 {lab=VCCB}
C {devices/lab_pin.sym} 1200 150 0 1 {name=p21 lab=VCCB}
N 1200 230 1200 250 {lab=DAMPV}
C {devices/lab_pin.sym} 1200 250 0 1 {name=p22 lab=DAMPV}
T {second half of the VCC bypass} 1160 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 200 0 0 {name=RDAMP
w=4e-6
l=4e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1500 170 1500 150 {lab=DAMPV}
C {devices/lab_pin.sym} 1500 150 0 1 {name=p1201 lab=DAMPV}
N 1500 230 1500 250 {lab=VSS}
C {devices/lab_pin.sym} 1500 250 0 1 {name=p1202 lab=VSS}
T {about 8 ohm in series with the bypass:} 1460 270 0 0 0.2 0.2 {}
T {damps the VCCB resonance to Q near 1} 1460 286 0 0 0.2 0.2 {}
T {power-down: the header cuts Q2's collector and the divider at VCC} 0 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=SHA
l=0.45u
w=300u
ng=40
m=1
as=59.25p
ad=57p
ps=330.8u
pd=315.2u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 530 320 550 {lab=VCCB}
C {devices/lab_pin.sym} 320 550 0 1 {name=p3001 lab=VCCB}
C {devices/lab_pin.sym} 280 500 0 0 {name=p3002 lab=GB}
N 320 470 320 450 {lab=VCC}
C {devices/lab_pin.sym} 320 450 0 1 {name=p3003 lab=VCC}
N 320 500 400 500 {lab=VCC}
C {devices/lab_pin.sym} 400 500 0 1 {name=p3004 lab=VCC}
T {header, four rows of 40 fingers: Ron about} 260 570 0 0 0.2 0.2 {}
T {10 ohm; more Ron lifts S21 below the band} 260 586 0 0 0.2 0.2 {}
T {over the band. Off, Q2 sees no VCE} 260 602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=SHB
l=0.45u
w=300u
ng=40
m=1
as=59.25p
ad=57p
ps=330.8u
pd=315.2u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 830 320 850 {lab=VCCB}
C {devices/lab_pin.sym} 320 850 0 1 {name=p3051 lab=VCCB}
C {devices/lab_pin.sym} 280 800 0 0 {name=p3052 lab=GB}
N 320 770 320 750 {lab=VCC}
C {devices/lab_pin.sym} 320 750 0 1 {name=p3053 lab=VCC}
N 320 800 400 800 {lab=VCC}
C {devices/lab_pin.sym} 400 800 0 1 {name=p3054 lab=VCC}
T {second row of SHA} 260 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=PG
l=1u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 720 530 720 550 {lab=GB}
C {devices/lab_pin.sym} 720 550 0 1 {name=p3101 lab=GB}
C {devices/lab_pin.sym} 680 500 0 0 {name=p3102 lab=PDB}
N 720 470 720 450 {lab=VCC}
C {devices/lab_pin.sym} 720 450 0 1 {name=p3103 lab=VCC}
N 720 500 800 500 {lab=VCC}
C {devices/lab_pin.sym} 800 500 0 1 {name=p3104 lab=VCC}
T {on VCC, so that SH's gate reaches} 660 570 0 0 0.2 0.2 {}
T {VCC whatever VCCL is} 660 586 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 720 0 0 {name=NG
l=0.45u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 720 750 720 770 {lab=VSS}
C {devices/lab_pin.sym} 720 770 0 1 {name=p3201 lab=VSS}
C {devices/lab_pin.sym} 680 720 0 0 {name=p3202 lab=PDB}
N 720 690 720 670 {lab=GB}
C {devices/lab_pin.sym} 720 670 0 1 {name=p3203 lab=GB}
N 720 720 800 720 {lab=VSS}
C {devices/lab_pin.sym} 800 720 0 1 {name=p3204 lab=VSS}
T {turns SH on in 20 ns} 660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1100 0 0 {name=SHC
l=0.45u
w=300u
ng=40
m=1
as=59.25p
ad=57p
ps=330.8u
pd=315.2u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 1130 320 1150 {lab=VCCB}
C {devices/lab_pin.sym} 320 1150 0 1 {name=p3301 lab=VCCB}
C {devices/lab_pin.sym} 280 1100 0 0 {name=p3302 lab=GB}
N 320 1070 320 1050 {lab=VCC}
C {devices/lab_pin.sym} 320 1050 0 1 {name=p3303 lab=VCC}
N 320 1100 400 1100 {lab=VCC}
C {devices/lab_pin.sym} 400 1100 0 1 {name=p3304 lab=VCC}
T {third row of SHA} 260 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=SHD
l=0.45u
w=300u
ng=40
m=1
as=59.25p
ad=57p
ps=330.8u
pd=315.2u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 320 1430 320 1450 {lab=VCCB}
C {devices/lab_pin.sym} 320 1450 0 1 {name=p3351 lab=VCCB}
C {devices/lab_pin.sym} 280 1400 0 0 {name=p3352 lab=GB}
N 320 1370 320 1350 {lab=VCC}
C {devices/lab_pin.sym} 320 1350 0 1 {name=p3353 lab=VCC}
N 320 1400 400 1400 {lab=VCC}
C {devices/lab_pin.sym} 400 1400 0 1 {name=p3354 lab=VCC}
T {fourth row of SHA} 260 1470 0 0 0.2 0.2 {}
