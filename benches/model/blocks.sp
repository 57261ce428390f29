* Block runs of the pixel model on one unit each: comparator ramps and the one-shot
* Included by sunline/model_bench.py after the corner's header, the cells and the kit's
* standard cells. No pixel here integrates a photocurrent from one spike to the next.

.include spice/photodiode.spice
.include benches/supply.spice

* BIAS
Xref vdd 0 nbias pbias ibias_meter vdd reference
* The line macro's extraction puts 400 fF of wiring on nbias and 85 fF on pbias outside this
* pixel and the reference.
Xwire_nbias nbias 0 cparasitic C=400f
Xwire_pbias pbias vdd cparasitic C=85f

* RESET
* Every pixel is held in reset until the reference has settled, and released at 25 us.
Vrelease release 0 pwl(0 0 10u {vdd} 25u {vdd} 25.01u 0)
Xrst rst release vdd 0 sg13g2_buf_2

* COMPARATOR RAMPS
* pd steps to 25 mV above vref, rests 2 us at least, and falls through vref at the slope of
* 20 nA, 5 nA or 1 nA on 1.1 pF. The first rise of req latches a node (done) that switches the
* ramp's drive to vdd within about 50 ns, so each ramp gives one firing: held below vref, the
* pixel would fire again at every end of its one-shot, and those firings, which the model does
* not read, took three quarters of the deck's time steps. The ramps overlap, but no two
* firings of the deck come within 4 us of each other.
.param fast = 18k medium = 4.5k slow = 0.9k
Vfast fast_source 0 pwl(0 0 10u {vdd} 26u {vdd} 27u {vdd - 0.375} 39u {vdd - 0.375} {39u + 0.05 / fast} {vdd - 0.425}
+ {40u + 0.05 / fast} {vdd - 0.425} {41u + 0.05 / fast} {vdd})
Bfast fast_drive 0 V = v(fast_source) + (v(vdd) - v(fast_source)) * 0.5 * (1 + tanh((v(fast_done) - 0.5) / 50m))
Rfast fast_drive pd_fast 1k
Bfast_done 0 fast_done I = 10u * 0.5 * (1 + tanh((v(req_fast) - 0.5) / 20m))
Cfast_done fast_done 0 1p
Rfast_done fast_done 0 1g
Xpd_fast pd_fast 0 photodiode iph=0
Xfast vdd 0 vref nbias pbias pd_fast rst req_fast pixel
Xin_fast req_fast_in req_fast vdd 0 sg13g2_buf_1
Vmedium medium_source 0 pwl(0 0 10u {vdd} 26u {vdd} 27u {vdd - 0.375} 30u {vdd - 0.375} {30u + 0.05 / medium} {vdd - 0.425}
+ {31u + 0.05 / medium} {vdd - 0.425} {32u + 0.05 / medium} {vdd})
Bmedium medium_drive 0 V = v(medium_source) + (v(vdd) - v(medium_source)) * 0.5 * (1 + tanh((v(medium_done) - 0.5) / 50m))
Rmedium medium_drive pd_medium 1k
Bmedium_done 0 medium_done I = 10u * 0.5 * (1 + tanh((v(req_medium) - 0.5) / 20m))
Cmedium_done medium_done 0 1p
Rmedium_done medium_done 0 1g
Xpd_medium pd_medium 0 photodiode iph=0
Xmedium vdd 0 vref nbias pbias pd_medium rst req_medium pixel
Xin_medium req_medium_in req_medium vdd 0 sg13g2_buf_1
Vslow slow_source 0 pwl(0 0 10u {vdd} 26u {vdd} 27u {vdd - 0.375} 29u {vdd - 0.375} {29u + 0.05 / slow} {vdd - 0.425}
+ {30u + 0.05 / slow} {vdd - 0.425} {31u + 0.05 / slow} {vdd})
Bslow slow_drive 0 V = v(slow_source) + (v(vdd) - v(slow_source)) * 0.5 * (1 + tanh((v(slow_done) - 0.5) / 50m))
Rslow slow_drive pd_slow 1k
Bslow_done 0 slow_done I = 10u * 0.5 * (1 + tanh((v(req_slow) - 0.5) / 20m))
Cslow_done slow_done 0 1p
Rslow_done slow_done 0 1g
Xpd_slow pd_slow 0 photodiode iph=0
Xslow vdd 0 vref nbias pbias pd_slow rst req_slow pixel
Xin_slow req_slow_in req_slow vdd 0 sg13g2_buf_1

* ONE-SHOT, TRIGGERED DIRECTLY
* A 40 uA sink pulls pd to 3 mV below vref within 13 ns and lets go at 25 ns. The comparator
* then trips from an overdrive like that of a firing, and the pulse that follows is the
* one-shot's own: a deeper kick slews the OTA to its rail and lengthens its recovery, which
* the one-shot waits for. The photodiodes carry 20 nA and 1 nA until 6 us after the trigger,
* so that the one-shot and the reset level are seen at both currents.
Vkick_high kick_high 0 pwl(0 0 27u 0 27.001u 1 27.025u 1 27.026u 0)
Bkick_high pd_high 0 I = 40u * v(kick_high) * 0.5 * (1 + tanh((v(pd_high) - v(vref) + 3m) / 0.3m))
Xpd_high pd_high 0 photodiode iph=20n iph_next=0 tscene=33u
Xhigh vdd 0 vref nbias pbias pd_high rst req_high pixel
Xin_high req_high_in req_high vdd 0 sg13g2_buf_1
Vkick_low kick_low 0 pwl(0 0 46u 0 46.001u 1 46.025u 1 46.026u 0)
Bkick_low pd_low 0 I = 40u * v(kick_low) * 0.5 * (1 + tanh((v(pd_low) - v(vref) + 3m) / 0.3m))
Xpd_low pd_low 0 photodiode iph=1n iph_next=0 tscene=52u
Xlow vdd 0 vref nbias pbias pd_low rst req_low pixel
Xin_low req_low_in req_low vdd 0 sg13g2_buf_1

* chgtol = 1e-17 and the 10 ns step bound keep ngspice going through firings with the kit's
* MOS model and its gate tunnelling.
.option chgtol=1e-17
.save v(vdd) v(vref) v(pd_fast) v(req_fast) v(pd_medium) v(req_medium)
.save v(pd_slow) v(req_slow) v(pd_high) v(req_high) v(xhigh.gate) v(pd_low) v(req_low) v(xlow.gate)

.control
set num_threads=1
tran 2n 58u 0 10n
wrdata blocks.txt v(vdd) v(vref) v(pd_fast) v(req_fast) v(pd_medium) v(req_medium)
+ v(pd_slow) v(req_slow) v(pd_high) v(req_high) v(xhigh.gate) v(pd_low) v(req_low) v(xlow.gate)
.endc
