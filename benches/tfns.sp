sunline tfns: whole line with the readout in co-simulation, a spot in TFnS and then a dark scene

.include spice/photodiode.spice
.include spice/line.spice
.include benches/supply.spice
.include benches/readout_wires.spice

* SCENE
* A Gaussian spot of 1.5 pitch sigma centred at pixel 3.3 on a 1 nA floor, then the same
* scene 400 times dimmer (every pixel at most 50 pA), changed while hold is high.
.param tscene = 246u
Xpd0 pd0 0 photodiode iph=2.688n iph_next=6.72p tscene={tscene}
Xpd1 pd1 0 photodiode iph=6.864n iph_next=17.16p tscene={tscene}
Xpd2 pd2 0 photodiode iph=14.05n iph_next=35.12p tscene={tscene}
Xpd3 pd3 0 photodiode iph=19.62n iph_next=49.04p tscene={tscene}
Xpd4 pd4 0 photodiode iph=18.05n iph_next=45.12p tscene={tscene}
Xpd5 pd5 0 photodiode iph=10.99n iph_next=27.48p tscene={tscene}
Xpd6 pd6 0 photodiode iph=4.762n iph_next=11.91p tscene={tscene}
Xpd7 pd7 0 photodiode iph=1.909n iph_next=4.773p tscene={tscene}

* LINE
Xline vdd 0 vref pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ req0 req1 req2 req3 req4 req5 req6 req7
+ tstart tmo ibias_meter bias_en line

* READOUT INPUT STAGE
* Each request and tmo enters the readout through a kit buffer, the load of its synchroniser.
Xin_req0 req0_in req0 vdd 0 sg13g2_buf_1
Xin_req1 req1_in req1 vdd 0 sg13g2_buf_1
Xin_req2 req2_in req2 vdd 0 sg13g2_buf_1
Xin_req3 req3_in req3 vdd 0 sg13g2_buf_1
Xin_req4 req4_in req4 vdd 0 sg13g2_buf_1
Xin_req5 req5_in req5 vdd 0 sg13g2_buf_1
Xin_req6 req6_in req6 vdd 0 sg13g2_buf_1
Xin_req7 req7_in req7 vdd 0 sg13g2_buf_1
Xin_tmo tmo_in tmo vdd 0 sg13g2_buf_1

* POWER-ON RESET AND MODE PINS
* rst_n is released at 10 us, at the end of the supply ramp, with en high, so the readout wakes
* the line and starts its first frame after the wait. TFnS with time-out, n_sel = 2 (four
* winners) and tmo_sel = 1 (two timer periods); hold is pulsed across the scene change.
Vrst_n rst_n 0 pwl(0 0 10u 0 10.01u {vdd})
Ven en 0 {vdd}
Vcnt_en cnt_en 0 {vdd}
Vtmo_en tmo_en 0 {vdd}
Vhold hold 0 pwl(0 0 244u 0 244.01u {vdd} 254u {vdd} 254.01u 0)
Vn_sel1 n_sel1 0 {vdd}
Vn_sel0 n_sel0 0 0
Vtmo_sel1 tmo_sel1 0 0
Vtmo_sel0 tmo_sel0 0 {vdd}

* READOUT
* The RTL runs with its 20 MHz clock and the receiver inside Icarus, so no clock edge forces
* a time step on the line. The receiver writes every event to events.txt. d_cosim holds each
* output for 100 ns, the longest step of the run: Icarus can't step back, and a shorter delay
* makes ngspice cut a step that Icarus has already run past ("time reversal"). The bridge's
* outputs ramp in 10 ns into the kit buffers, which make the edges: with 1 ns ramps the run at
* ff_hot stopped with "timestep too small" as eight pixels left a global reset.
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
.model readout_rtl d_cosim simulation="ivlng" delay=100n sim_args=["$ROOT/build/rtl/readout_clock.vvp"]
Ain [rst_n req7_in req6_in req5_in req4_in req3_in req2_in req1_in req0_in tmo_in
+ cnt_en tmo_en hold n_sel1 n_sel0 tmo_sel1 tmo_sel0 en]
+ [d_rst_n d_req7 d_req6 d_req5 d_req4 d_req3 d_req2 d_req1 d_req0 d_tmo
+ d_cnt_en d_tmo_en d_hold d_n_sel1 d_n_sel0 d_tmo_sel1 d_tmo_sel0 d_en] to_logic
Areadout [d_rst_n d_req7 d_req6 d_req5 d_req4 d_req3 d_req2 d_req1 d_req0 d_tmo
+ d_cnt_en d_tmo_en d_hold d_n_sel1 d_n_sel0 d_tmo_sel1 d_tmo_sel0 d_en]
+ [d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0 d_tstart d_bias_en] readout_rtl
Aout [d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0 d_tstart d_bias_en]
+ [rst7_out rst6_out rst5_out rst4_out rst3_out rst2_out rst1_out rst0_out tstart_out bias_en_out] to_analog

* READOUT OUTPUT DRIVERS
Xout_rst0 rst0 rst0_out vdd 0 sg13g2_buf_2
Xout_rst1 rst1 rst1_out vdd 0 sg13g2_buf_2
Xout_rst2 rst2 rst2_out vdd 0 sg13g2_buf_2
Xout_rst3 rst3 rst3_out vdd 0 sg13g2_buf_2
Xout_rst4 rst4 rst4_out vdd 0 sg13g2_buf_2
Xout_rst5 rst5 rst5_out vdd 0 sg13g2_buf_2
Xout_rst6 rst6 rst6_out vdd 0 sg13g2_buf_2
Xout_rst7 rst7 rst7_out vdd 0 sg13g2_buf_2
Xout_tstart tstart tstart_out vdd 0 sg13g2_buf_2
Xout_bias_en bias_en bias_en_out vdd 0 sg13g2_buf_2

* trtol = 1 (default 7) bounds the truncation error at each firing: with the default, pixels
* within a few us of their threshold fire in the same 100 ns step as another pixel, an
* artefact that 5 ns steps do not show. The charge tolerance stays at ngspice's default, because
* 1e-17 gave the same events at tt in twice the time (doc/failures.md).
.option trtol=1
.save v(pd3) v(req3) v(tmo) v(tstart) v(rst0)
.tran 100n 2.924m 0 100n

* The run stops at the global reset that follows the dark frame's time-out, which is the last
* event the bench checks, so the line is not simulated further than needed.
.control
set num_threads=1
stop when time > 314u when v(rst0) > 0.5
run
.endc

.end
