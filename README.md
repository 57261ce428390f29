# sunline

sunline is an eight-pixel line of integrate-and-fire luminance pixels on IHP SG13G2 with a
time-to-first-n-spikes (TFnS) readout. It is the pixel line of a slit sun sensor for spinning
probes: a global reset starts every pixel from VDD at once, the most strongly lit pixels fire
first, and the readout reports the first 2^n addresses or stops at an RC time-out. Between
frames each pixel fires at f = Iph / (C (VDD - Vref)), with Vref a bench voltage 0.4 V below VDD
and C the whole capacitance of its pd node (about 1.1 pF).

Every analog block is transistors on the PDK, and the readout is SystemVerilog co-simulated in
ngspice. The pixel is drawn in Magic from the kit's device generators and stepped eight times
into `pixel_array`, which is clean in DRC and LVS and is simulated from its C-only extraction.
The current reference and the time-out timer stay schematic.

## Block diagram

```
             vref (bench, VDD - 0.4 V)
               |
 pd[i] ---+----|------------------------------------------------+
          |   pixel[i], i = 0..7, drawn as pixel_array           |
          +--[C_int 1 pF cmim, to vdd]                           |
          +--[hv PMOS reset switch] <-- one-shot | rst[i]        |
          +--[5T OTA]--[starved inverter]--[latched one-shot]----+--> req[i]
                 ^ nbias                          ^ pbias, nbias
   reference: beta multiplier, start-up --> nbias, pbias, ibias (100 nA sink)
   timer: C_t precharged while tstart, discharged by I_R/k, compared with vdd - I_R R_t --> tmo

   readout (SystemVerilog, 20 MHz): req[7:0], tmo, mode pins -> two-flop synchronisers
   -> fixed-priority arbiter -> ev_valid, ev_addr; winner counter and time-out path
   -> global reset (rst[7:0], tstart for 32 clk); a granted pixel stays in reset until then
```

| Block | View | Ports |
|---|---|---|
| `pixel` | xschem leaf, drawn (`layout/pixel_array.tcl`) | vdd vss vref nbias pbias pd rst req |
| `pixel_array` | SPICE (`spice/pixel_array.spice`), drawn | vdd vss vref nbias pbias pd0..7 rst0..7 req0..7 |
| `reference` | xschem leaf | vdd vss nbias pbias ibias |
| `timer` | xschem leaf | vdd vss nbias tstart tmo |
| `line` | SPICE (`spice/line.spice`) | vdd vss vref pd0..7 rst0..7 req0..7 tstart tmo ibias |
| `readout` | SystemVerilog (`rtl/readout.sv`) | clk rst_n req[7:0] tmo cnt_en tmo_en hold n_sel[1:0] tmo_sel[1:0] / rst[7:0] tstart ev_valid ev_addr[2:0] ev_frame ev_timeout |
| photodiode | bench model (`spice/photodiode.spice`) | pd vss |

## Layout

`make layout` runs `layout/pixel_array.tcl` in Magic, which writes `build/layout/pixel.gds` and
`build/layout/pixel_array.gds`. The script places every device with the kit's generators and
takes its size from the netlisted pixel schematic, so a size changed in the schematic reaches the
layout. The unit is 39.2 um by 42.4 um and the array, eight units between two dummies, 392 um by
42.4 um.

![unit pixel](doc/pixel_layout.png)

The devices stand in five rows: the comparator's input pair with its tail, the loads and the
one-shot's delay source, the trip node's sink stack, and the p and n halves of the one-shot
logic. Each row has a channel of Metal3 tracks under it. The pair (M1, M2) and its loads (M3, M4)
are split into fingers in ABBA order, one row above the other. C_int covers the upper rows with
its bottom plate on vdd, and the delay capacitor sits under its corner. The comparator output,
the trip node, the detector node and the delay node are slow nodes driven by tens of nA, so
their nets climb short Metal4 spines between the gates of the rows they cross (out 4.7 fF,
trip 5.6 fF, late 3.6 fF, delay 6.3 fF of wiring). The other nets that leave a row climb spines
at the right of the unit. vdd, vss, vref, nbias and pbias run through every unit at the same
place, so the units abut, and pd, rst and req have Metal4 pins on the array's lower edge.

![pixel array](doc/pixel_array_layout.png)

The dummy units at both ends hold C_int and the comparator's pair and loads at their places in
the unit, with every terminal on its rail. `make pictures` draws both pictures with KLayout.

## Results

