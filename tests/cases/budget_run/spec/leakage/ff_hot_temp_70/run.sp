* run at ff_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.option seed=1
.temp 70
.param vdd=1.32
Xpd0 pd0 0 photodiode iph=1n idark=0 iph_next=0 tscene=84u
Xpd1 pd1 0 photodiode iph=1n idark=0 iph_next=0 tscene=129.6u
Xpd2 pd2 0 photodiode iph=1n idark=0 iph_next=0 tscene=175.1u
Xpd3 pd3 0 photodiode iph=1n idark=0 iph_next=0 tscene=220.7u
Xpd4 pd4 0 photodiode iph=1n idark=0 iph_next=0 tscene=266.3u
Xpd5 pd5 0 photodiode iph=1n idark=0 iph_next=0 tscene=311.9u
Xpd6 pd6 0 photodiode iph=1n idark=0 iph_next=0 tscene=357.4u
Xpd7 pd7 0 photodiode iph=1n idark=0 iph_next=0 tscene=403u
Vrelease release 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0)
