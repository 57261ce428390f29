* run at ff_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.option seed=1
.temp 70
.param vdd=1.32
tran 2n 62u 0 10n
