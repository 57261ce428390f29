# sunline

sunline is an eight-pixel line of integrate-and-fire luminance pixels on IHP SG13G2 with a
time-to-first-n-spikes (TFnS) readout. It is the pixel line of a slit sun sensor for spinning
probes: a global reset starts every pixel from VDD at once, the most strongly lit pixels fire
first, and the readout reports the first 2^n addresses or stops at an RC time-out. Between
frames each pixel fires at f = Iph / (C (VDD - Vref)), with Vref a bench voltage 0.4 V below VDD
and C the whole capacitance of its pd node (about 1.1 pF). The analog line is one hard macro,
`line` (758.7 um by 62.6 um, with its LEF), drawn and extracted, and the readout is
synthesisable SystemVerilog. With the readout's en pin low the line is in standby, with its
reference off and every pixel and the timer in reset, and draws only leakage. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

```
 line (drawn macro, make layout)
 +------------------------------------------------------------------------------------------+
 | timer            |  | reference        | pixel_array: dummy, pixel 0 .. pixel 7, dummy   |
 | C_t precharged   |  | beta multiplier, | pd[i] --+--[C_int 1 pF cmim, to vdd]            |
 | while tstart,    |  | start-up,        |         +--[hv PMOS reset switch] <-- rst[i]     |
 | discharged by    |<-|--> nbias, pbias -|-------> +--[5T OTA]--[starved inverter]--        |
 | I_R/k, compared  |  | ibias (100 nA),  |              [latched one-shot] --> req[i]      |
 | with vdd-I_R R_t |  | off in standby   | vref on every comparator                        |
 +------------------------------------------------------------------------------------------+
   tstart, tmo          ibias, bias_en     pd[7:0], rst[7:0], req[7:0] (lower edge); vref

 readout (SystemVerilog, 20 MHz): req[7:0], tmo, en, mode pins -> two-flop synchronisers
 -> fixed-priority arbiter -> ev_valid, ev_addr; winner counter and time-out path
 -> global reset (rst[7:0], tstart for 32 clk); a granted pixel stays in reset until then
 -> en low: standby (bias_en low, every pixel and the timer in reset); en high: bias_en high,
    a 1920-clock wait (96 us) while the reference settles and the timer's stage 2 recharges,
    then a global reset
```

## Results

Every figure comes from the CI run `.ci/run` of commit 0207641 on a clean clone with an empty
HOME, on 2026-12-23, which ended with SIGNOFF PASS for both configurations, nothing
pending, and all seven planted faults caught. Every transistor row simulates C-only
extractions: of the whole macro (line), of the unit pixel (unit), or of the timer and the
reference alone. The margin is the distance of the worst corner's figure from its limit, as a
share of the limit.

| Row | Limit | tt | ss_cold | ff_hot | Margin | View |
|---|---|---|---|---|---|---|
| function_typ, function: TFnS errors | 0 events | 0 | 0 | 0 | none | line with the readout |
| linearity, 50 pA to 20 nA | 3 % | 1.38 | 1.47 | 1.41 | 51 % | unit |
| pixel_sigma: rate sigma at 1 nA, mean of 12 samples | 2 % | 0.773 | | | 61 % | line |
| leakage: dark-equivalent current at 70 C | 10 pA | 1.64 | 0.649 | 4.06 | 59 % | line |
| power: all pixels at 1 nA | 8 uW | 5.19 | | | 35 % | line |
| timeout: set to 1 ms | 0.7 to 1.3 ms | 0.963 | 1.163 | 0.776 | 10.6 % | timer and reference |
| settling: 1 % after a 10 us ramp | 20 us | 10.5 | 8.72 | 10.6 | 47 % | line |
| startup: 1 % after a 1 ms ramp | 20 us | 0.17 | 0.25 | 0 | 99 % | line |
| model: against transistor rates | 2 % | 0.100 | 0.112 | 0.089 | 94 % | model, unit |
| jitter (stretch): estimate at 50 pA | 0.5 % | 0.090 | 0.084 | 0.101 | 80 % | model, unit |
| centroid (stretch): first eight spikes | 0.25 pitch | 0.040 | 0.040 | 0.039 | 84 % | model |
| logic_bench, logic_reset | 0 | 0, 0 | | | none | RTL |
| flow_violations | 0 | 0 | | | none | routed readout |
| flow_setup, flow_hold: slow and fast corners | at least 0 ns | 39.05, 0.107 | | | | routed readout |
| pixel_req_width (project) | at least 120 ns | 240 | 286 | 216 | 80 % | unit |
| pixel_dead_time at 20 nA (project) | at most 500 ns | 337 | 425 | 266 | 15 % | unit |
| pixel_low_start (project) | 1 | 1 | 1 | 1 | none | unit |
| model_one_shot: t_os (project) | at most 380 ns | 274 | 330 | 243 | 13 % | model, unit |
| standby_current_tt, \_ss_cold, \_ff_hot: en low, dark (project) | at most 70, 6.3 and 1200 nA | 12.7 | 1.73 | 246 | 73 % | line |
| standby_drift: 2 ms to 4 ms of standby (project) | at most 2 % | 0.005 | 0.93 | 0.0004 | 53 % | line |
| standby_levels: trip, s2, oa from their rails (project) | at most 50 mV | 0.003 | 0.0001 | 0.033 | 99.9 % | line |
| wake_up: ibias within 1 % (project) | at most 25.6 us | 17.4 | 17.5 | 16.7 | 32 % | line |
| first_period: after standby, mean +- 3 sigma of 16 samples (project) | 0.7 to 1.3 ms | | 1.125 to 1.219 | 0.757 to 0.802 | 6.2 % | timer and reference |
| array_spread: eight pixels at 1 nA (drawn) | 0.3 % | 0.0070 | 0.0065 | 0.0076 | 97 % | array |
| reference_settling, reference alone (drawn) | 20 us | 9.62 | 10.2 | 8.92 | 49 % | reference |
| timer_period, timer alone (drawn) | 0.7 to 1.3 ms | 0.963 | 1.162 | 0.777 | 10.6 % | timer |
| line_spread: charge to the first spike (drawn) | 0.3 % | 0.052 | 0.051 | 0.0058 | 83 % | line |

