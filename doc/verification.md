# Verification of sunline

sunline is signed off by `signoff`, in two configurations that CI runs side by side. Only a run
whose last line is `SIGNOFF PASS` is signed off.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/sunline.toml` | models | every row of the specification and the project's own pixel, model and standby rows, at tt, ss_cold and ff_hot, with the planted circuit and logic faults |
| `signoff/drawn.toml` | analog | DRC, LVS and C-only extraction of `pixel`, `pixel_array`, `reference`, `timer` and `line`, the LEF of `line`, one short row on each drawn block alone and one on the macro, and the layout fault |

## Every bench on extracted cells

Every cell of `signoff/sunline.toml` has a layout key, so every bench simulates C-only
extractions: the line macro for the line benches, the unit pixel for the one-pixel benches, and
the reference and the timer for the benches that take them alone. The first lines of each run's
`cells.spice` say so (for example "line, extracted by Magic"). In the line's configuration the only
cells simulated from their SPICE netlists are the kit's standard cells that stand in for the
readout's drivers and input buffers; the drawn cells' configuration extracts those too.

| Bench | Circuit | Rows |
|---|---|---|
| tfns | the macro with the readout in co-simulation, woken from standby after power-on, a spot in TFnS and then a dark scene | function_typ, function |
| uniform | the macro free-running at 1 nA | pixel_sigma (12 fixed-seed mismatch samples), power |
| leakage | the macro at 70 C, zero photocurrent, pd at eight levels from the reset level (pixel 0, dark first) down to about 70 mV above vref | leakage |
| settling, startup | the macro held in reset with bias_en high, supply ramps of 10 us and 1 ms, ibias metered | settling, startup |
| standby | the macro held in reset, dark, sent to standby at 40 us, its supply and ibias metered over the last 100 us of 4 ms of standby and over 100 us at 2 ms, and trip, s2 and oa read against their rails | standby_current_tt, standby_current_ss_cold, standby_current_ff_hot, standby_drift, standby_levels |
| wake_up | the macro held in reset, woken after 100 us of standby and after one clock (50 ns) of it, ibias metered | wake_up |
| timeout | the timer with the reference and the pixels' bias gates, released after the readout's wake-up wait and restarted as the readout does it | timeout |
| first_period | the same circuit woken from standby with the timer's stage-2 nodes at vss, released after the wait, one period, 16 fixed-seed mismatch samples at ss_cold and ff_hot | first_period (mean +- 3 sigma) |
| linearity | the unit with the reference, eight currents from 50 pA to 20 nA | linearity |
| pixel | the unit with the reference: slope, comparator delay, one-shot, start below vref | the pixel rows of the project |
| model, jitter, centroid | block runs on the unit, the model, `.noise` of the comparator | model, model_one_shot, jitter, centroid |
| logic, flow | the readout in Icarus and through the kit's OpenROAD flow | logic_bench, logic_reset, flow_* |

The specification judges the time-out, settling and start-up rows on the schematic. They run on
the extracted timer and reference here, and the settling and start-up rows on the reference
inside the macro, with the pixels' and the timer's gates and the macro's wiring on its bias
lines, which is stricter. `make schematic` records the schematic figures outside CI.

What lies outside the macro stays a bench load and says so: the wires from the macro's pins to
the readout (`benches/readout_wires.spice`), the readout's input buffers and drivers, the
photodiodes and the bench's vref source. The one-pixel benches carry the wiring that the macro's
extraction puts on the bias lines outside the unit and the reference (400 fF on nbias, 85 fF on
pbias) as lumped loads.

## Node levels in standby

The standby bench judges trip, s2 and oa against their rails. Outside CI, its decks from the CI
run of commit 0207641 were run again at tt, ss_cold and ff_hot with every node of the extracted
macro written at the end of the 4 ms of standby (4.04 ms), and each node between 10 % and 90 %
of vdd was read: 92, 144 and 36 of the 2,831 nodes at tt, ss_cold and ff_hot. The gates of
transistors in the extracted netlist were searched for those nodes, and the only gates on any of
them are each pixel's OTA load pair on its diode-connected mirror; none is the input of a logic
gate. They are:

- vref, from the bench;
- each pixel's mirror, the diode-connected gate of the OTA's load (1.08 V at tt, 0.94 V at
  ss_cold), whose output out sits at vdd;
- nodes inside series stacks with no gate on them: the OTA's tail, the one-shot's sense,
  charge_gated, charge, clear_stack and pulse_stack2, the timer's q_s at ss_cold, and
  kick_source between the reference's kick device and its switch;
- the inner gate nodes of the kit's PSP model;
- nets that the C-only extraction gives the timer's rppd strips (one at tt and ff_hot, 44 at
  ss_cold). They carry wiring capacitance only, and signoff ties each to ground through 1e15
  ohm, so they take any level. The strips themselves are resistors between their ends, and the
  capacitance of their bodies is not on the resistors' nodes in these extractions.

## The drawn cells' configuration

| Row | Bench | Limit | Reason |
|---|---|---|---|
| array_spread | the array with bench biases, releases 30 us apart, one period at 1 nA | 0.3 % | a range of 0.3 % over eight pixels is a sigma of about 0.1 %, which adds under 0.01 % in root-sum-square to the random 0.8 % |
| reference_settling | the reference alone with the pixels' and the timer's bias gates and the macro's extracted bias wiring | 20 us | the specification's settling limit |
| timer_period | the timer alone on a bench bias, one period | 0.7 to 1.3 ms | the specification's time-out limit; the period k R_t C_t does not follow the bias |
| line_spread | the macro from one global reset at known currents 5 % apart, 1.00 to 1.35 nA | 0.3 % | as for the array |

Equal pixels leaving one global reset at one current fire within one 100 ns step of the line
benches, which can't resolve them, so line_spread gives each pixel its own current and compares
the charge that each collects to its first spike, current times time. The first spikes come 13
to 21 us apart. The charge rises with the current by about 0.01 % a step, as a comparator delay
of about 0.9 us after the crossing would make it (0.35 nA more current collects 0.3 fC more).

`make array-known` adds 5.5 fF (0.5 % of the pd capacitance at tt) to pd4 in a copy of the array
deck and fails unless the spread grows by 0.4 to 0.6 %. Run at commit 6733979, with the array's
shared lines carried across its dummies and the deck at ngspice's default charge tolerance, the
spread went from 0.0069 % to 0.4911 %, a shift of 0.484 %, as at commit fb79136 before them.

## The model

The pixel model (`sunline/pixel_model.py`, the error budget's equations) takes its parameters
from block runs on the extracted unit at each corner (`sunline/model_bench.py`,
`benches/model/`), none of which holds a period that it is judged on: the pd capacitance from the
source current of equal falling and rising ramps across the swing, the leakage from a stair of
held pd levels, the comparator's delay from voltage ramps at the slopes of 20 nA, 5 nA and 1 nA,
and t_os, its edge and the reset level from the one-shot kicked at 20 nA and at 1 nA. It is then
judged on photocurrent runs of the same unit at 1 nA and 20 nA. The jitter bench adds a `.noise`
run of the extracted comparator at its trip point, biased by the line's reference from the state
that a supply-ramp transient ends in, to the reset kTC and the shot noise, and says in its output
that the figure is an estimate. The centroid bench reads a Gaussian spot of 1.5 pitch sigma from
first-spike times on the model line with one fixed-seed mismatch draw, by a log-parabola through
the brightest three pixels (`doc/jitter_centroid.md`).

## Readout logic and flow

`make logic` runs the self-checking testbench against its reference model (`tb/`) and the reset
test in Icarus. The testbench covers the timer held high after expiry at tmo_sel 0 to 3, every
mode pin changed in every clock of the global reset, two pixels firing in one clock at count
2^n - 1, hold in mid-frame with the time-out on, and 200 segments of random traffic. For the
standby mode it raises en after standby for lengths from 1 to 1968 clocks (past the 1920-clock
wait and into the global reset), and drops en for the same lengths from a frame, with a mode
change during standby and a time-out edge within three clocks of the change, drops en on every
clock of a global reset after a frame ended by its count and by its time-out, and combines hold
and en in 40 trials. Requests arrive from three clocks before to three
clocks after every change of en, and the random traffic carries en pulses too. Two checks on
the RTL alone require that nothing happens while bias_en is low and that every wake-up lasts
the whole wait and global reset. The reset test drives en unknown and random like the other
inputs and counts bias_en among the outputs.

The two en sweeps take every length in the first 96 clocks of the wait and from 96 clocks before
its end on, and every 37th length between, where the readout only counts down. Every length
would cost the square of the wait, about 9 million clocks, and the bench runs twice in CI (once
for the logic fault), so the sweep of every length is a record outside CI, `make logic-full`
(at commit 0207641 it took both sweeps through all 1968 lengths, 8,978,983 clocks in all, with
failures = 0, in 13.5 minutes on one core).

`make flow` takes the readout through the kit's stock OpenROAD flow (`flow/config.mk`) into
`build/flow`, and `flow/flow_report.py` reads the flow's own metrics after the final route and
the final extraction. The flow repairs and times the standard cells' slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners in one run, with a derate of 0.95 on early and 1.05 on late delays.
The constraints (`flow/constraint.sdc`) cut the paths into the first flop of each synchroniser
of req, tmo, en and the mode pins, and the paths from rst_n. Every output leaves 10 ns of the 50
ns period to what it drives. In the CI run of commit 0207641 the readout was 583 cells (124
flops) after the final route, on a core of about 138 um square, 61.9 % full. The worst hold path
is a synchroniser's step from its first to its second flop at the fast corner, which the flow
repairs to 0.1 ns (`HOLD_SLACK_MARGIN`), and the worst setup path runs from an output register
to its port.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| delay_cap_doubled | the one-shot's delay capacitor at twice its side (8.6 um) in the pixel schematic, which the layout script reads | row pixel_dead_time, and row model_one_shot through the model's t_os |
| timer_short_chain | the timer's threshold chain eight strips short in the schematic; the timer script counts the strips in the netlist, so the drawn timer is short too | row timeout at ff_hot |
| timer_not_rearmed | the readout's timer not re-armed after a time-out edge | row logic_bench |
| kick_switch_left_out | the switch in series with the reference's kick device left out of its schematic and layout | row standby_current_tt |
| nbias_clamp_left_out | the reference's nbias clamp left out of its schematic and layout, a slip of under 1 uA | row standby_current_ss_cold |
| switch_gate_on_pulse | a gate on the wrong track in the pixel's layout script | LVS of `pixel`, `pixel_array` and `line` |

In the CI run of commit 0207641, the doubled delay capacitor gave dead times of 633 to 861 ns
and a model t_os of 612 to 776 ns over the corners, the short chain gave time-outs of 0.786,
0.949 and 0.633 ms at tt, ss_cold and ff_hot, without the kick switch the line drew 42.6 uA in
standby at tt, without the nbias clamp it drew 7.79 nA at ss_cold against 6.3 nA, and the logic
bench counted 1877 failures with the timer not re-armed. The faults took 352 s of the line's
configuration, at its end. The model follows the t_os that it measures, so it still agrees with
the transistors under the pixel fault (within 0.23 % in a faults check at commit aa3a68b,
outside CI), and the fault is caught by the rows on t_os and on the dead time.

## Records outside CI

`make crossings` ran the pixel, timeout, settling, leakage, standby and wake-up benches at the
three crossings of the specification's ranges at commit 44cad8e (`doc/corners.md`), on the
extracted unit, timer, reference and macro, the cells that ship. Every row is met there. The req
width comes nearest its limit at ff with 1.08 V and 70 C (174.8 ns, 46 % over 120 ns), the dead
time at ss_cold (425.2 ns, 15 % under 500 ns), the time-out at ss_cold (1.163 ms, 10.6 % inside
1.3 ms), the settling at ff with passives wcs (12.2 us), the leakage at ff with 1.08 V (4.18 pA)
and the wake-up at ff with passives wcs (19.6 us against 25.6 us). Each standby_current row
judges only its own corner, and the crossings' standby currents (1.73 to 246 nA) are printed
there for reference.

| Target | Run | Record |
|---|---|---|
| `make crossings` | pixel, timeout, settling, leakage, standby and wake-up at the three crossings of the specification's ranges | `doc/corners.md` |
| `make schematic` | the specification's benches on the schematic netlists | `build/signoff/schematic` |
| `make array-known` | the array bench with 0.5 % more capacitance on one pd | its last lines |
| `make standby-bound` | every element of the extracted macro in its standby state, the on devices' gate tunnelling included, at each corner | `doc/standby_bound.md` |
| `make logic-full` | the logic bench with every en pulse length through the wake-up wait | its last lines |
| `make linearity-array` | the whole extracted array, three periods at 50 pA, tt (hours) | `doc/linearity_array.md` |
| `make budget` | the error budget from the last sign-off run | `doc/error_budget.md` |

The linearity bench runs one whole period at the three lowest currents, because a run with three
periods at every corner (`doc/linearity_periods.md`) gave the same rates from the first period
within 0.01 %. `make linearity-array` runs all eight extracted pixels at once with three whole
periods at 50 pA. Its run at commit f1c03c5 reached the end of its 28.5 ms in 1.9 h on one core:
the linearity error of the whole array was 1.31 %, against 1.20 % for one unit at a time at tt in
the CI run of dad12ed (`doc/linearity_array.md`). It was not run on the macro.

## CI time

The CI run of commit 0207641 took 1550 s of wall time and 165.0 CPU-minutes (the `user` figure
of `time bash .ci/run`) on 8 cores, with nothing else running, the two configurations side by
side (the line's at -j 8, the drawn cells' at -j 3). Measured from the run folders, in minutes
of each run beside the others:

| Bench | Runs | Minutes in all | Longest run |
|---|---|---|---|
| mismatch | 12 | 51.5 | 5.1 |
| tfns | 3 | 28.2 | 11.1 |
| linearity | 3 | 26.4 | 9.1 |
| array (drawn) | 3 | 12.9 | 4.7 |
| model, jitter, centroid | 9 | 12.2 | 2.0 |
| line_pixels (drawn) | 3 | 10.3 | 3.7 |
| startup | 3 | 6.1 | 2.3 |
| standby, wake_up | 6 | 4.7 | 1.7 |
| pixel | 3 | 4.3 | 1.6 |
| logic | 1 | 3.6 | 3.6 |
| first_period | 32 | 3.4 | 0.2 |
| every other bench | 17 | 9.7 | 2.0 |

The planted faults took another 352 s of the line's configuration, at its end. The same design
at commit 40e7f14, whose CI run on a clean clone gave the same figures and verdicts on the same
day, took 2065 s and 220.6 CPU-minutes, with every bench slower in step (mismatch 70.8 minutes
in all, tfns 35.9, linearity 30.6), so we read the difference as the host's speed, not the
design's. The review's clean run at commit bad25c2, before the reference and the timer were
drawn, took 2046 s and 246 CPU-minutes. Simulated time was not cut and no sample or corner was
dropped.
