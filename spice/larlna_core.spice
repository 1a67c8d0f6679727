* ---------------------------------------------------------------------------
* larlna_core.spice  drawn core: gain stage, buffer and trim ladder
* ---------------------------------------------------------------------------
* Leaves come from the xschem netlists (lna_stage, lna_buffer, lna_trim).

.subckt larlna_core IN OUT VCC VCCL VSS E COL LT CODE0 CODE1 CODE2 CODE3 PD
XSTAGE  IN COL LT E LADB VSS                              lna_stage
XBUFFER COL OUT VCC VSS PDB                               lna_buffer
XTRIM   VCCL LADB VSS CODE0 CODE1 CODE2 CODE3 PD PDB      lna_trim
.ends larlna_core