In the same run `pixel`, `pixel_array`, `reference`, `timer` and `line` had no DRC error in the
kit's KLayout deck (its front-end, back-end and extra rule sets; the sign-off runs neither its
antenna rules nor its density rules, so those were not checked) and matched their schematics in
LVS, and the LEF of `line` was true of its layout. The specification judges the time-out, settling and start-up rows on the schematic;
here they run on extracted cells, the settling and start-up rows inside the macro. The logic and
flow rows have no process corner, and the model rows use the parameters of the extracted unit at
each corner. Each standby row's limit is about twice that corner's bound for every device of the
line that is off with the whole supply across it and every one that is on with its gate
tunnelling: 35.3, 3.27 and 616 nA at tt, ss_cold and ff_hot (`doc/standby_bound.md`). The
readout waits 1920 clocks (96 us at 20 MHz) after en rises before its first global reset, a
wait set by the timer's stage 2, which must recharge after standby before the first time-out
runs (row first_period); the wake-up limit of 512 clocks leaves the rest of that wait as
margin. How each row is simulated, the planted faults and the records outside CI are in
[doc/verification.md](doc/verification.md); the datasheet gives the pins, modes, timing and
curves, and the error budget ([doc/error_budget.md](doc/error_budget.md)) shares the linearity
error and the rate sigma among the pixel's error terms.

That run took 1550 s (26 minutes) of wall time and 165.0 CPU-minutes (the `user` figure
of `time bash .ci/run`) on 8 cores. The longest runs were the twelve mismatch samples (51.5
minutes in all), tfns (28.2 minutes over three corners) and linearity (26.4 minutes over
three corners).

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, Magic, KLayout, ngspice 45 with
XSPICE and d_cosim, Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME` with its
ihp-sg13g2 platform, Python 3 with the packages in `requirements.txt`, and `signoff`, the
sign-off command that judges every row of the specification. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`. On a fresh machine these two commands do all the set-up:

```
make line    # netlists, layout, readout and packages, then the whole line in TFnS at the typical corner
make test    # the measurement code's tests
```

`make signoff` runs every bench of `signoff/sunline.toml` at every corner, and `.ci/run` is the
whole CI job, which signs off `signoff/sunline.toml` and the drawn cells' `signoff/drawn.toml`.
`make layout` draws every cell and the macro, `make pictures` draws the layout pictures, and
`make datasheet` and `make budget` write the datasheet and the error budget from the last
sign-off run.

| Folder | Contents |
|---|---|
| `xschem/` | the pixel, the reference and the timer; `make netlist` writes `build/netlist/` |
| `layout/` | the Magic scripts of the cells and the macro, their shared drawing procedures, and the picture script |
| `spice/` | the array, the line and the photodiode bench model |
| `rtl/`, `tb/` | the readout, and its self-checking testbench, reference model and reset test |
| `flow/` | the readout's OpenROAD flow configuration, constraints and report script |
| `benches/` | ngspice benches, their post scripts, the co-simulation wrapper and the records |
| `sunline/` | measurement code, the pixel's error budget and model, the model's benches, the datasheet generator |
| `tests/` | pytest tests on signals with known answers, test cases and planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, verification notes, design review, failure log, error budget and records |
