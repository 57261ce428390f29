* The line macro held in reset, dark, with the reference's test output metered. The including
* bench drives bias_en.

* RESETS
* The readout holds rst and tstart high from its own supply.
Xrst0 rst0 vdd vdd 0 sg13g2_buf_2
Xrst1 rst1 vdd vdd 0 sg13g2_buf_2
Xrst2 rst2 vdd vdd 0 sg13g2_buf_2
Xrst3 rst3 vdd vdd 0 sg13g2_buf_2
Xrst4 rst4 vdd vdd 0 sg13g2_buf_2
Xrst5 rst5 vdd vdd 0 sg13g2_buf_2
Xrst6 rst6 vdd vdd 0 sg13g2_buf_2
Xrst7 rst7 vdd vdd 0 sg13g2_buf_2
Xtstart tstart vdd vdd 0 sg13g2_buf_2

* LINE
Xpd0 pd0 0 photodiode iph=0
Xpd1 pd1 0 photodiode iph=0
Xpd2 pd2 0 photodiode iph=0
Xpd3 pd3 0 photodiode iph=0
Xpd4 pd4 0 photodiode iph=0
Xpd5 pd5 0 photodiode iph=0
Xpd6 pd6 0 photodiode iph=0
Xpd7 pd7 0 photodiode iph=0
* The line's own supply is metered apart from the drivers, which belong to the readout.
Vsense vdd ibias 0
Vline vdd vdd_line 0
Xdut vdd_line 0 vref pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ req0 req1 req2 req3 req4 req5 req6 req7
+ tstart tmo ibias bias_en line
