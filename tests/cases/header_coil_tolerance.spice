* tt, Le 10 % high and Lch 10 % low
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.lib cornerDIO.lib   dio_tt
.option seed=1 reltol=1e-4 method=gear rshunt=1e12
.temp 27
.param vdd=1.5
.param vlogic=1.2
.param le_scale=1.1
.param lch_scale=0.9
