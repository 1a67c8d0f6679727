* ---------------------------------------------------------------------------
* typical.inc  typical corner and leaf netlists for hand runs
* ---------------------------------------------------------------------------
* The bench driver drops the line that includes this file and puts the corner
* header and the leaf netlists of the sign-off run in its place.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.temp 27
.param vdd=1.5 vlogic=1.2

.include build/xschem/lna_stage.spice
.include build/xschem/lna_buffer.spice
.include build/xschem/lna_trim.spice
.include build/xschem/lna_sense.spice
