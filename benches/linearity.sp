sunline linearity: free-running line, pixel i at 50 pA * 400^(i/7)

.include spice/photodiode.spice
.include spice/line.spice
.include benches/supply.spice

* PHOTODIODES
* The four dimmest pixels start at 20 nA for 18 us, which takes pd from vdd to about 40 mV
* above vref at the smallest pd capacitance, and then drop to their own current. Only the
* interval up to the first spike is shortened, and the rate counts whole periods after it.
Xpd0 pd0 0 photodiode iph=20n iph_next=50p tscene=23u
Xpd1 pd1 0 photodiode iph=20n iph_next=117.7p tscene=23u
Xpd2 pd2 0 photodiode iph=20n iph_next=277.0p tscene=23u
Xpd3 pd3 0 photodiode iph=20n iph_next=651.8p tscene=23u
Xpd4 pd4 0 photodiode iph=1.534n
Xpd5 pd5 0 photodiode iph=3.611n
Xpd6 pd6 0 photodiode iph=8.498n
Xpd7 pd7 0 photodiode iph=20n

* RESET DRIVERS
* Every pixel leaves reset at 5 us. Each pixel from the 652 pA one up is parked in reset
* after about 21 periods, which is enough for its rate and saves most of the run's steps.
Vrelease release 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
Vpark3 park3 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 14.2m 0 14.21m {vdd})
Vpark4 park4 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 6.03m 0 6.04m {vdd})
Vpark5 park5 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 2.56m 0 2.57m {vdd})
Vpark6 park6 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 1.09m 0 1.1m {vdd})
Vpark7 park7 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 0.467m 0 0.477m {vdd})
Xrst0 rst0 release vdd 0 sg13g2_buf_2
Xrst1 rst1 release vdd 0 sg13g2_buf_2
Xrst2 rst2 release vdd 0 sg13g2_buf_2
Xrst3 rst3 park3 vdd 0 sg13g2_buf_2
Xrst4 rst4 park4 vdd 0 sg13g2_buf_2
Xrst5 rst5 park5 vdd 0 sg13g2_buf_2
Xrst6 rst6 park6 vdd 0 sg13g2_buf_2
Xrst7 rst7 park7 vdd 0 sg13g2_buf_2
Vtstart tstart_drive 0 {vdd}
Xtstart tstart tstart_drive vdd 0 sg13g2_buf_2

* LINE
Xline vdd 0 vref pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ req0 req1 req2 req3 req4 req5 req6 req7
+ tstart tmo ibias_meter line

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

.include benches/step_clock.spice

.save v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7)
.tran 100n 32m 0 2.5u

.control
run
wrdata req.txt v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7)
.endc

.end
