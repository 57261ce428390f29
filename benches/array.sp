sunline array: systematic rate spread of the eight pixels of pixel_array at 1 nA

* The pixels leave reset 30 us apart, so that no two of them fire within the same few us. Pixels
* that fire that close share one 100 ns step and fire together, an error of the integration and
* not of the circuit. Each pixel runs at 20 nA for 18 us after its release, as in the uniform
* bench, which brings pd near vref, and then at 1 nA.
* One whole period after the first spike is enough for the rate. A scratch copy of this deck with
* a 10 ns step limit, run at tt, gave every pixel's period within 0.2 ns (0.00004 %) of this
* deck's, far below the 0.05 % that the row must resolve.

.include spice/photodiode.spice
.include benches/supply.spice

.param stagger = 30u

* BIAS
* Bench currents into diodes of the reference's output sizes stand in for the line's reference.
* They ramp with the supply.
Inbias vdd nbias pwl(0 0 10u 100n)
Xnbias nbias nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
Ipbias pbias 0 pwl(0 0 10u 100n)
Xpbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1

* BIAS WIRE LOADS
* The wiring that the line macro's extraction puts on the bias lines outside the array: the
* reference's own, the channel and the timer's, 127 fF on nbias and 56 fF on pbias. vref has
* no wiring in the macro outside the array, so its load is the bench's estimate of the wire to
* its pin.
Xwire_nbias nbias 0 cparasitic C=127f
Xwire_pbias pbias vdd cparasitic C=56f
Xwire_vref vref 0 cparasitic C=40f

* PHOTODIODES
Xpd0 pd0 0 photodiode iph=20n iph_next=1n tscene={58u + 0 * stagger}
Xpd1 pd1 0 photodiode iph=20n iph_next=1n tscene={58u + 1 * stagger}
Xpd2 pd2 0 photodiode iph=20n iph_next=1n tscene={58u + 2 * stagger}
Xpd3 pd3 0 photodiode iph=20n iph_next=1n tscene={58u + 3 * stagger}
Xpd4 pd4 0 photodiode iph=20n iph_next=1n tscene={58u + 4 * stagger}
Xpd5 pd5 0 photodiode iph=20n iph_next=1n tscene={58u + 5 * stagger}
Xpd6 pd6 0 photodiode iph=20n iph_next=1n tscene={58u + 6 * stagger}
Xpd7 pd7 0 photodiode iph=20n iph_next=1n tscene={58u + 7 * stagger}

* RESET DRIVERS
Vrelease0 release0 0 pwl(0 0 10u {vdd} {40u + 0 * stagger} {vdd} {40.01u + 0 * stagger} 0)
Vrelease1 release1 0 pwl(0 0 10u {vdd} {40u + 1 * stagger} {vdd} {40.01u + 1 * stagger} 0)
Vrelease2 release2 0 pwl(0 0 10u {vdd} {40u + 2 * stagger} {vdd} {40.01u + 2 * stagger} 0)
Vrelease3 release3 0 pwl(0 0 10u {vdd} {40u + 3 * stagger} {vdd} {40.01u + 3 * stagger} 0)
Vrelease4 release4 0 pwl(0 0 10u {vdd} {40u + 4 * stagger} {vdd} {40.01u + 4 * stagger} 0)
Vrelease5 release5 0 pwl(0 0 10u {vdd} {40u + 5 * stagger} {vdd} {40.01u + 5 * stagger} 0)
Vrelease6 release6 0 pwl(0 0 10u {vdd} {40u + 6 * stagger} {vdd} {40.01u + 6 * stagger} 0)
Vrelease7 release7 0 pwl(0 0 10u {vdd} {40u + 7 * stagger} {vdd} {40.01u + 7 * stagger} 0)
Xrst0 rst0 release0 vdd 0 sg13g2_buf_2
Xrst1 rst1 release1 vdd 0 sg13g2_buf_2
Xrst2 rst2 release2 vdd 0 sg13g2_buf_2
Xrst3 rst3 release3 vdd 0 sg13g2_buf_2
Xrst4 rst4 release4 vdd 0 sg13g2_buf_2
Xrst5 rst5 release5 vdd 0 sg13g2_buf_2
Xrst6 rst6 release6 vdd 0 sg13g2_buf_2
Xrst7 rst7 release7 vdd 0 sg13g2_buf_2

* ARRAY
Xarray vdd 0 vref nbias pbias pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ req0 req1 req2 req3 req4 req5 req6 req7 pixel_array

* READOUT INPUT LOADS
Xin0 req0_in req0 vdd 0 sg13g2_buf_1
Xin1 req1_in req1 vdd 0 sg13g2_buf_1
Xin2 req2_in req2 vdd 0 sg13g2_buf_1
Xin3 req3_in req3 vdd 0 sg13g2_buf_1
Xin4 req4_in req4 vdd 0 sg13g2_buf_1
Xin5 req5_in req5 vdd 0 sg13g2_buf_1
Xin6 req6_in req6 vdd 0 sg13g2_buf_1
Xin7 req7_in req7 vdd 0 sg13g2_buf_1

* RST AND REQ WIRE LOADS
* The line's estimates, which grow with the distance from the readout.
Xwire_rst0 rst0 0 cparasitic C=14f
Xwire_rst1 rst1 0 cparasitic C=18f
Xwire_rst2 rst2 0 cparasitic C=22f
Xwire_rst3 rst3 0 cparasitic C=26f
Xwire_rst4 rst4 0 cparasitic C=30f
Xwire_rst5 rst5 0 cparasitic C=34f
Xwire_rst6 rst6 0 cparasitic C=38f
Xwire_rst7 rst7 0 cparasitic C=42f
Xwire_req0 req0 0 cparasitic C=14f
Xwire_req1 req1 0 cparasitic C=18f
Xwire_req2 req2 0 cparasitic C=22f
Xwire_req3 req3 0 cparasitic C=26f
Xwire_req4 req4 0 cparasitic C=30f
Xwire_req5 req5 0 cparasitic C=34f
Xwire_req6 req6 0 cparasitic C=38f
Xwire_req7 req7 0 cparasitic C=42f

* trtol = 1 (default 7) bounds the truncation error at each firing: with the default, pixels
* within a few us of their threshold fire in the same 100 ns step as another pixel, an
* artefact that 5 ns steps do not show. The charge tolerance stays at ngspice's default, because
* 1e-17 gave the same spike times near 1 nA in two to three times as many steps (doc/failures.md).
.option trtol=1
.save v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7)
.tran 100n 950u 0 100n

.control
set num_threads=1
run
wrdata req.txt v(req0) v(req1) v(req2) v(req3) v(req4) v(req5) v(req6) v(req7)
.endc

.end
