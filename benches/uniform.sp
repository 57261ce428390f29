sunline uniform: free-running line with every pixel at 1 nA

* The run holds one whole period of every pixel after its first spike, which is all that the
* rates and the power need, because each mismatch sample of the line is slow to simulate.
* Each photodiode starts at 20 nA for 18 us after the release, as in the linearity bench, which
* takes pd from vdd to 40 to 100 mV above vref over the corners, so the first spike comes after
* about 140 us at tt instead of 480 us; only that first interval is shortened. The run's length
* suits tt, the only corner of the mismatch and power rows.

.include spice/photodiode.spice
.include spice/line.spice
.include benches/supply.spice
.include benches/readout_wires.spice

* PHOTODIODES
Xpd0 pd0 0 photodiode iph=20n iph_next=1n tscene=58u
Xpd1 pd1 0 photodiode iph=20n iph_next=1n tscene=58u
Xpd2 pd2 0 photodiode iph=20n iph_next=1n tscene=58u
Xpd3 pd3 0 photodiode iph=20n iph_next=1n tscene=58u
Xpd4 pd4 0 photodiode iph=20n iph_next=1n tscene=58u
Xpd5 pd5 0 photodiode iph=20n iph_next=1n tscene=58u
Xpd6 pd6 0 photodiode iph=20n iph_next=1n tscene=58u
Xpd7 pd7 0 photodiode iph=20n iph_next=1n tscene=58u

* RESET DRIVERS
* rst of every pixel is released at 40 us, after the supply ramp and the reference have
* settled, and the timer is parked, as the readout does in free-running mode.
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
* Its supply is metered apart from the drivers and loads, which belong to the readout.
Vline vdd vdd_line 0
Xline vdd_line 0 vref pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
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
.save v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7) i(vline) i(vibias)
.tran 100n 640u 0 100n

.control
set num_threads=1
run
let line_current = i(vline) + i(vibias)
wrdata req.txt v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7) line_current
.endc

.end
