* ---------------------------------------------------------------------------
* larlna.spice  macro top: core, sense tap and coils
* ---------------------------------------------------------------------------
* Needs coil.spice, larlna_core.spice and the lna_sense leaf.

* ---------------------------------------------------------------------------
* Coils
* ---------------------------------------------------------------------------
* Lch 3 nH lifts the load toward 6 GHz, at the top of its budget.
* Le 0.3 nH adds the real part of the input match at the top of the band.

.subckt larlna IN OUT VCC VCCL VSS SENSE CODE0 CODE1 CODE2 CODE3
XCORE  IN OUT VCC VCCL VSS E COL LT CODE0 CODE1 CODE2 CODE3   larlna_core
XSENSE VCCL SENSE VSS                                         lna_sense
XLE    E VSS                                                  coil l=0.3n
XLCH   LT COL                                                 coil l=3n
.ends larlna
