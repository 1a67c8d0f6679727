* slow_hot
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.option seed=1 reltol=1e-4 method=gear
.temp 85
.param vdd=1.4
.param vlogic=1.08
