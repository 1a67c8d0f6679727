* ---------------------------------------------------------------------------
* typical.inc  typical corner and cell netlists for hand runs
* ---------------------------------------------------------------------------
* The bench driver drops the line that includes this file and puts the corner
* header and the cell netlists of the sign-off run in its place.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.lib cornerDIO.lib   dio_tt
.option reltol=1e-4 method=gear rshunt=1e12 noopiter
.temp 27
.param vdd=1.5 vlogic=1.2

.include build/xschem/larlna_core.spice
.include build/xschem/lna_sense.spice
.include build/xschem/lna_esd.spice
