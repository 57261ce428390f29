* run at ss_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.option seed=1
.temp 0
.param vdd=1.08
tran 2n 62u 0 10n
