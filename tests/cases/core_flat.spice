* larlna_core, extracted by Magic
.subckt larlna_core IN OUT VCC VCCL VSS E COL LT CODE0 CODE1 CODE2 CODE3 PD
X0 xtrim_n2 ladb VSS rsil l=0.158m w=1u
X12 COL xstage_b E VSS npn13g2 nx=8
X7 COL xstage_b E VSS npn13g2 nx=8
XBUFFER_XQ2 xbuffer_vccb xbuffer_b2 xbuffer_e2 VSS npn13g2 nx=6
C0 COL VSS 12f
.ends
