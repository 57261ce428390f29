* run at ss_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.option seed=1
.temp 0
.subckt photodiode pd vss iph=1n idark=10f iph_next=-1 tscene=1
Bdark pd vss I = {idark} * pow(2, (temper - 27) / 8)
.ends photodiode
Xpd pd 0 photodiode iph=20n iph_next={iph_test} tscene=58u
.param vdd=1.08
Vvref vref_source 0 pwl(0 0 10u {vdd - 0.4})
alterparam iph_test = 50p
reset
tran 100n 3m 0 100n
alterparam iph_test = 117.7p
reset
tran 100n 3m 0 100n
alterparam iph_test = 277.0p
reset
tran 100n 3m 0 100n
alterparam iph_test = 651.8p
reset
tran 100n 3m 0 100n
alterparam iph_test = 1.534n
reset
tran 100n 3m 0 100n
alterparam iph_test = 3.611n
reset
tran 100n 3m 0 100n
alterparam iph_test = 8.498n
reset
tran 100n 3m 0 100n
alterparam iph_test = 20n
reset
tran 100n 3m 0 100n
