* Step clock of the line benches

* A digital oscillator that drives nothing. ngspice stops at each of its edges, so it sets
* the time step: 2.5 us while every pd is more than 5 mV above vref, 100 ns once one is
* within 4 mV of it, and 25 ns while a pd is being reset or any req is high. Long ramps then take few steps,
* while every firing is resolved as finely as a run with a 100 ns (or 25 ns) limit.
Bnear near 0 V = 200 * max(0, max(
+ max(max(v(vref) + 5m - v(pd0), v(vref) + 5m - v(pd1)), max(v(vref) + 5m - v(pd2), v(vref) + 5m - v(pd3))),
+ max(max(v(vref) + 5m - v(pd4), v(vref) + 5m - v(pd5)), max(v(vref) + 5m - v(pd6), v(vref) + 5m - v(pd7)))))
+ + 5 * (v(req0) + v(req1) + v(req2) + v(req3) + v(req4) + v(req5) + v(req6) + v(req7)) / {vdd}
Astep near step_edges step_clock
.model step_clock d_osc cntl_array=[0 0.2 4 5] freq_array=[200k 5meg 5meg 20meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n
