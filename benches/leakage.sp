sunline leakage: zero-current slope of the pd node at eight levels from the reset level to 70 mV above vref

.include spice/photodiode.spice
.include spice/line.spice
.include benches/supply.spice
.include benches/readout_wires.spice

* PHOTODIODES
* Each pixel is taken to its level by a test current and then left dark, so that its zero-current
* slope is read there. The levels are 0, 5, 10, 20, 40, 80, 160 and 300 mV below vdd at 1.1 pF,
* from the reset level down to about 70 mV above vref. Pixel 0 stays at the reset level: it is
* dark first and takes its 100 pA test current only after tscene. The small test currents at the
* top keep the lit slope of a few mV long enough to calibrate the node.
* The dark current is zero, and the junction capacitance stays.
Xpd0 pd0 0 photodiode iph=0 idark=0 iph_next=100p tscene=800u
Xpd1 pd1 0 photodiode iph=100p idark=0 iph_next=0 tscene=95u
Xpd2 pd2 0 photodiode iph=100p idark=0 iph_next=0 tscene=150u
Xpd3 pd3 0 photodiode iph=200p idark=0 iph_next=0 tscene=150u
Xpd4 pd4 0 photodiode iph=400p idark=0 iph_next=0 tscene=150u
Xpd5 pd5 0 photodiode iph=800p idark=0 iph_next=0 tscene=150u
Xpd6 pd6 0 photodiode iph=1.6n idark=0 iph_next=0 tscene=150u
Xpd7 pd7 0 photodiode iph=3n idark=0 iph_next=0 tscene=150u

* RESET DRIVERS
Vrelease release 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0)
Xrst0 rst0 release vdd 0 sg13g2_buf_2
Xrst1 rst1 release vdd 0 sg13g2_buf_2
Xrst2 rst2 release vdd 0 sg13g2_buf_2
Xrst3 rst3 release vdd 0 sg13g2_buf_2
Xrst4 rst4 release vdd 0 sg13g2_buf_2
Xrst5 rst5 release vdd 0 sg13g2_buf_2
Xrst6 rst6 release vdd 0 sg13g2_buf_2
Xrst7 rst7 release vdd 0 sg13g2_buf_2
Vtstart tstart_drive 0 pwl(0 0 10u {vdd})
Xtstart tstart tstart_drive vdd 0 sg13g2_buf_2

* LINE
Xline vdd 0 vref pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ req0 req1 req2 req3 req4 req5 req6 req7
+ tstart tmo ibias_meter bias_en line
* The readout holds bias_en high, so the line is never in standby here.
Xbias_en bias_en vdd vdd 0 sg13g2_buf_2

* READOUT INPUT LOADS
Xin0 req0_in req0 vdd 0 sg13g2_buf_1
Xin1 req1_in req1 vdd 0 sg13g2_buf_1
Xin2 req2_in req2 vdd 0 sg13g2_buf_1
Xin3 req3_in req3 vdd 0 sg13g2_buf_1
Xin4 req4_in req4 vdd 0 sg13g2_buf_1
Xin5 req5_in req5 vdd 0 sg13g2_buf_1
Xin6 req6_in req6 vdd 0 sg13g2_buf_1
Xin7 req7_in req7 vdd 0 sg13g2_buf_1
Xin_tmo tmo_in tmo vdd 0 sg13g2_buf_1

* chgtol = 1e-17 keeps ngspice going through pixel firings with the kit's MOS model.
.option chgtol=1e-17
.save v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(req0) v(req7)
.tran 1u 1.45m

.control
set num_threads=1
run
wrdata pd.txt v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
meas tran fired0 max v(req0) from=45u to=1.45m
meas tran fired7 max v(req7) from=45u to=1.45m
.endc

.end
