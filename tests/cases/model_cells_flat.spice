* model_cells_flat  hand-written flat core in extracted naming, for the model
* Every passive that the model reads, one Q1 half, a dummy ladder unit and a
* few wire capacitances; a net the model does not keep goes to VSS.
.subckt larlna_core IN OUT VCC VCCL VSS E COL LT CODE0 CODE1 CODE2 CODE3 PD
X1 COL xstage_b VSS rppd l=1.5u w=1u
X2 COL LT VSS rppd l=2u w=1u
X3 ladb LT VSS rsil l=6u w=12u
X4 xbuffer_vccb xbuffer_b2 VSS rppd l=2u w=1u
X5 xbuffer_b2 VSS VSS rppd l=18u w=1u
X6 xbuffer_e2 VSS VSS rsil l=0.112m w=8u
X7 xbuffer_dampv VSS VSS rsil l=4u w=4u
X8 xtrim_dampl VSS VSS rsil l=4u w=4u
X9 xstage_b IN cap_cmim l=50u w=50u
X10 xbuffer_b2 COL cap_cmim l=16u w=16u
X11 xbuffer_e2 OUT cap_cmim l=70u w=70u
X12 xbuffer_vccb xbuffer_dampv cap_cmim l=70u w=70u
X13 xbuffer_vccb xbuffer_dampv cap_cmim l=70u w=70u
X14 VCCL xtrim_dampl cap_cmim l=70u w=70u
X15 VCCL xtrim_dampl cap_cmim l=70u w=70u
X16 COL xstage_b E VSS npn13g2 nx=8
X20 xtrim_nf ladb VSS rsil l=0.158m w=1u
X21 xtrim_nf ladb VSS rsil l=0.158m w=1u
X22 xtrim_nf ladb VSS rsil l=0.158m w=1u
X23 xtrim_nf ladb VSS rsil l=0.158m w=1u
X24 xtrim_nf ladb VSS rsil l=0.158m w=1u
X25 xtrim_nf ladb VSS rsil l=0.158m w=1u
X26 xtrim_nf ladb VSS rsil l=0.158m w=1u
X27 xtrim_nf ladb VSS rsil l=0.158m w=1u
X28 xtrim_nf ladb VSS rsil l=0.158m w=1u
X39 xtrim_nf ladb VSS rsil l=0.158m w=1u
X29 xtrim_n0 net_104_5_216 VSS rsil l=0.158m w=1u
X30 net_104_5_216 ladb VSS rsil l=0.158m w=1u
X31 xtrim_n1 ladb VSS rsil l=0.158m w=1u
X32 xtrim_n2 ladb VSS rsil l=0.158m w=1u
X33 xtrim_n2 ladb VSS rsil l=0.158m w=1u
X34 xtrim_n3 ladb VSS rsil l=0.158m w=1u
X35 xtrim_n3 ladb VSS rsil l=0.158m w=1u
X36 xtrim_n3 ladb VSS rsil l=0.158m w=1u
X37 xtrim_n3 ladb VSS rsil l=0.158m w=1u
X38 VSS VSS VSS rsil l=0.158m w=1u
Cw0 COL E 1.2e-14
Cw1 COL VSS 2.5e-14
Cw2 IN net_53_2_17_01 6e-18
Cw3 E COL 1e-15
Cw4 VCCL VSS 3.78e-14
Cw5 net_88_5_216_35 net_90_5_216_35 1.9e-15
.ends larlna_core

.subckt lna_sense VCCL SENSE VSS
XRTAP VCCL SENSE VSS rppd w=1e-6 l=8e-6 m=1 b=0
XWSENSE SENSE VSS cparasitic C=10f
.ends
