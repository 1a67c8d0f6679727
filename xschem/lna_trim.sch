v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* lna_trim.sch
* Four-bit switched resistor ladder from VCCL to LADB
* ------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lna_trim  four-bit load trim: switched rsil ladder, VCCL to LADB} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VCCL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=LADB}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VCC}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=GND}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=CODE0}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=CODE1}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=CODE2}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=CODE3}
C {sg13g2_pr/rsil.sym} 300 220 0 0 {name=RFIX
w=4e-6
l=64e-6
model=rsil
body=GND
spiceprefix=X
b=0
m=1}
N 300 190 300 170 {lab=VCCL}
C {devices/lab_pin.sym} 300 170 0 1 {name=p9 lab=VCCL}
N 300 250 300 270 {lab=LADB}
C {devices/lab_pin.sym} 300 270 0 1 {name=p10 lab=LADB}
T {fixed branch, about 114 ohm} 260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 220 0 0 {name=R0
w=1e-6
l=278e-6
model=rsil
body=GND
spiceprefix=X
b=0
m=1}
N 600 190 600 170 {lab=N0}
C {devices/lab_pin.sym} 600 170 0 1 {name=p11 lab=N0}
N 600 250 600 270 {lab=LADB}
C {devices/lab_pin.sym} 600 270 0 1 {name=p12 lab=LADB}
T {bit 0 branch, 8 units} 560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 220 0 0 {name=R1
w=1e-6
l=139e-6
model=rsil
body=GND
spiceprefix=X
b=0
m=1}
N 900 190 900 170 {lab=N1}
C {devices/lab_pin.sym} 900 170 0 1 {name=p13 lab=N1}
N 900 250 900 270 {lab=LADB}
C {devices/lab_pin.sym} 900 270 0 1 {name=p14 lab=LADB}
T {bit 1 branch, 4 units} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 220 0 0 {name=R2
w=2e-6
l=139e-6
model=rsil
body=GND
spiceprefix=X
b=0
m=1}
N 1200 190 1200 170 {lab=N2}
C {devices/lab_pin.sym} 1200 170 0 1 {name=p15 lab=N2}
N 1200 250 1200 270 {lab=LADB}
C {devices/lab_pin.sym} 1200 270 0 1 {name=p16 lab=LADB}
T {bit 2 branch, 2 units} 1160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 220 0 0 {name=R3
w=4e-6
l=139e-6
model=rsil
body=GND
spiceprefix=X
b=0
m=1}
N 1500 190 1500 170 {lab=N3}
C {devices/lab_pin.sym} 1500 170 0 1 {name=p17 lab=N3}
N 1500 250 1500 270 {lab=LADB}
C {devices/lab_pin.sym} 1500 270 0 1 {name=p18 lab=LADB}
T {bit 3 branch, about 250 ohm} 1460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=S0
l=0.45u
w=75u
ng=10
m=1
as=16.5p
ad=14.25p
ps=94.4u
pd=78.8u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 30 620 50 {lab=N0}
C {devices/lab_pin.sym} 620 50 0 1 {name=p19 lab=N0}
C {devices/lab_pin.sym} 580 0 0 0 {name=p20 lab=G0}
N 620 -30 620 -50 {lab=VCCL}
C {devices/lab_pin.sym} 620 -50 0 1 {name=p21 lab=VCCL}
N 620 0 700 0 {lab=VCCL}
C {devices/lab_pin.sym} 700 0 0 1 {name=p22 lab=VCCL}
T {switch at the rail end:} 560 70 0 0 0.2 0.2 {}
T {its capacitance stays off LADB} 560 86 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=S1
l=0.45u
w=150u
ng=20
m=1
as=30.75p
ad=28.5p
ps=173.2u
pd=157.6u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 30 920 50 {lab=N1}
C {devices/lab_pin.sym} 920 50 0 1 {name=p23 lab=N1}
C {devices/lab_pin.sym} 880 0 0 0 {name=p24 lab=G1}
N 920 -30 920 -50 {lab=VCCL}
C {devices/lab_pin.sym} 920 -50 0 1 {name=p25 lab=VCCL}
N 920 0 1000 0 {lab=VCCL}
C {devices/lab_pin.sym} 1000 0 0 1 {name=p26 lab=VCCL}
T {scaled with its branch} 860 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=S2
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
N 1220 30 1220 50 {lab=N2}
C {devices/lab_pin.sym} 1220 50 0 1 {name=p27 lab=N2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p28 lab=G2}
N 1220 -30 1220 -50 {lab=VCCL}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=p29 lab=VCCL}
N 1220 0 1300 0 {lab=VCCL}
C {devices/lab_pin.sym} 1300 0 0 1 {name=p30 lab=VCCL}
T {scaled with its branch} 1160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=S3
l=0.45u
w=600u
ng=80
m=1
as=116.2p
ad=114p
ps=646u
pd=630.4u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 30 1520 50 {lab=N3}
C {devices/lab_pin.sym} 1520 50 0 1 {name=p31 lab=N3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=p32 lab=G3}
N 1520 -30 1520 -50 {lab=VCCL}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=p33 lab=VCCL}
N 1520 0 1600 0 {lab=VCCL}
C {devices/lab_pin.sym} 1600 0 0 1 {name=p34 lab=VCCL}
T {Ron about 7 % of its branch} 1460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 440 0 0 {name=P0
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
N 620 470 620 490 {lab=G0}
C {devices/lab_pin.sym} 620 490 0 1 {name=p35 lab=G0}
C {devices/lab_pin.sym} 580 440 0 0 {name=p36 lab=CODE0}
N 620 410 620 390 {lab=VCC}
C {devices/lab_pin.sym} 620 390 0 1 {name=p37 lab=VCC}
N 620 440 700 440 {lab=VCC}
C {devices/lab_pin.sym} 700 440 0 1 {name=p38 lab=VCC}
T {weak: low current} 560 510 0 0 0.2 0.2 {}
T {at a 1.08 V input} 560 526 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 660 0 0 {name=N0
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
N 620 630 620 610 {lab=G0}
C {devices/lab_pin.sym} 620 610 0 1 {name=p39 lab=G0}
C {devices/lab_pin.sym} 580 660 0 0 {name=p40 lab=CODE0}
N 620 690 620 710 {lab=GND}
C {devices/lab_pin.sym} 620 710 0 1 {name=p41 lab=GND}
N 620 660 700 660 {lab=GND}
C {devices/lab_pin.sym} 700 660 0 1 {name=p42 lab=GND}
T {small: static code,} 560 730 0 0 0.2 0.2 {}
T {no speed needed} 560 746 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 440 0 0 {name=P1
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
N 920 470 920 490 {lab=G1}
C {devices/lab_pin.sym} 920 490 0 1 {name=p43 lab=G1}
C {devices/lab_pin.sym} 880 440 0 0 {name=p44 lab=CODE1}
N 920 410 920 390 {lab=VCC}
C {devices/lab_pin.sym} 920 390 0 1 {name=p45 lab=VCC}
N 920 440 1000 440 {lab=VCC}
C {devices/lab_pin.sym} 1000 440 0 1 {name=p46 lab=VCC}
T {same as P0} 860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 660 0 0 {name=N1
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
N 920 630 920 610 {lab=G1}
C {devices/lab_pin.sym} 920 610 0 1 {name=p47 lab=G1}
C {devices/lab_pin.sym} 880 660 0 0 {name=p48 lab=CODE1}
N 920 690 920 710 {lab=GND}
C {devices/lab_pin.sym} 920 710 0 1 {name=p49 lab=GND}
N 920 660 1000 660 {lab=GND}
C {devices/lab_pin.sym} 1000 660 0 1 {name=p50 lab=GND}
T {same as N0} 860 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 440 0 0 {name=P2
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
N 1220 470 1220 490 {lab=G2}
C {devices/lab_pin.sym} 1220 490 0 1 {name=p51 lab=G2}
C {devices/lab_pin.sym} 1180 440 0 0 {name=p52 lab=CODE2}
N 1220 410 1220 390 {lab=VCC}
C {devices/lab_pin.sym} 1220 390 0 1 {name=p53 lab=VCC}
N 1220 440 1300 440 {lab=VCC}
C {devices/lab_pin.sym} 1300 440 0 1 {name=p54 lab=VCC}
T {same as P0} 1160 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 660 0 0 {name=N2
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
N 1220 630 1220 610 {lab=G2}
C {devices/lab_pin.sym} 1220 610 0 1 {name=p55 lab=G2}
C {devices/lab_pin.sym} 1180 660 0 0 {name=p56 lab=CODE2}
N 1220 690 1220 710 {lab=GND}
C {devices/lab_pin.sym} 1220 710 0 1 {name=p57 lab=GND}
N 1220 660 1300 660 {lab=GND}
C {devices/lab_pin.sym} 1300 660 0 1 {name=p58 lab=GND}
T {same as N0} 1160 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 440 0 0 {name=P3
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
N 1520 470 1520 490 {lab=G3}
C {devices/lab_pin.sym} 1520 490 0 1 {name=p59 lab=G3}
C {devices/lab_pin.sym} 1480 440 0 0 {name=p60 lab=CODE3}
N 1520 410 1520 390 {lab=VCC}
C {devices/lab_pin.sym} 1520 390 0 1 {name=p61 lab=VCC}
N 1520 440 1600 440 {lab=VCC}
C {devices/lab_pin.sym} 1600 440 0 1 {name=p62 lab=VCC}
T {same as P0} 1460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 660 0 0 {name=N3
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
N 1520 630 1520 610 {lab=G3}
C {devices/lab_pin.sym} 1520 610 0 1 {name=p63 lab=G3}
C {devices/lab_pin.sym} 1480 660 0 0 {name=p64 lab=CODE3}
N 1520 690 1520 710 {lab=GND}
C {devices/lab_pin.sym} 1520 710 0 1 {name=p65 lab=GND}
N 1520 660 1600 660 {lab=GND}
C {devices/lab_pin.sym} 1600 660 0 1 {name=p66 lab=GND}
T {same as N0} 1460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 880 0 0 {name=CBYP1
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
N 300 850 300 830 {lab=VCCL}
C {devices/lab_pin.sym} 300 830 0 1 {name=p67 lab=VCCL}
N 300 910 300 930 {lab=GND}
C {devices/lab_pin.sym} 300 930 0 1 {name=p68 lab=GND}
T {VCCL bypass against} 260 950 0 0 0.2 0.2 {}
T {its own bond wire} 260 966 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=CBYP2
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
N 300 1070 300 1050 {lab=VCCL}
C {devices/lab_pin.sym} 300 1050 0 1 {name=p69 lab=VCCL}
N 300 1130 300 1150 {lab=GND}
C {devices/lab_pin.sym} 300 1150 0 1 {name=p70 lab=GND}
T {second half of the VCCL bypass} 260 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 440 0 0 {name=WLADB
model=cparasitic
C=40f
spiceprefix=X}
N 300 410 300 390 {lab=LADB}
C {devices/lab_pin.sym} 300 390 0 1 {name=p71 lab=LADB}
N 300 470 300 490 {lab=GND}
C {devices/lab_pin.sym} 300 490 0 1 {name=p72 lab=GND}
T {ladder wiring to four branches} 260 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 880 0 0 {name=WN0
model=cparasitic
C=5f
spiceprefix=X}
N 600 850 600 830 {lab=N0}
C {devices/lab_pin.sym} 600 830 0 1 {name=p73 lab=N0}
N 600 910 600 930 {lab=GND}
C {devices/lab_pin.sym} 600 930 0 1 {name=p74 lab=GND}
T {bit 0 switch-to-branch wiring} 560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 880 0 0 {name=WN1
model=cparasitic
C=5f
spiceprefix=X}
N 900 850 900 830 {lab=N1}
C {devices/lab_pin.sym} 900 830 0 1 {name=p75 lab=N1}
N 900 910 900 930 {lab=GND}
C {devices/lab_pin.sym} 900 930 0 1 {name=p76 lab=GND}
T {bit 1 switch-to-branch wiring} 860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 880 0 0 {name=WN2
model=cparasitic
C=5f
spiceprefix=X}
N 1200 850 1200 830 {lab=N2}
C {devices/lab_pin.sym} 1200 830 0 1 {name=p77 lab=N2}
N 1200 910 1200 930 {lab=GND}
C {devices/lab_pin.sym} 1200 930 0 1 {name=p78 lab=GND}
T {bit 2 switch-to-branch wiring} 1160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 880 0 0 {name=WN3
model=cparasitic
C=5f
spiceprefix=X}
N 1500 850 1500 830 {lab=N3}
C {devices/lab_pin.sym} 1500 830 0 1 {name=p79 lab=N3}
N 1500 910 1500 930 {lab=GND}
C {devices/lab_pin.sym} 1500 930 0 1 {name=p80 lab=GND}
T {bit 3 switch-to-branch wiring} 1460 950 0 0 0.2 0.2 {}
