# sunline

sunline is an eight-pixel line of integrate-and-fire luminance pixels on IHP SG13G2 with a
time-to-first-n-spikes (TFnS) readout. It is the pixel line of a slit sun sensor for spinning
probes: a global reset starts every pixel from VDD at once, the most strongly lit pixels fire
first, and the readout reports the first 2^n addresses or stops at an RC time-out. Between
frames each pixel fires at f = Iph / (C (VDD - Vref)), with Vref a bench voltage 0.4 V below VDD
and C the whole capacitance of its pd node (about 1.1 pF).

This is the first cut: every analog block is transistors on the PDK, the readout is
SystemVerilog co-simulated in ngspice, and the line works at the typical corner. Nothing is
drawn yet.

## Block diagram

```
             vref (bench, VDD - 0.4 V)
               |
 pd[i] ---+----|------------------------------------------------+
          |   pixel[i], i = 0..7                                 |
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
| `pixel` | xschem leaf | vdd vss vref nbias pbias pd rst req |
| `reference` | xschem leaf | vdd vss nbias pbias ibias |
| `timer` | xschem leaf | vdd vss nbias tstart tmo |
| `line` | SPICE (`spice/line.spice`) | vdd vss vref pd0..7 rst0..7 req0..7 tstart tmo ibias |
| `readout` | SystemVerilog (`rtl/readout.sv`) | clk rst_n req[7:0] tmo cnt_en tmo_en hold n_sel[1:0] tmo_sel[1:0] / rst[7:0] tstart ev_valid ev_addr[2:0] ev_frame ev_timeout |
| photodiode | bench model (`spice/photodiode.spice`) | pd vss |

## Results

All figures are from simulations of the schematic netlists (no layout exists yet), made by the
CI run `.ci/run` of commit 72c0edf on a clean clone, on 2026-12-22. The model, logic and flow rows have no bench yet;
`signoff/pending` lists them with every other open item.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typ, function: TFnS errors (tfns) | 0 events | 0 | 0 | 0 | met |
| linearity: worst deviation from the fitted line, 50 pA to 20 nA | 3 % | 1.13 | 1.18 | 1.10 | met |
| pixel_sigma: rate sigma at 1 nA, mean of 12 samples at tt | 2 % | 0.81 | | | met |
| leakage: dark-equivalent current at 70 C | 10 pA | 1.15 | 0.48 | 2.91 | met |
| power: line power, all pixels at 1 nA | 8 uW | 2.07 | | | met |
| timeout: time-out set to 1 ms | 0.7 to 1.3 ms | 0.96 | 1.16 | 0.78 | met |
| settling: reference within 1 % after a 10 us ramp | 20 us | 5.62 | 5.72 | 5.32 | met |
| startup: reference within 1 % after a 1 ms ramp | 20 us | 0 | 0 | 0 | met |
| pixel req width (project's own) | at least 120 ns | 180 | 197 | 156 | met |
| pixel dead time at 20 nA (project's own) | at most 500 ns | 400 | 461 | 339 | met |
| pixel fires from a start below vref (project's own) | 1 | 1 | 1 | 1 | met |

The pixel bench also gives the pd capacitance (1.10 pF at tt, 1.20 pF at ss_cold, 1.00 pF at
ff_hot) and the reset error (pd ends 2 to 7 mV above vdd). The time-out of the dark tfns frame
(two timer periods) is 1.93 ms at tt, 2.33 ms at ss_cold and 1.57 ms at ff_hot.

The twelve mismatch samples of the line gave rate sigmas from 0.48 to 1.15 %.

At the three crossings of the specification's ranges (`make crossings` at commit 7eb1564, outside
CI) the pixel, timeout, settling and leakage rows are all met on the schematic netlists. The req
width comes nearest its limit at ff with 1.08 V and 70 C, where the one-shot's t_os is shortest
and req lasts 123 ns against the 120 ns minimum. The time-out spans 0.78 to 1.16 ms over all six
corners.

The CI run took 23 minutes (1405 s) on 8 cores. The line benches are slow because the kit's
MOS model needs time steps of at most 100 ns around every firing, and pixels that fire close
together need a tight truncation tolerance (see `doc/failures.md`): in that run tfns took 10 to
12 minutes a corner, linearity 15, and each mismatch sample 7 to 8.

## Pixel array

The eight pixels and their end dummies form `pixel_array` (`spice/pixel_array.spice`), which is
to be drawn as one unit array in Magic. It has a configuration of its own,
`signoff/pixel_array.toml`, of kind analog, which lists `pixel` and `pixel_array` for DRC, LVS
and C-only extraction and holds one row on the array alone. No layout exists yet, so that row
stands in `signoff/pending` and is held to its limit on the schematic.

The row is the systematic rate spread of the array, (max - min) / mean of the eight rates at
1 nA with no mismatch (`array.spread_pct`, at most 0.3 %). The bench (`benches/array.sp`) feeds
the array from bench currents into diodes of the reference's output sizes, with vref behind 1 kOhm
and the line's estimated wire loads. The pixels leave reset 30 us apart, so that no two of them
fire within one integration step, and each rate is taken over one whole period after the first
spike.

| Corner | spread_pct | Rate at 1 nA | Run time |
|---|---|---|---|
| tt | 0.00022 % | 2247 Hz | 8.8 min |
| ss_cold | 0.00026 % | 2064 Hz | 8.0 min |
| ff_hot | 0.00044 % | 2460 Hz | 8.1 min |

These figures come from `signoff sim signoff/pixel_array.toml array --corner CORNER` on the
schematic, run outside CI with the three corners side by side on a shared 8-core machine.

`make array-known` checks that the bench resolves the row. It adds 5.5 fF (0.5 % of the pd
capacitance at tt) to pd4 in a copy of the deck under `build/`, runs both decks at tt and fails
unless the spread grows by 0.4 to 0.6 %. In its run the spread went from 0.0002 % to 0.4915 %,
and pixel 4 alone slowed (2236.0 Hz against 2247.1 Hz).

## Tools and set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice 45 with XSPICE and
d_cosim, Icarus Verilog 13, Python 3 with the packages in `requirements.txt`, and `signoff`, the
sign-off command that judges every row of the specification. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`.

On a fresh machine these two commands do all the set-up:

```
make line    # netlists, readout and packages, then the whole line in TFnS at the typical corner
make test    # the measurement code's tests
```

`make crossings` runs the pixel, timeout, settling and leakage benches outside CI, at the three
crossings that the specification's ranges allow (ff at 1.08 V and 70 C, ff at 70 C with passives
wcs, ss at 0 C with passives bcs) and at the specification's own corners. The crossings are
corners of `benches/crossings.toml`, which includes the sign-off configuration, so they never
enter CI. The target writes every figure of those runs to `doc/corners.md`.
`make signoff` runs every bench of `signoff/sunline.toml` at every corner, and `.ci/run` is the
whole CI job, which signs off every configuration in `signoff/`. `make array-known` is the
array bench's known-answer run (about 14 minutes).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols; `make netlist` writes `build/netlist/` |
| `spice/` | the line and the photodiode bench model |
| `rtl/` | the readout |
| `benches/` | ngspice benches, their post scripts, the co-simulation wrapper, the crossings and their report |
| `sunline/` | measurement code (rates, linearity fit, spread, readout events) |
| `tests/` | pytest tests of the measurement code on signals with known answers, and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, failure log and the record of corners and crossings |
