# Period jitter and spot location on the model

Both stretch rows are judged on the pixel model (`sunline/pixel_model.py`) with the parameters that
the model's block runs (`sunline/model_bench.py`) give on the extracted unit at the same corner.
The reference in those runs is the drawn one, extracted, with the bias wiring that the line
macro's extraction gives. The jitter bench adds one `.noise` run of the extracted comparator. Both are command benches at every corner.

## Period jitter at 50 pA

We add three independent noise sources in root-sum-square and give each as a share of the period
T at 50 pA. Voltage noise is turned into time through the pd slope at the trip point (I/C with the
model's leakage).

| Part | Source | Share of the period |
|---|---|---|
| comparator_pct | input-referred noise of the comparator from `.noise`, from 1/T up | sqrt(2) σ_v / (slope T) |
| ktc_pct | the reset switch's kTC on the pd capacitance | sqrt(kT/C) / (slope T) |
| shot_pct | the photocurrent's shot noise over the charge of one period, C ΔV | t_int sqrt(q / (C ΔV)) / T |

The figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the comparator's part comes from a small-signal `.noise` run at one operating point.

Both ends of a period are comparator decisions, each with its own noise above 1/T, so the
comparator's variance counts twice. The reset noise and the shot noise belong to one period each.
Note that every share is nearly independent of the current: the comparator's part is about
sqrt(2) σ_v / ΔV, and 50 pA enters only through the band's lower edge and the dead time.

The noise deck (`benches/comparator_noise.sp`) holds pd with a source at the comparator's trip
point from the block runs, with rst tied to vdd so that the one-shot's pulse stays low. The
line's reference (extracted) gives nbias and pbias through the macro's bias wiring, so its
noise reaches the OTA's tail and loads as in the line; the supply is an ideal source. The
reference's operating point at full supply does not converge at ss_cold or ff_hot, so the
command first runs the same circuit as a 100 µs transient from a supply ramp and hands its last
point to `.noise` as `.nodeset` lines. The output noise of the OTA is integrated from 1/T to
1 GHz and divided by the OTA's low-frequency gain. The run fails unless:

- ngspice reports no error and names the Sparse solver, which the sign-off header leaves as the
  default;
- the operating point that `.noise` finds holds nbias and pbias within 1 mV of the transient's
  last point (ngspice may still step its sources from the `.nodeset` guess);
- the spectrum starts below 1/T and ends where the gain has fallen to under a hundredth of its
  low-frequency value;
- the gain at the bias is at least half the OTA's peak gain in a DC sweep of ±20 mV around it.

The noise is taken before the starved inverter. The inverter's pole narrows the band, so the
comparator's part is an upper bound. The reference and the 1 kΩ vref source resistance are in
the run, and their noise is included.

Left out of the estimate:

- the shot noise of the leakage and dark currents, which stay under 7 pA at 70 C on the leakage
  row, against 50 pA;
- the first crossing of a slow ramp by a wide-band noise. With many independent noise samples in
  the crossing window it comes early and spreads less than σ_v / slope, so the linear estimate is
  the larger one.

## Spot location under first-eight-spikes readout

The model line has eight pixels at a pitch of 1, pixel i at position i. A Gaussian spot of 1.5
pitch sigma lights it, integrated over the photodiode's 10 µm of the unit's 39.2 µm pitch. Its
peak, the current of a pixel with the spot centred on it, is 20 nA. At the top of the linearity
range the three brightest pixels fire within about 40 µs, and one clock step is at most 0.25 % of
their times.

After the global reset every pixel integrates from its reset level and fires once (n_sel = 3), so
its first-spike time is the integration time to its trip point plus the comparator's lag. Each
pixel gets one fixed-seed draw (seed 1) of comparator offset and C_int. Their sigmas come from the
kit's matching figures and the sizes in `build/netlist/pixel.spice`, as in the error budget. The
times are quantised to the next edge of the 50 ns readout clock.

Each pixel's intensity is taken as the inverse of its time. The spot is located by a log-parabola
through the brightest pixel and its two neighbours. The log of a Gaussian is a parabola, so the
vertex is unbiased at the line's ends. A plain centre of mass is pulled towards the middle by
about 0.27 pitch with the spot at 1.5 pitch, and the bench prints its worst error beside the
row's figure for comparison.

The figure (error_pitch) is the worst absolute error over spot centres from 1.5 to 5.5 pitch in
steps of 0.1. The comparator offset (about 3.4 mV, 0.8 % of the swing) carries most of it.

Left out of the scan:

- the photocurrent's shot noise on the times, about 0.06 % of each, against the offset's 0.8 %;
- the time-out. With the spot at 1.5 pitch, the pixel at the far end sees about 24 pA and fires
  after about 18 ms, later than a time-out with tmo_sel = 3 (about 7.7 ms), but the estimator
  reads only the brightest three.

## Results

The jitter figures come from `signoff sim signoff/sunline.toml jitter --corner tt,ss_cold,ff_hot -j 3`
at commit 25fa60a, with the line's reference biasing the comparator; the centroid figures from
`signoff sim signoff/sunline.toml centroid --corner CORNER`, one corner at a time, at commit
01133d0. Both runs were outside CI. Both rows are met at every corner. With bench currents into
diodes in place of the reference (commit 01133d0), the comparator noise read 209.1, 191.7 and
237.2 µV, within 1.1 % of the figures with the reference. These runs do not separate the
reference's own noise from the change of bias that it brings.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| jitter.rms_pct | 0.5 % | 0.0972 | 0.0901 | 0.1099 |
| comparator_pct | | 0.0750 | 0.0681 | 0.0884 |
| ktc_pct | | 0.0155 | 0.0140 | 0.0182 |
| shot_pct | | 0.0598 | 0.0573 | 0.0627 |
| comparator noise at pd (uV rms) | | 207.9 | 191.4 | 234.7 |
| OTA gain at the trip point | | 24.1 | 26.3 | 21.2 |
| pd above vref at the trip point (mV) | | 2.58 | 2.23 | 3.12 |
| period at 50 pA (ms) | | 8.73 | 9.66 | 7.96 |
| centroid.error_pitch | 0.25 pitch | 0.0398 | 0.0405 | 0.0389 |
| centre of mass, worst error (pitch) | | 0.271 | 0.271 | 0.271 |
| comparator offset sigma (mV) | | 3.38 | 3.37 | 3.38 |

Each run took 2 to 4.5 minutes, nearly all of it the model's block runs. The slowest were jitter
and centroid at ff_hot (255 s and 249 s, each beside the other on a second core), which set the
benches' `minutes` then. The jitter run with the reference's bias transient took 344 s for its
three corners side by side. At commit 5ff4176, where each ramp pixel of the model's block deck
fires once (`doc/failures.md`) and the bias transient steps at 100 ns, the same three-corner runs
took 87 s for jitter and 89 s for centroid, and every figure of the table was unchanged in its
fourth digit (jitter.rms_pct 0.0972, 0.0901, 0.1099; centroid.error_pitch 0.0398, 0.0405,
0.0389).
