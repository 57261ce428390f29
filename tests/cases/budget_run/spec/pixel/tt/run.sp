* run at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.option seed=1
.temp 27
.param vdd=1.2
tran 2n 62u 0 10n
