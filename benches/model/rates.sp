* Photocurrent runs that the pixel model is judged on: one unit at 1 nA and at 20 nA
* Included by sunline/model_bench.py after the corner's header, the cells and the kit's
* standard cells.

.include spice/photodiode.spice
.include benches/supply.spice

* BIAS
Xref vdd 0 nbias pbias ibias_meter vdd reference
* The line macro's extraction puts 400 fF of wiring on nbias and 85 fF on pbias outside this
* pixel and the reference.
Xwire_nbias nbias 0 cparasitic C=400f
Xwire_pbias pbias vdd cparasitic C=85f

* PIXEL
* As in the linearity bench, the photodiode starts at 20 nA for 18 us and then drops to the
* current under test, which shortens only the interval up to the first spike.
.param iph_test = 20n
Xpd pd 0 photodiode iph=20n iph_next={iph_test} tscene=58u
Vrelease release 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0)
Xrst rst release vdd 0 sg13g2_buf_2
Xdut vdd 0 vref nbias pbias pd rst req pixel
Xin req_in req vdd 0 sg13g2_buf_1
Xwire_req req 0 cparasitic C=30f

* chgtol = 1e-17 keeps ngspice going through pixel firings with the kit's MOS model.
.option chgtol=1e-17
.save v(req)

* CURRENTS
* Three whole periods at 1 nA and ten at 20 nA, with room for the slowest corner.
.control
set num_threads=1
alterparam iph_test = 1n
reset
tran 100n 1.9m 0 100n
wrdata rate_1n.txt v(req)
alterparam iph_test = 20n
reset
tran 100n 350u 0 100n
wrdata rate_20n.txt v(req)
.endc
