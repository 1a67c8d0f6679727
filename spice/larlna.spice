* ---------------------------------------------------------------------------
* larlna.spice  macro top: core, sense tap and coils
* ---------------------------------------------------------------------------
* Needs coil.spice, larlna_core.spice and the lna_sense leaf.

* ---------------------------------------------------------------------------
* Coils
* ---------------------------------------------------------------------------
* Lch 2.5 nH lifts the load toward 6 GHz and stays under the 3 nH budget.
* Le 0.3 nH adds the real part of the input match at the top of the band.

.subckt larlna IN OUT VCC VCCL GND SENSE CODE0 CODE1 CODE2 CODE3
XCORE  IN OUT VCC VCCL GND E COL LT CODE0 CODE1 CODE2 CODE3   larlna_core
XSENSE VCCL SENSE                                             lna_sense
XLE    E GND                                                  coil l=0.3n
XLCH   LT COL                                                 coil l=2.5n
.ends larlna
