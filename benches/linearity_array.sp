sunline linearity of the whole array: the eight pixels of the line at 50 pA * 400^(i/7)

* A record outside CI (make linearity-array). The sign-off's linearity bench runs one extracted
* pixel at a time; this run checks it with all eight pixels of the extracted array firing at
* once, with three whole periods at 50 pA at tt. Each photodiode starts at 20 nA for 18 us, as
* in the other benches, so that only the interval up to the first spike is shortened.
* Every pixel fires with all the others until pixel 3 is parked at 16.6 ms; the last period of
* the three lowest currents runs beside pixels 0 to 2 alone.

.include spice/photodiode.spice
.include spice/line.spice
.include benches/supply.spice
.include benches/readout_wires.spice

* PHOTODIODES
Xpd0 pd0 0 photodiode iph=20n iph_next=50p tscene=58u
Xpd1 pd1 0 photodiode iph=20n iph_next=117.7p tscene=58u
Xpd2 pd2 0 photodiode iph=20n iph_next=277.0p tscene=58u
Xpd3 pd3 0 photodiode iph=20n iph_next=651.8p tscene=58u
Xpd4 pd4 0 photodiode iph=20n iph_next=1.534n tscene=58u
Xpd5 pd5 0 photodiode iph=20n iph_next=3.611n tscene=58u
Xpd6 pd6 0 photodiode iph=20n iph_next=8.498n tscene=58u
Xpd7 pd7 0 photodiode iph=20n iph_next=20n tscene=58u

* RESET DRIVERS
* rst of every pixel is released at 40 us, after the supply ramp and the reference have
* settled, and the timer is parked, as the readout does in free-running mode. Pixels 3 to 7
* are parked by rst again after about 24 periods at tt, which leaves the 20 whole periods that
* the rate takes: their thousands of later firings would hold the run to hours more without
* adding to its record.
Vrelease release 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0)
Vpark3 park3 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 16.57m 0 16.58m {vdd})
Vpark4 park4 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 7.07m 0 7.08m {vdd})
Vpark5 park5 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 3.04m 0 3.05m {vdd})
Vpark6 park6 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 1.33m 0 1.34m {vdd})
Vpark7 park7 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 0.60m 0 0.61m {vdd})
Xrst0 rst0 release vdd 0 sg13g2_buf_2
Xrst1 rst1 release vdd 0 sg13g2_buf_2
Xrst2 rst2 release vdd 0 sg13g2_buf_2
Xrst3 rst3 park3 vdd 0 sg13g2_buf_2
Xrst4 rst4 park4 vdd 0 sg13g2_buf_2
Xrst5 rst5 park5 vdd 0 sg13g2_buf_2
Xrst6 rst6 park6 vdd 0 sg13g2_buf_2
Xrst7 rst7 park7 vdd 0 sg13g2_buf_2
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

* chgtol = 1e-17 keeps ngspice going through pixel firings with the kit's MOS model.
* trtol = 1 (default 7) bounds the truncation error at each firing: with the default, pixels
* within a few us of their threshold fire in the same 100 ns step as another pixel, an
* artefact that 5 ns steps do not show (doc/failures.md).
.option chgtol=1e-17 trtol=1
.save v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7)
.tran 100n 28.5m 0 100n

.control
set num_threads=1

* CHECKPOINTS
* The run takes hours, so req.txt is rewritten every 5 ms of simulated time: a run cut short
* still leaves the edges it reached. The loop's last resume runs to the end, and a resume after
* that would start the run again from 0.
let checkpoint = 5m
stop when time > 5m
run
while checkpoint < 28m
  wrdata req.txt v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7)
  let checkpoint = checkpoint + 5m
  delete all
  stop when time > $&checkpoint
  resume
end
wrdata req.txt v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7)
.endc

.end
