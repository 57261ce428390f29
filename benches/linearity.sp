sunline linearity: one pixel of the line with the line's reference, at eight currents from 50 pA to 20 nA

.include spice/photodiode.spice
.include benches/supply.spice

* BIAS
Xref vdd 0 nbias pbias ibias_meter vdd reference
* The line macro's extraction puts 400 fF of wiring on nbias and 85 fF on pbias outside this
* pixel and the reference.
Xwire_nbias nbias 0 cparasitic C=400f
Xwire_pbias pbias vdd cparasitic C=85f

* PIXEL
* The eight-pixel line stops with "timestep too small" at these run lengths, so the pixels are
* run one at a time, each with a 100 ns step limit.
* The photodiode starts at 20 nA for 18 us, which takes pd from vdd to about 40 mV above vref
* at the smallest pd capacitance, and then drops to the current under test. Only the interval
* up to the first spike is shortened; the rate counts whole periods after it.
.param iph_test = 20n
Xpd pd 0 photodiode iph=20n iph_next={iph_test} tscene=58u
Vrelease release 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0)
Xrst rst release vdd 0 sg13g2_buf_2
Xdut vdd 0 vref nbias pbias pd rst req pixel
Xin req_in req vdd 0 sg13g2_buf_1
Xwire_req req 0 cparasitic C=30f

* chgtol = 1e-17 keeps ngspice going through pixel firings with the kit's MOS model, and trtol = 1
* through the 3.6 nA run at ss_cold, which stopped at vref without it.
.option method=gear chgtol=1e-17 trtol=1
.save v(req)
.tran 100n 580u 0 100n

* CURRENTS
* Pixel i of the line sees 50 pA * 400^(i/7). The three lowest currents run one whole period at
* the slowest corner (ss_cold): a run with three at every corner (doc/linearity_periods.md) gave
* the same rates from the first period as from all three, within 0.01 %. The others hold three
* whole periods at ss_cold; in the sign-off run of b992959, which held twenty at 1.5 nA and
* above, the first period's rate and the first three's were within 0.005 % of the twenty's at
* every corner.
.control
set num_threads=1
alterparam iph_test = 50p
reset
tran 100n 13.1m 0 100n
wrdata req0.txt v(req)
alterparam iph_test = 117.7p
reset
tran 100n 5.7m 0 100n
wrdata req1.txt v(req)
alterparam iph_test = 277.0p
reset
tran 100n 2.5m 0 100n
wrdata req2.txt v(req)
alterparam iph_test = 651.8p
reset
tran 100n 3m 0 100n
wrdata req3.txt v(req)
alterparam iph_test = 1.534n
reset
tran 100n 1.25m 0 100n
wrdata req4.txt v(req)
alterparam iph_test = 3.611n
reset
tran 100n 580u 0 100n
wrdata req5.txt v(req)
alterparam iph_test = 8.498n
reset
tran 100n 300u 0 100n
wrdata req6.txt v(req)
alterparam iph_test = 20n
reset
tran 100n 180u 0 100n
wrdata req7.txt v(req)
.endc

.end
