.subckt lna_stage IN COL LT E LADB VSS
XQ1A COL B E VSS npn13G2 Nx=8
XQ1B COL B E VSS npn13G2 Nx=8
.ends
.subckt larlna_core IN OUT VCC VCCL VSS E COL LT CODE0 CODE1 CODE2 CODE3 PD
XSTAGE  IN COL LT E LADB VSS                              lna_stage
XBUFFER COL OUT VCC VSS PDB                               lna_buffer
.ends larlna_core