Extracted figures come from the CI run `.ci/run` of commit dad12ed on a clean clone with
an empty HOME, on 2026-12-22. They simulate the extracted pixel array (line benches) or the
extracted unit (pixel and linearity benches), with the reference and the timer schematic; the
timeout, settling and startup rows are judged on the schematic, as specified. Schematic
figures come from `make schematic` at commit b19335d, outside CI, with the same benches and
circuit. The margin is the extracted figure's distance from its limit, as a share of the limit,
at the worst corner.

| Row | Limit | Schematic tt | ss_cold | ff_hot | Extracted tt | ss_cold | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_typ, function: TFnS errors (tfns) | 0 events | 0 | 0 | 0 | 0 | 0 | 0 | none | met |
| linearity: worst deviation from the fitted line, 50 pA to 20 nA | 3 % | 0.89 | stopped | 0.95 | 1.20 | 1.27 | 1.25 | 58 % | met |
| pixel_sigma: rate sigma at 1 nA, mean of 12 samples at tt | 2 % | 0.80 | | | 0.75 | | | 62 % | met |
| leakage: dark-equivalent current at 70 C | 10 pA | 3.40 | 1.44 | 6.94 | 3.33 | 1.41 | 6.75 | 33 % | met |
| power: line power, all pixels at 1 nA | 8 uW | 5.17 | | | 5.20 | | | 35 % | met |
| timeout: time-out set to 1 ms (schematic in both) | 0.7 to 1.3 ms | 0.96 | 1.16 | 0.78 | 0.96 | 1.16 | 0.78 | 10.6 % | met |
| settling: reference within 1 % after a 10 us ramp (schematic in both) | 20 us | 5.62 | 5.72 | 5.32 | 5.62 | 5.72 | 5.32 | 71 % | met |
| startup: reference within 1 % after a 1 ms ramp (schematic in both) | 20 us | 0 | 0 | 0 | 0 | 0 | 0 | 100 % | met |
| pixel req width (project's own) | at least 120 ns | 165 | 173 | 147 | 212 | 253 | 186 | 55 % | met |
| pixel dead time at 20 nA (project's own) | at most 500 ns | 211 | 236 | 164 | 339 | 413 | 274 | 17 % | met |
| pixel fires from a start below vref (project's own) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | none | met |
| model: model against transistor rates at 1 nA and 20 nA | 2 % | | | | 0.20 | 0.16 | 0.24 | 88 % | met |
| model t_os, the one-shot triggered directly (project's own) | at most 380 ns | | | | 247 | 297 | 214 | 22 % | met |
| jitter: rms period jitter at 50 pA, an estimate (stretch) | 0.5 % | | | | 0.097 | 0.090 | 0.110 | 78 % | met |
| centroid: located spot centre, first eight spikes (stretch) | 0.25 pitch | | | | 0.040 | 0.041 | 0.039 | 84 % | met |
| logic_bench: failures of the self-checking readout bench (RTL) | 0 | | | | 0 | | | none | met |
| logic_reset: unknown outputs after reset in Icarus (RTL) | 0 | | | | 0 | | | none | met |
| flow_violations: routing and antenna violations of the readout | 0 | | | | 0 | | | none | met |
| flow_setup: worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | | | | 39.15 | | | | met |
| flow_hold: worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | | | | 0.107 | | | | met |

Both configurations ended with SIGNOFF PASS in that run. The model, jitter and centroid rows
are judged on the pixel model with the parameters of the extracted unit, and the logic and flow
rows on the readout, which has no process corner; their figures stand in the tt column. On the
schematic, the linearity bench stopped with "timestep too small" at ss_cold, so that corner has
no schematic figure (`doc/failures.md`). The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the block's
pins, modes, timing and characteristics with its curves, from the same CI run.

The pixel model (`sunline/pixel_model.py`, the error budget's equations) takes its parameters
from block runs on the extracted unit at each corner (`sunline/model_bench.py`,
`benches/model/`), none of which holds a period that it is judged on: the pd capacitance from
the source current of equal falling and rising ramps across the swing, the leakage from a stair
of held pd levels, the comparator's delay from voltage ramps at the slopes of 20 nA, 5 nA and
1 nA, and t_os, its edge and the reset level from the one-shot kicked at 20 nA and at 1 nA. It
is then judged on photocurrent runs of the same unit at 1 nA and 20 nA. The jitter bench adds a
`.noise` run of the extracted comparator at its trip point, biased by the line's reference from
the state that a supply-ramp transient ends in, to the reset kTC and the shot noise, and says in
its output that the figure is an estimate. The centroid bench reads a Gaussian spot
of 1.5 pitch sigma from first-spike times on the model line with one fixed-seed mismatch draw,
by a log-parabola through the brightest three pixels; a plain centre of mass is 0.27 pitch off
on the same line (`doc/jitter_centroid.md`).

The readout's logic rows are judged by `make logic`, which runs the self-checking testbench
against its reference model (`tb/`) and the reset test in Icarus. The testbench covers the timer
held high after expiry at tmo_sel 0 to 3, every mode pin changed in every clock of the global
reset, two pixels firing in one clock at count 2^n - 1, hold in mid-frame with the time-out on,
and 200 segments of random traffic.

The extracted pixel bench gives the pd capacitance (1.116 pF at tt, 1.219 pF at ss_cold, 1.013 pF
at ff_hot), the comparator delay at 20 nA (88, 120 and 56 ns), the one-shot time (213, 253 and
186 ns) and the reset error (pd ends 1.9 to 5.7 mV above vdd). The comparator trips 2.6 to 3.4
mV above vref, so on the schematic its delay at 20 nA is under 25 ns; the extracted wiring on
its output and trip nodes adds the rest. The time-out of the dark tfns frame (two timer
periods) is 1.93 ms at tt, 2.33 ms at ss_cold and 1.57 ms at ff_hot. The twelve mismatch samples
of the extracted line gave rate sigmas from 0.49 to 1.09 %.

The extracted array's own configuration, `signoff/pixel_array.toml`, found no DRC error in the
unit or the array and matched both to their schematics in LVS. Its row is the systematic rate
spread of the eight extracted pixels at 1 nA, (max - min) / mean, with bench biases, no
mismatch and resets released 30 us apart (`benches/array.sp`). It allows 0.3 %: as a sigma of
eight pixels that is about 0.1 %, which adds under 0.01 % in root-sum-square to the random 0.8 %.

| Corner | array_spread | Rate at 1 nA |
|---|---|---|
| tt | 0.0071 % | 2229.5 Hz |
| ss_cold | 0.0065 % | 2045.4 Hz |
| ff_hot | 0.0076 % | 2445.8 Hz |

`make array-known` adds 5.5 fF (0.5 % of the pd capacitance at tt) to pd4 in a copy of the deck
and fails unless the spread grows by 0.4 to 0.6 %. On the extracted array at commit fb79136 the
spread went from 0.0071 % to 0.4913 %, a shift of 0.484 %.

The planted faults are caught in that CI run (4 of 4 in the line's configuration, 1 of 1 in the
array's): the delay capacitor drawn and netlisted at twice its side
(`tests/faults/delay_cap_doubled.patch`) by the dead-time row and by the model's t_os row, the
timer's threshold chain eight strips short by the timeout row, the timer not re-armed after a
time-out edge in the readout by the logic bench, and a gate on the wrong track in the layout
script by LVS of both drawn cells. With the delay capacitor doubled, the model's t_os grew from
215 to 298 ns to 528 to 702 ns in a faults check of that row alone at commit aa3a68b, outside CI,
while the model still agreed with the transistors within 0.23 %, because it follows the t_os
that it measures.

`make crossings` ran the pixel, timeout, settling and leakage benches at the three crossings of
the specification's ranges at commit e822668 (`doc/corners.md`), on the extracted unit and
array. Every row is met there. The req width comes nearest its limit at ff with 1.08 V and 70 C
(152 ns, 26 % over 120 ns), and the dead time at ss_cold (413 ns, 17 % under 500 ns).

The linearity bench runs one whole period at the three lowest currents, because a run with three
periods at every corner (`doc/linearity_periods.md`) gave the same rates from the first period
within 0.01 %. `make linearity-array` runs all eight extracted pixels at once, with three whole
periods at 50 pA, and parks pixels 3 to 7 by rst once they have their 20 periods. Its run at
commit f1c03c5, with the control loop mended (`doc/failures.md`), reached the end of its
28.5 ms in 1.9 h on one core and holds three whole periods at 50 pA
(`doc/linearity_array.md`). The linearity error of the whole array is 1.31 % there, against
1.20 % for one unit at a time at tt in the CI run of dad12ed. The rates agree with the unit's within 0.01 % up to 1.5 nA,
and the array's are 0.02 %, 0.06 % and 0.15 % lower at 3.6 nA, 8.5 nA and 20 nA; the cause was
not looked into.

### Readout flow

`make flow` takes the readout through the kit's stock OpenROAD flow (`flow/config.mk`) into
`build/flow`, and `flow/flow_report.py` reads the flow's own metrics after the final route and
the final extraction. The flow repairs and times the standard cells' slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners in one run, with a derate of 0.95 on early and 1.05 on late
delays. The constraints (`flow/constraint.sdc`) cut the paths into the first flop of each
synchroniser of req, tmo and the mode pins, and the paths from rst_n. Every output, rst and
tstart included, leaves 10 ns of the 50 ns period to what it drives.

The CI run of dad12ed gave the figures below. A run of the bench `flow` with two cores at commit
fad130c, outside CI, gave the same figures and took 85 s, most of it in detailed routing. The readout is 468 cells (109 flops) on a core of about 140 um square, 49 % full.

| Row | Limit | Figure | Status |
|---|---|---|---|
| flow_violations: routing and antenna violations after the final route | 0 | 0 | met |
| flow_setup: worst setup slack, slow and fast corners | at least 0 ns | 39.15 ns | met |
| flow_hold: worst hold slack, slow and fast corners | at least 0 ns | 0.107 ns | met |

The worst hold path is a synchroniser's step from its first to its second flop at the fast
corner, which the flow repairs to 0.1 ns (`HOLD_SLACK_MARGIN`). The worst setup path runs from
an output register to its port.

![routed readout](doc/readout_layout.png)

`make flow-picture` drew the routed block at the same commit.

`doc/error_budget.md` shares the linearity error and the rate sigma among the pixel's error
terms, from the CI run of dad12ed (`make budget`).

The CI run of dad12ed took 31 minutes (1865 s) on 8 cores, with nothing else running: 1600 s
for the line's rows and 254 s for its faults, with the array's configuration (700 s) beside
them. The two configurations run side by side and had more runs than cores for most of it. The
longest runs are tfns (15.5 to 17 min a corner), the mismatch samples (8 to 13 min each), the
array bench (10 to 12 min a corner) and the linearity bench (8 min a corner); the model, jitter
and centroid benches take 1 to 2 min at each corner. That is just over the 30 minutes that CI
aims at and under the 45 that it must not pass. The run before it, at 0ea5416, took 2389 s with
the `make linearity-array` record holding one core, and the one at b992959 2579 s, beside an
earlier run of that record, when the line benches still ran two threads each and the model's
ramp pixels fired many times (`doc/failures.md`). The line benches are slow because the kit's
MOS model needs time steps of at most 100 ns around every firing, and pixels that fire close
together need a tight truncation tolerance (`doc/failures.md`): in the third mismatch sample of
the CI run of b992959, each firing of the line took about 1,500 time steps.

## Tools and set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, Magic, KLayout, ngspice 45 with
XSPICE and d_cosim, Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME` with its
ihp-sg13g2 platform, Python 3 with the packages in `requirements.txt`, and
`signoff`, the sign-off command that judges every row of the specification. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is
listed in `signoff/pending`.

On a fresh machine these two commands do all the set-up:

```
make line    # netlists, layout, readout and packages, then the whole line in TFnS at the typical corner
make test    # the measurement code's tests
```

`make signoff` runs every bench of `signoff/sunline.toml` at every corner, and `.ci/run` is the
whole CI job, which signs off every configuration in `signoff/`. These targets run outside CI
and record their figures:

| Target | Run | Record |
|---|---|---|
| `make crossings` | pixel, timeout, settling and leakage at the six corners | `doc/corners.md` |
| `make schematic` | the specification's benches on the schematic netlists | `build/signoff/schematic` |
| `make array-known` | the array bench with 0.5 % more capacitance on one pd (about 22 min) | its last lines |
| `make linearity-array` | the whole extracted array, three periods at 50 pA, tt (hours) | `doc/linearity_array.md` |
| `make budget` | the error budget from the last sign-off run | `doc/error_budget.md` |
| `make pictures` | the layout pictures | `doc/*.png` |
| `make datasheet` | the datasheet and its plots from the last sign-off run | `doc/datasheet.md`, `doc/datasheet_*.png` |
| `make flow-picture` | the readout flow, then a picture of the routed block | `doc/readout_layout.png` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols; `make netlist` writes `build/netlist/` |
| `layout/` | the Magic script that draws the unit and the array, and the picture script |
| `spice/` | the array, the line and the photodiode bench model |
| `rtl/` | the readout |
| `tb/` | the readout's self-checking testbench, its reference model and the reset test (`make logic`) |
| `flow/` | the readout's OpenROAD flow configuration, constraints and report script |
| `benches/` | ngspice benches, their post scripts, the co-simulation wrapper, the crossings, records and their reports |
| `sunline/` | measurement code (rates, linearity fit, spread, readout events), the pixel's error budget and model, the model's benches, and the datasheet generator |
| `tests/` | pytest tests of the measurement code and the budget on signals with known answers, test cases, and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, failure log, error budget, notes on jitter and spot location, records of corners, crossings and linearity, layout pictures |
