sunline line pixels: charge to the first spike of each pixel of the drawn line, from one global reset

* Every pixel leaves reset at the same instant, as in a global reset, at a known current of its
* own, 5 % above its neighbour's (1.00 nA to 1.35 nA). Equal pixels at one current would fire
* within one 100 ns step, which the line benches can't resolve; these fire 13 to 21 us apart.
* Each pixel's charge to its first spike, current times time, is compared over the line.

.include spice/photodiode.spice
.include benches/supply.spice
.include benches/readout_wires.spice

* PHOTODIODES
Xpd0 pd0 0 photodiode iph=1.0000n
Xpd1 pd1 0 photodiode iph=1.0438n
Xpd2 pd2 0 photodiode iph=1.0896n
Xpd3 pd3 0 photodiode iph=1.1373n
Xpd4 pd4 0 photodiode iph=1.1871n
Xpd5 pd5 0 photodiode iph=1.2391n
Xpd6 pd6 0 photodiode iph=1.2934n
Xpd7 pd7 0 photodiode iph=1.3500n

* RESET DRIVERS
* One global reset, released at 40 us once the supply and the reference have settled; the
* timer is parked.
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

* trtol = 1 (default 7) bounds the truncation error at each firing: with the default, pixels
* within a few us of their threshold fire in the same 100 ns step as another pixel, an
* artefact that 5 ns steps do not show. The charge tolerance stays at ngspice's default, because
* 1e-17 gave the same spike times near 1 nA in two to three times as many steps (doc/failures.md).
.option trtol=1
.save v(rst0) v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7)
.tran 100n 600u 0 100n

* The dimmest pixel fires last, and the run stops once it has.
.control
set num_threads=1
stop when v(req0) > 0.9
run
wrdata req.txt v(rst0) v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7)
.endc

.end
