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
T {lna_trim  four-bit load trim with power-down: switched rsil ladder, VCCL to LADB} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VCCL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=LADB}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=CODE0}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=CODE1}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=CODE2}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=CODE3}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=PD}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=PDB}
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
T {inverters on VCCL, well and all: with VCC off the gates still follow the code} 560 340 0 0 0.25 0.25 {}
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
N 620 410 620 390 {lab=VCCL}
C {devices/lab_pin.sym} 620 390 0 1 {name=p37 lab=VCCL}
N 620 440 700 440 {lab=VCCL}
C {devices/lab_pin.sym} 700 440 0 1 {name=p38 lab=VCCL}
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
N 620 690 620 710 {lab=FOOT}
C {devices/lab_pin.sym} 620 710 0 1 {name=p41 lab=FOOT}
N 620 660 700 660 {lab=VSS}
C {devices/lab_pin.sym} 700 660 0 1 {name=p42 lab=VSS}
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
N 920 410 920 390 {lab=VCCL}
C {devices/lab_pin.sym} 920 390 0 1 {name=p45 lab=VCCL}
N 920 440 1000 440 {lab=VCCL}
C {devices/lab_pin.sym} 1000 440 0 1 {name=p46 lab=VCCL}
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
N 920 690 920 710 {lab=FOOT}
C {devices/lab_pin.sym} 920 710 0 1 {name=p49 lab=FOOT}
N 920 660 1000 660 {lab=VSS}
C {devices/lab_pin.sym} 1000 660 0 1 {name=p50 lab=VSS}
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
N 1220 410 1220 390 {lab=VCCL}
C {devices/lab_pin.sym} 1220 390 0 1 {name=p53 lab=VCCL}
N 1220 440 1300 440 {lab=VCCL}
C {devices/lab_pin.sym} 1300 440 0 1 {name=p54 lab=VCCL}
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
N 1220 690 1220 710 {lab=FOOT}
C {devices/lab_pin.sym} 1220 710 0 1 {name=p57 lab=FOOT}
N 1220 660 1300 660 {lab=VSS}
C {devices/lab_pin.sym} 1300 660 0 1 {name=p58 lab=VSS}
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
N 1520 410 1520 390 {lab=VCCL}
C {devices/lab_pin.sym} 1520 390 0 1 {name=p61 lab=VCCL}
N 1520 440 1600 440 {lab=VCCL}
C {devices/lab_pin.sym} 1600 440 0 1 {name=p62 lab=VCCL}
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
N 1520 690 1520 710 {lab=FOOT}
C {devices/lab_pin.sym} 1520 710 0 1 {name=p65 lab=FOOT}
N 1520 660 1600 660 {lab=VSS}
C {devices/lab_pin.sym} 1600 660 0 1 {name=p66 lab=VSS}
T {same as N0} 1460 730 0 0 0.2 0.2 {}
T {open CODE reads 0: the ladder sits at code 0, its least current} 560 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=PD0
l=10u
w=0.3u
ng=1
m=1
as=0.1p
ad=0.1p
ps=1.28u
pd=1.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 1370 620 1350 {lab=CODE0}
C {devices/lab_pin.sym} 620 1350 0 1 {name=p1301 lab=CODE0}
C {devices/lab_pin.sym} 580 1400 0 0 {name=p1302 lab=VCCL}
N 620 1430 620 1450 {lab=VSS}
C {devices/lab_pin.sym} 620 1450 0 1 {name=p1303 lab=VSS}
N 620 1400 700 1400 {lab=VSS}
C {devices/lab_pin.sym} 700 1400 0 1 {name=p1304 lab=VSS}
T {l 10 um: a driven CODE loses 1.9 uA at most (fast_cold)} 560 1470 0 0 0.2 0.2 {}
T {no longer: a 10 ns VCCL ramp couples its gate into an open CODE} 560 1486 0 0 0.2 0.2 {}
T {w 0.3 um, the least hv width: 0.45 Mohm holds an open CODE low} 560 1502 0 0 0.2 0.2 {}
T {gate on VCCL: off, and no load, while VCCL is down} 560 1518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=PD1
l=10u
w=0.3u
ng=1
m=1
as=0.1p
ad=0.1p
ps=1.28u
pd=1.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 1370 920 1350 {lab=CODE1}
C {devices/lab_pin.sym} 920 1350 0 1 {name=p1305 lab=CODE1}
C {devices/lab_pin.sym} 880 1400 0 0 {name=p1306 lab=VCCL}
N 920 1430 920 1450 {lab=VSS}
C {devices/lab_pin.sym} 920 1450 0 1 {name=p1307 lab=VSS}
N 920 1400 1000 1400 {lab=VSS}
C {devices/lab_pin.sym} 1000 1400 0 1 {name=p1308 lab=VSS}
T {same as PD0} 860 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=PD2
l=10u
w=0.3u
ng=1
m=1
as=0.1p
ad=0.1p
ps=1.28u
pd=1.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 1370 1220 1350 {lab=CODE2}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=p1309 lab=CODE2}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=p1310 lab=VCCL}
N 1220 1430 1220 1450 {lab=VSS}
C {devices/lab_pin.sym} 1220 1450 0 1 {name=p1311 lab=VSS}
N 1220 1400 1300 1400 {lab=VSS}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=p1312 lab=VSS}
T {same as PD0} 1160 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1400 0 0 {name=PD3
l=10u
w=0.3u
ng=1
m=1
as=0.1p
ad=0.1p
ps=1.28u
pd=1.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 1370 1520 1350 {lab=CODE3}
C {devices/lab_pin.sym} 1520 1350 0 1 {name=p1313 lab=CODE3}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=p1314 lab=VCCL}
N 1520 1430 1520 1450 {lab=VSS}
C {devices/lab_pin.sym} 1520 1450 0 1 {name=p1315 lab=VSS}
N 1520 1400 1600 1400 {lab=VSS}
C {devices/lab_pin.sym} 1600 1400 0 1 {name=p1316 lab=VSS}
T {same as PD0} 1460 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 880 0 0 {name=CBYP1
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
N 300 850 300 830 {lab=VCCL}
C {devices/lab_pin.sym} 300 830 0 1 {name=p67 lab=VCCL}
N 300 910 300 930 {lab=DAMPL}
C {devices/lab_pin.sym} 300 930 0 1 {name=p68 lab=DAMPL}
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
N 300 1130 300 1150 {lab=DAMPL}
C {devices/lab_pin.sym} 300 1150 0 1 {name=p70 lab=DAMPL}
T {second half of the VCCL bypass} 260 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 2000 0 0 {name=RFIX1
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 300 1970 300 1950 {lab=NF}
C {devices/lab_pin.sym} 300 1950 0 1 {name=p1003 lab=NF}
N 300 2030 300 2050 {lab=LADB}
C {devices/lab_pin.sym} 300 2050 0 1 {name=p1004 lab=LADB}
T {fixed branch: 10 units, NF to LADB} 260 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 450 2000 0 0 {name=RFIX2
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 450 1970 450 1950 {lab=NF}
C {devices/lab_pin.sym} 450 1950 0 1 {name=p1005 lab=NF}
N 450 2030 450 2050 {lab=LADB}
C {devices/lab_pin.sym} 450 2050 0 1 {name=p1006 lab=LADB}
C {sg13g2_pr/rsil.sym} 600 2000 0 0 {name=RFIX3
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 600 1970 600 1950 {lab=NF}
C {devices/lab_pin.sym} 600 1950 0 1 {name=p1007 lab=NF}
N 600 2030 600 2050 {lab=LADB}
C {devices/lab_pin.sym} 600 2050 0 1 {name=p1008 lab=LADB}
C {sg13g2_pr/rsil.sym} 750 2000 0 0 {name=RFIX4
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 750 1970 750 1950 {lab=NF}
C {devices/lab_pin.sym} 750 1950 0 1 {name=p1009 lab=NF}
N 750 2030 750 2050 {lab=LADB}
C {devices/lab_pin.sym} 750 2050 0 1 {name=p1010 lab=LADB}
C {sg13g2_pr/rsil.sym} 900 2000 0 0 {name=RFIX5
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 900 1970 900 1950 {lab=NF}
C {devices/lab_pin.sym} 900 1950 0 1 {name=p1011 lab=NF}
N 900 2030 900 2050 {lab=LADB}
C {devices/lab_pin.sym} 900 2050 0 1 {name=p1012 lab=LADB}
C {sg13g2_pr/rsil.sym} 1050 2000 0 0 {name=RFIX6
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1050 1970 1050 1950 {lab=NF}
C {devices/lab_pin.sym} 1050 1950 0 1 {name=p1013 lab=NF}
N 1050 2030 1050 2050 {lab=LADB}
C {devices/lab_pin.sym} 1050 2050 0 1 {name=p1014 lab=LADB}
C {sg13g2_pr/rsil.sym} 1200 2000 0 0 {name=RFIX7
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1200 1970 1200 1950 {lab=NF}
C {devices/lab_pin.sym} 1200 1950 0 1 {name=p1015 lab=NF}
N 1200 2030 1200 2050 {lab=LADB}
C {devices/lab_pin.sym} 1200 2050 0 1 {name=p1016 lab=LADB}
C {sg13g2_pr/rsil.sym} 1350 2000 0 0 {name=RFIX8
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1350 1970 1350 1950 {lab=NF}
C {devices/lab_pin.sym} 1350 1950 0 1 {name=p1017 lab=NF}
N 1350 2030 1350 2050 {lab=LADB}
C {devices/lab_pin.sym} 1350 2050 0 1 {name=p1018 lab=LADB}
C {sg13g2_pr/rsil.sym} 1500 2000 0 0 {name=RFIX9
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1500 1970 1500 1950 {lab=NF}
C {devices/lab_pin.sym} 1500 1950 0 1 {name=p1019 lab=NF}
N 1500 2030 1500 2050 {lab=LADB}
C {devices/lab_pin.sym} 1500 2050 0 1 {name=p1020 lab=LADB}
C {sg13g2_pr/rsil.sym} 1650 2000 0 0 {name=RFIX10
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1650 1970 1650 1950 {lab=NF}
C {devices/lab_pin.sym} 1650 1950 0 1 {name=p1021 lab=NF}
N 1650 2030 1650 2050 {lab=LADB}
C {devices/lab_pin.sym} 1650 2050 0 1 {name=p1022 lab=LADB}
C {sg13g2_pr/rsil.sym} 300 2300 0 0 {name=R0A
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 300 2270 300 2250 {lab=N0}
C {devices/lab_pin.sym} 300 2250 0 1 {name=p1021 lab=N0}
N 300 2330 300 2350 {lab=N0MID}
C {devices/lab_pin.sym} 300 2350 0 1 {name=p1022 lab=N0MID}
T {bit 0: 2 units in series} 260 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 450 2300 0 0 {name=R0B
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 450 2270 450 2250 {lab=N0MID}
C {devices/lab_pin.sym} 450 2250 0 1 {name=p1023 lab=N0MID}
N 450 2330 450 2350 {lab=LADB}
C {devices/lab_pin.sym} 450 2350 0 1 {name=p1024 lab=LADB}
C {sg13g2_pr/rsil.sym} 600 2300 0 0 {name=R1
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 600 2270 600 2250 {lab=N1}
C {devices/lab_pin.sym} 600 2250 0 1 {name=p1025 lab=N1}
N 600 2330 600 2350 {lab=LADB}
C {devices/lab_pin.sym} 600 2350 0 1 {name=p1026 lab=LADB}
T {bit 1: 1 unit} 560 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 750 2300 0 0 {name=R2A
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 750 2270 750 2250 {lab=N2}
C {devices/lab_pin.sym} 750 2250 0 1 {name=p1027 lab=N2}
N 750 2330 750 2350 {lab=LADB}
C {devices/lab_pin.sym} 750 2350 0 1 {name=p1028 lab=LADB}
T {bit 2: 2 units} 710 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 2300 0 0 {name=R2B
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 900 2270 900 2250 {lab=N2}
C {devices/lab_pin.sym} 900 2250 0 1 {name=p1029 lab=N2}
N 900 2330 900 2350 {lab=LADB}
C {devices/lab_pin.sym} 900 2350 0 1 {name=p1030 lab=LADB}
C {sg13g2_pr/rsil.sym} 1050 2300 0 0 {name=R3A
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1050 2270 1050 2250 {lab=N3}
C {devices/lab_pin.sym} 1050 2250 0 1 {name=p1031 lab=N3}
N 1050 2330 1050 2350 {lab=LADB}
C {devices/lab_pin.sym} 1050 2350 0 1 {name=p1032 lab=LADB}
T {bit 3: 4 units} 1010 2370 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 2300 0 0 {name=R3B
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1200 2270 1200 2250 {lab=N3}
C {devices/lab_pin.sym} 1200 2250 0 1 {name=p1033 lab=N3}
N 1200 2330 1200 2350 {lab=LADB}
C {devices/lab_pin.sym} 1200 2350 0 1 {name=p1034 lab=LADB}
C {sg13g2_pr/rsil.sym} 1350 2300 0 0 {name=R3C
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1350 2270 1350 2250 {lab=N3}
C {devices/lab_pin.sym} 1350 2250 0 1 {name=p1035 lab=N3}
N 1350 2330 1350 2350 {lab=LADB}
C {devices/lab_pin.sym} 1350 2350 0 1 {name=p1036 lab=LADB}
C {sg13g2_pr/rsil.sym} 1500 2300 0 0 {name=R3D
w=1e-6
l=158e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1500 2270 1500 2250 {lab=N3}
C {devices/lab_pin.sym} 1500 2250 0 1 {name=p1037 lab=N3}
N 1500 2330 1500 2350 {lab=LADB}
C {devices/lab_pin.sym} 1500 2350 0 1 {name=p1038 lab=LADB}
T {unit: rsil 1 x 158 um, about 970 ohm, 3 contacts an end (0.9 mA)} 300 1880 0 0 0.25 0.25 {}
T {fixed 10 units: 30 contacts an end for the fixed branch's share} 300 1910 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1800 880 0 0 {name=RDAMP
w=4e-6
l=4e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 1800 850 1800 830 {lab=DAMPL}
C {devices/lab_pin.sym} 1800 830 0 1 {name=p1201 lab=DAMPL}
N 1800 910 1800 930 {lab=VSS}
C {devices/lab_pin.sym} 1800 930 0 1 {name=p1202 lab=VSS}
T {about 8 ohm in series with the bypass:} 1760 950 0 0 0.2 0.2 {}
T {damps the VCCL wire resonance to Q near 1} 1760 966 0 0 0.2 0.2 {}
T {fixed-branch switch: two rows of 80 fingers, 1200 um in all} 1800 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=SFA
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
N 1820 30 1820 50 {lab=NF}
C {devices/lab_pin.sym} 1820 50 0 1 {name=p2001 lab=NF}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p2002 lab=GF}
N 1820 -30 1820 -50 {lab=VCCL}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=p2003 lab=VCCL}
N 1820 0 1900 0 {lab=VCCL}
C {devices/lab_pin.sym} 1900 0 0 1 {name=p2004 lab=VCCL}
T {Ron about 8 % of the fixed branch,} 1760 70 0 0 0.2 0.2 {}
T {inside the trim table; off in power-down} 1760 86 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=SFB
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
N 2120 30 2120 50 {lab=NF}
C {devices/lab_pin.sym} 2120 50 0 1 {name=p2005 lab=NF}
C {devices/lab_pin.sym} 2080 0 0 0 {name=p2006 lab=GF}
N 2120 -30 2120 -50 {lab=VCCL}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=p2007 lab=VCCL}
N 2120 0 2200 0 {lab=VCCL}
C {devices/lab_pin.sym} 2200 0 0 1 {name=p2008 lab=VCCL}
T {second row of SFA} 2060 70 0 0 0.2 0.2 {}
T {power-down input: open PD reads 0, the part runs} 1800 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 440 0 0 {name=PULLPD
l=10u
w=0.3u
ng=1
m=1
as=0.1p
ad=0.1p
ps=1.28u
pd=1.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1820 470 1820 490 {lab=VSS}
C {devices/lab_pin.sym} 1820 490 0 1 {name=p2009 lab=VSS}
C {devices/lab_pin.sym} 1780 440 0 0 {name=p2010 lab=VCCL}
N 1820 410 1820 390 {lab=PD}
C {devices/lab_pin.sym} 1820 390 0 1 {name=p2011 lab=PD}
N 1820 440 1900 440 {lab=VSS}
C {devices/lab_pin.sym} 1900 440 0 1 {name=p2012 lab=VSS}
T {as PD0: 0.45 Mohm holds an open PD low} 1760 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 440 0 0 {name=PA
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
N 2120 470 2120 490 {lab=PDB}
C {devices/lab_pin.sym} 2120 490 0 1 {name=p2013 lab=PDB}
C {devices/lab_pin.sym} 2080 440 0 0 {name=p2014 lab=PD}
N 2120 410 2120 390 {lab=VCCL}
C {devices/lab_pin.sym} 2120 390 0 1 {name=p2015 lab=VCCL}
N 2120 440 2200 440 {lab=VCCL}
C {devices/lab_pin.sym} 2200 440 0 1 {name=p2016 lab=VCCL}
T {as P0: weak, low current} 2060 510 0 0 0.2 0.2 {}
T {at a 1.08 V input} 2060 526 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 660 0 0 {name=NA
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
N 2120 690 2120 710 {lab=VSS}
C {devices/lab_pin.sym} 2120 710 0 1 {name=p2017 lab=VSS}
C {devices/lab_pin.sym} 2080 660 0 0 {name=p2018 lab=PD}
N 2120 630 2120 610 {lab=PDB}
C {devices/lab_pin.sym} 2120 610 0 1 {name=p2019 lab=PDB}
N 2120 660 2200 660 {lab=VSS}
C {devices/lab_pin.sym} 2200 660 0 1 {name=p2020 lab=VSS}
T {as N0} 2060 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 440 0 0 {name=PB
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
N 2420 470 2420 490 {lab=GF}
C {devices/lab_pin.sym} 2420 490 0 1 {name=p2021 lab=GF}
C {devices/lab_pin.sym} 2380 440 0 0 {name=p2022 lab=PDB}
N 2420 410 2420 390 {lab=VCCL}
C {devices/lab_pin.sym} 2420 390 0 1 {name=p2023 lab=VCCL}
N 2420 440 2500 440 {lab=VCCL}
C {devices/lab_pin.sym} 2500 440 0 1 {name=p2024 lab=VCCL}
T {turns SFA and SFB off:} 2360 510 0 0 0.2 0.2 {}
T {slow, no speed needed} 2360 526 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 660 0 0 {name=NB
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
N 2420 690 2420 710 {lab=VSS}
C {devices/lab_pin.sym} 2420 710 0 1 {name=p2025 lab=VSS}
C {devices/lab_pin.sym} 2380 660 0 0 {name=p2026 lab=PDB}
N 2420 630 2420 610 {lab=GF}
C {devices/lab_pin.sym} 2420 610 0 1 {name=p2027 lab=GF}
N 2420 660 2500 660 {lab=VSS}
C {devices/lab_pin.sym} 2500 660 0 1 {name=p2028 lab=VSS}
T {turns them on in 20 ns} 2360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 660 0 0 {name=NFOOT
l=0.45u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2720 690 2720 710 {lab=VSS}
C {devices/lab_pin.sym} 2720 710 0 1 {name=p2029 lab=VSS}
C {devices/lab_pin.sym} 2680 660 0 0 {name=p2030 lab=PDB}
N 2720 630 2720 610 {lab=FOOT}
C {devices/lab_pin.sym} 2720 610 0 1 {name=p2031 lab=FOOT}
N 2720 660 2800 660 {lab=VSS}
C {devices/lab_pin.sym} 2800 660 0 1 {name=p2032 lab=VSS}
T {footer of the CODE inverters:} 2660 730 0 0 0.2 0.2 {}
T {off in power-down, no path from G to VSS} 2660 746 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 440 0 0 {name=PU0
l=0.45u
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
N 3020 470 3020 490 {lab=G0}
C {devices/lab_pin.sym} 3020 490 0 1 {name=p2033 lab=G0}
C {devices/lab_pin.sym} 2980 440 0 0 {name=p2034 lab=PDB}
N 3020 410 3020 390 {lab=VCCL}
C {devices/lab_pin.sym} 3020 390 0 1 {name=p2035 lab=VCCL}
N 3020 440 3100 440 {lab=VCCL}
C {devices/lab_pin.sym} 3100 440 0 1 {name=p2036 lab=VCCL}
T {holds G0 at VCCL in power-down} 2960 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 440 0 0 {name=PU1
l=0.45u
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
N 3320 470 3320 490 {lab=G1}
C {devices/lab_pin.sym} 3320 490 0 1 {name=p2037 lab=G1}
C {devices/lab_pin.sym} 3280 440 0 0 {name=p2038 lab=PDB}
N 3320 410 3320 390 {lab=VCCL}
C {devices/lab_pin.sym} 3320 390 0 1 {name=p2039 lab=VCCL}
N 3320 440 3400 440 {lab=VCCL}
C {devices/lab_pin.sym} 3400 440 0 1 {name=p2040 lab=VCCL}
T {holds G1 at VCCL in power-down} 3260 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 440 0 0 {name=PU2
l=0.45u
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
N 3620 470 3620 490 {lab=G2}
C {devices/lab_pin.sym} 3620 490 0 1 {name=p2041 lab=G2}
C {devices/lab_pin.sym} 3580 440 0 0 {name=p2042 lab=PDB}
N 3620 410 3620 390 {lab=VCCL}
C {devices/lab_pin.sym} 3620 390 0 1 {name=p2043 lab=VCCL}
N 3620 440 3700 440 {lab=VCCL}
C {devices/lab_pin.sym} 3700 440 0 1 {name=p2044 lab=VCCL}
T {holds G2 at VCCL in power-down} 3560 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 440 0 0 {name=PU3
l=0.45u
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
N 3920 470 3920 490 {lab=G3}
C {devices/lab_pin.sym} 3920 490 0 1 {name=p2045 lab=G3}
C {devices/lab_pin.sym} 3880 440 0 0 {name=p2046 lab=PDB}
N 3920 410 3920 390 {lab=VCCL}
C {devices/lab_pin.sym} 3920 390 0 1 {name=p2047 lab=VCCL}
N 3920 440 4000 440 {lab=VCCL}
C {devices/lab_pin.sym} 4000 440 0 1 {name=p2048 lab=VCCL}
T {holds G3 at VCCL in power-down} 3860 510 0 0 0.2 0.2 {}
