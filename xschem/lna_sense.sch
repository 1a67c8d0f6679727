v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* lna_sense.sch
* Bias-sense tap from VCCL to the test pin
* ------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {lna_sense  bias-sense tap from VCCL to the test pin} 0 -160 0 0 0.4 0.4 {}
T {Keep the tap high-ohmic: the SENSE pad and its probe must not load VCCL.} 0 -80 0 0 0.25 0.25 {}
T {The tester's sense input draws no current, so the tap drops no voltage.} 0 -56 0 0 0.25 0.25 {}
T {Drawn: extraction gives the wiring, so no wire load is estimated here.} 0 -32 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VCCL}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=SENSE}
C {devices/iopin.sym} 0 80 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RTAP
w=1e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 300 -30 300 -50 {lab=VCCL}
C {devices/lab_pin.sym} 300 -50 0 1 {name=p3 lab=VCCL}
N 300 30 300 50 {lab=SENSE}
C {devices/lab_pin.sym} 300 50 0 1 {name=p4 lab=SENSE}
T {about 2.1 kohm: keeps} 260 70 0 0 0.2 0.2 {}
T {the SENSE pad off VCCL} 260 86 0 0 0.2 0.2 {}
