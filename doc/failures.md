# Design failures

Each failure met while building sunline, with its cause and the fix. Figures come from runs made
while designing, outside CI, unless a CI run is named.

## Photodiode model leaked more than any dark current

The first photodiode model instanced the kit's n+/p-substrate diode (dantenna, 10 um x 10 um)
for its junction capacitance. At 1.2 V and 70 C that model carries 0.26 nA of soft-breakdown
reverse current, five times the dimmest pixel's photocurrent and far above the dark current,
and it would have made the dark scene fire before the time-out. The bench model now takes only
the charge and forward current of the kit's junction parameters, with the dark current set
apart (doubling every 8 C).

## Forward junction did not converge

With the forward current written as a plain exponential, a node lit with 1 uA at the operating
point went to -1e9 V: a behavioural source has no junction limiting, so Newton's steps ran away.
The exponential now continues as a straight line beyond 30 thermal voltages, and the node
settles at -0.64 V. The depletion charge is carried on linearly beyond half the built-in
voltage of forward bias, as SPICE does with fc, so it stays defined there.

## Line floated at the tfns operating point

ngspice solves the operating point before Icarus runs, and the co-simulated rst outputs read 0
there, so every lit pd floated and the transient could not start. A power-on pulse ORed onto rst
and tstart cured that at tt. At ss_cold and ff_hot the operating point of the whole line still
failed, because the reference's own operating point at full supply does not converge there
(gmin and source stepping both fail). Every line bench now ramps the supply and vref up from
0 V in 10 us, which is also how the line starts on silicon, and releases rst at 40 us. The
power-on pulse was then no longer needed and was removed.

## Readout clock set the time step of the whole line

With the 20 MHz clock as a source in ngspice, through an adc_bridge or as an XSPICE oscillator,
every clock edge became a time point of the line: 200 us of the tfns bench took four minutes
with behavioural pixels, and the 2.85 ms run would have taken about an hour with transistors.
The clock and the event receiver now run inside Icarus (`benches/readout_clock.sv`), so ngspice
steps only where the line moves. In the CI run of commit eb5b77d the whole tfns run took 10
minutes at tt.

## Icarus could not step back

d_cosim can't undo a step that Icarus has already run. When a readout output changed inside a
step, d_cosim cut the step back to that time, ngspice then went back past an input event, and
ngspice printed "time reversal" errors at each timer restart. The outputs now leave d_cosim
100 ns after the clock edge, which is the longest step of the tfns run, so no step is ever cut.
The 100 ns latency on rst and tstart is far inside the one-shot time and the timer period.

## Timestep too small at pixel firings

Every bench with the line stopped with "timestep too small" at a pixel firing once ngspice took
steps of about 1 us, with the failing node at vdd, vref, pd or nbias depending on the run. No
solver option cured it (chgtol, abstol, gmin, maxord, rshunt, trtol, trap or Gear). The cause is
the gate-channel tunnelling term of the kit's PSP 103.6 model: with that term switched off in a
scratch copy of the models, the same runs pass, and no single device is to blame. The runs that
work take steps of at most 100 ns around every firing. A series resistance on the bench supply
made the failure come earlier, so the line benches use an ideal supply source.

- The line benches run with Gear integration, chgtol = 1e-17 and a 100 ns step limit. Without
  chgtol the uniform bench still failed at ss_cold. Four of them later dropped chgtol again
  ("The line benches spent most of their time at firings", below).
- A step clock was tried (a digital oscillator that drives nothing and whose rate rises near
  each firing, so that ngspice takes long steps on the ramps only). It passed the uniform bench
  once but gave failures without a node ("cause unrecorded") elsewhere, so it was dropped.
- The eight-pixel linearity run failed at every setting tried, even with a 100 ns limit, so the
  linearity bench runs one pixel of the line at a time with the line's reference. trtol = 1,
  which later cured the common firings below, was not tried on it.

## tfns stopped after its last check at tt

With chgtol = 1e-17 the tfns run at tt stopped with "timestep too small" at 2.124 ms, as all
eight pixels left the global reset that follows the dark frame's time-out, although every event
had been checked by then. The run now stops at that global reset, which is the last event the
bench judges.

## Pixels fired together in the uniform line

In the CI run of commit a59d54b, eleven of the twelve mismatch samples at tt ended, and two of
them read a rate sigma of 31 %: up to six pixels fired in the same 100 ns step as another pixel,
and some of them a second time a few us after their own spike. Another sample stopped with
"timestep too small" at vref. A scratch five-pixel deck (not kept), with the reference and the
line's wire loads, set the first spikes of four pixels 0.5, 1, 2 and 4 us before that of the
fifth at 1 nA. It showed the same: with 100 ns steps, reltol = 1e-3 and the default truncation
tolerance four pixels fired at one instant, and with reltol = 1e-4, as the benches run, it
stopped at vref. With 5 ns steps the four fired 0.49, 0.98, 1.93 and 3.83 us before the fifth,
as their photocurrents imply, so the pixels do not couple through vref, nbias or pbias at this
spacing; the common firing is an error of the integration. rshunt = 1e15 gave the right
spacing in that deck but not in the mismatch samples. trtol = 1 (default 7), which limits the
local truncation error, gave the 5 ns answer in the deck within 20 ns and removed the common
firings in the three bad samples (sigma 0.74, 0.86 and 0.77 %), at 1.5 times the run time; a
20 ns run of the 0.86 % sample gave the same spike times to 0.1 us and the same sigma. The
uniform and tfns benches, where pixels fire close together, run with trtol = 1, and the uniform
bench starts each pixel at 20 nA for 18 us so that its run is 640 us instead of 1 ms (the same
sample gave the same sigma, 0.86 %, in 290 s instead of 510 s).

## Extracted wiring slowed the comparator and the one-shot

The first layout ran every net that leaves its device row up a Metal4 spine at the right of the
unit. It passed DRC and LVS, but its extraction put 41 fF on the OTA output (out), 56 fF on the
second stage's output (trip) and 52 fF on the one-shot's detector node (late), all nodes driven
by tens of nA. The pixel bench on that extraction gave a dead time of 1776 ns at ff_hot against
the 500 ns row (a run made while designing, outside CI).

The second layout gives out, mirror, trip, late and delay local spines that pass between the
gates of the rows they cross, and puts the comparator's loads and the delay source in the row
above the pair. That cut out to 6.3 fF, trip to 6.6 fF, late to 5.1 fF and delay to 7.6 fF, and
the dead time to 544 ns at ff_hot and 843 ns at ss_cold. Runs on copies of the extracted
netlist with the wiring capacitance of one net removed at a time (outside CI) showed that the 6
fF on out cost 115 ns of comparator delay at tt, trip's 68 ns, and late and delay together 84 ns
of one-shot time. The circuit had no margin for any wiring on those nodes.

Fix: the OTA's tail is three nbias units (300 nA instead of 100 nA), and the detector's sink
MK2 one unit (100 nA instead of 50 nA). The slot order of each channel puts out, late and delay
nearest the row they cross. After the change the extracted pixel bench gave dead times of 274,
338 and 414 ns at ff_hot, tt and ss_cold, and req widths of 186, 212 and 253 ns; at the
crossings the req width was 152 ns at ff and 1.08 V and the dead time 342 ns at ff 70 C with
passives wcs (design-time runs). The line draws about 0.3 uA more a pixel. A tail cut in length
to keep the row short (W/L 1.2/1.6) gave only 1.8 times the current at ss_cold, because the
nbias units are 4 um long, so the tail is one 3 um wide device of unit length.

## Gate leakage grew with the tail current

The leakage bench at ff_hot rose from 2.9 pA to 6.9 pA on the schematic once the tail carried
300 nA (design-time runs). With pd near vdd the input device M1 carries the whole tail current,
and its gate-to-channel tunnelling grows with the inversion charge under the gate, which in weak
inversion is proportional to the drain current. The row's limit is 10 pA, so it is met, but the
3 pA share of the architecture's leakage budget for the input device is exceeded. A shorter
input pair at the same area (W/L 3.75/1.0 instead of 2.5/1.5) would hold the offset and cut the
inversion charge by 0.44; it was not tried.

## Linearity on the schematic stopped at ss_cold

With the tripled tail, the linearity bench on the schematic netlist (`make schematic`) stopped
with "timestep too small" at ss_cold, at 232 us of the 651.8 pA run (node vref) and at 763 us of
the 1.534 nA run (node xref.casc), so that corner gave no schematic figure. The same deck on the
extracted unit ran through at all three corners, before and after the low currents were cut to
one period (the later runs are unchanged). The extraction's wiring capacitance on the comparator
nodes is the only difference, so the schematic record stays without a linearity figure at
ss_cold. trtol = 1, which cured the common firings of the line benches, was not tried here.

## Icarus left in-place steps of array elements unresolved

The first logic testbench counted its pixel pulses with `--pulse_left[i]` and `++pixel_level[i]`.
Icarus 13 compiled it without a message, but vvp refused to run the result with "unresolved
functor reference", once for each array element stepped in place. The testbench now writes each
step as a plain assignment (`pulse_left[i] = pulse_left[i] - 1`).

## The model's one-shot read long when kicked deep

The model's block deck first triggered the one-shot by pulling pd 10 mV below vref with a 20 uA
sink held on for 100 ns. The switch's gate then stayed low for 271 ns at tt, against 213 ns in a
firing of the pixel bench (`signoff sim` runs of the model bench, outside CI). The sink held pd
down after the comparator had tripped, and the deep overdrive slewed the OTA to its rail, so its
recovery, which the one-shot waits for, took longer. The kick now stops 3 mV below vref and lets
go after 25 ns, nearer a firing's overdrive, and t_os reads 248 ns at tt. The remaining 35 ns
against the pixel bench's firing (213 ns) was traced later in scratch runs at tt outside CI,
which saved the one-shot's nodes in the pixel bench and in a copy of the block deck with the
20 nA kick moved from 2 us to 6 us after the release (t_os 247.4 ns there, against 252.8 ns).
In both, the pulse ends on the delay chain, not on the comparator, but the delay capacitor only
starts to charge once `fired` falls, that is once the comparator has recovered: 32.8 ns after
req rose in the kick against 11.5 ns in the firing, because the kick leaves pd 5.5 mV below the
trip point and the OTA's output 60 mV lower when the switch closes. That accounts for 21 ns; the
delay node then took 9.5 ns longer to reach vdd/2 in the kick, which was not traced further.
Kicks to 1 mV and 0 mV below vref (instead of 3 mV) gave 241 and 238 ns. So t_os as the
one-shot's own delay is about 200 ns, and what a firing adds to it, the comparator's recovery,
grows with the overdrive. The model agreed with the transistors within
0.25 % with either kick, because the OTA lag that the ramps give takes up part of the
difference, so the agreement alone could not show the error.

## The whole-array record restarted after its end

`make linearity-array` writes its edges every 5 ms of simulated time from a `stop when` and
`resume` loop in the deck's control section. Its run at commit c42a52e reached the end of its
28.5 ms after 1.9 h, and a last `resume` after the loop then started the transient again from 0,
so the final `wrdata` would have come after a second full run. The second pass was not waited
for, and the record was taken from the checkpoint at 25 ms, which holds two whole periods at
50 pA instead of three. The last `resume` is gone: the loop's own last `resume` already runs
to the end. The run at commit f1c03c5 ended after its 28.5 ms with three whole periods at
50 pA and an error of 1.31 %, as the 25 ms checkpoint had given.

## The line benches ran on two cores each

The tfns, linearity, mismatch, power and leakage decks did not set `num_threads`, so ngspice
ran each on its OpenMP default of two threads. A sign-off run at -j 8 beside the array's
configuration at -j 3 then asked for about twenty cores on eight, and the CI run of b992959 took
43 minutes (with the whole-array record holding a ninth job). A 150 µs cut of the third mismatch
sample's deck from that run, run outside CI at tt, took 242 s of CPU on one thread and 316 s on
two (160 s wall), so the second thread bought a shorter wall time at a quarter more CPU, which a full
machine cannot give. Every deck now sets `num_threads=1`.

## The model's ramp pixels fired again and again

The model's block deck drives pd of three pixels through 1 kΩ with ramps that fall 25 mV past
vref, hold there for 1 us and then return to vdd. Held below vref, each pixel fired again at
every end of its one-shot: in the `signoff sim` jitter run of commit 25fa60a at ff_hot
(outside CI) the 5 nA ramp gave 22 requests from 35.2 to 42 us, the 20 nA ramp 8 and the 1 nA ramp 9, against the one that the model reads. Those firings
took about three quarters of the deck's 41,700 time steps, and the 5 nA pixel's were still going
when the 20 nA ramp crossed vref at 40.4 us, although the deck said that no two firings came
within 4 us. The first rise of req now latches a node that switches the ramp's drive to vdd.
Against the CI run of 0ea5416, a `signoff sim` run of the model bench at all three corners
with the latch (outside CI) gave the same 5 nA and 1 nA delays to 0.1 ns; the 20 nA delay, the
one ramp that the 5 nA pixel's extra firings overlapped, moved by +3.0, +1.1 and -3.9 ns at tt,
ss_cold and ff_hot; model.error_pct moved by under 0.002 points; and the three corners took
134 s side by side, where each took 200 to 400 s in that CI run beside other jobs. In the CI run
of dad12ed every ramp gave one request at every corner, and no two requests of the deck came
within 5 us.

## The resistor generator's terminals were 0.46 um off

Magic's rppd generator places its cell by a fixed box 0.46 um inside its guard ring, but the first
`strips` procedure took the strip ends from the cell's drawn outline. The first timer joined none
of its strips: LVS found 44 unjoined resistors and DRC flagged M1.b at the joins. `strips` now
takes the ends from the placed instance's own box. The generator's Metal2 pads at the strip ends
(0.13 um²) also failed M2.d (0.144 um²), so `strips` grows each to 0.16 um².

## C_t came out 30 um square

The kit's cap_cmim generator limits w and l to 30 um unless wmax and lmax are given, and it does so
without a message, so C_t (51.1 um) would have been drawn 30 um a side, 35 % of its area. `cap`
now passes the plate's own size as the limit. The timer script also first named a procedure
`units`, which replaced Magic's own command of that name and broke the run; it is now
`mirror_units`.

## The array sat 0.06 um high in the macro

Magic reads a p-well under each lower vss rail back from the cells' GDS, 0.06 um below the
drawn outline, and `getcell` places a cell by that box. The first macro put the array 0.06 um
high, so its tracks met the reference's with a step, a vref pin at the array's edge made an M3.b
notch with nbias, and the LEF abstract put the macro's edge 0.06 um below its pins. The line
script now places every cell by its origin and sets the macro's outline to the drawn one before
it writes the LEF.

## The reference settled more slowly in the macro than alone

The settling bench ran the reference alone with gate-line loads of three nbias units and two
pbias units a pixel and 50 fF of estimated wiring on each bias line. The drawn macro puts 440 fF
of wiring on nbias and 95 fF on pbias outside the reference, and each pixel has 28 um² of nbias
gate (the comparator's 300 nA tail, the crowbar sink stack, the recovery assist and the sense
sink), not the 12 um² of three units. In `signoff sim` runs at tt outside CI the extracted
reference settled in 6.6 us alone with the old loads, 8.2 us with the extracted wiring, 9.6 us
with the pixels' real gates as well, and 12.3 us inside the extracted macro. What makes up the
last 2.7 us inside the macro was not traced. The settling and start-up rows now run on the
macro, and the reference's own row in the drawn cells' configuration takes the extracted wiring
and the real gates as its loads.

## The line benches spent most of their time at firings

In a mismatch sample of the uniform bench, each pixel firing took about 1,750 time steps, most
of them of 10 fs, which was three quarters of the run's 36,000 steps. The line benches set
chgtol = 1e-17 against "timestep too small" (above), and with trtol = 1 that charge tolerance
held every firing to femtosecond steps. Runs outside CI, on one deck at a time at tt unless
named, compared ngspice's default charge tolerance (1e-14 C) with 1e-17:

| Deck | chgtol = 1e-17 | Default | Difference |
|---|---|---|---|
| uniform, mismatch sample 1 (before the reference was drawn) | 36,220 steps | 13,835 steps, 232 s | rates within 0.0003 % |
| tfns | 930 s beside other runs | 421 s | the same events, to the last digit |
| line_pixels | about 345 s | | charges within 0.01 fC (0.002 %) |
| array | 450 s | | rates within 0.1 Hz, spread 0.0070 % and 0.0069 % |
| linearity | | | rate at 20 nA 0.48 % higher, the others within 0.01 % |

With the default, array and line_pixels ran at all three corners in 15.5 CPU-minutes for the six
runs, and the default also took tfns at ss_cold and ff_hot and all twelve mismatch samples to
their ends. At 20 nA the linearity bench's rate moved by 0.48 %, a dead time about 110 ns
shorter, so the decks that time firings at high currents (linearity, pixel and the model's block
decks) keep chgtol = 1e-17, and so does the short leakage deck. The three line benches at about
1 nA (uniform, array and line_pixels) and tfns, which judges the order and count of first spikes
and the time-out rather than any rate, run with the default.

## The nbias clamp cut the reference current by 3 %

The first cut of the standby clamp on nbias (M31) was a 0.5/0.5 um NMOS, long enough, we
thought, to keep its off current small. The kit's lv NMOS leaks more at 0.5 um than at the
minimum length, as a halo implant would make it: at ff_hot, with VGS = 0 and VDS = 1.32 V, a 1
um wide device leaks 1.1 nA at 0.13 um, 7.7 nA at 0.5 um and 3.2 nA at 4 um (one-device decks
outside CI). In a scratch deck outside CI (not kept), at commit 97c645a, with the reference's
schematic alone and its gate loads at ff_hot, ibias fell from 133.6 nA without a clamp to 129.8
nA with it, by 2.9 %. At the minimum size (0.15/0.13 um) it falls by 0.2 %, and the wake_up row
after one clock of standby stays as fast as after a long standby. Without any clamp the same
deck drew 661 nA in standby, against 227 nA with one.

## xschem refused the reference without a message

With bias_en added to the reference's schematic but not yet to its symbol, `xschem -n -s -q`
exited with status 10 and printed nothing, and the same file netlisted cleanly from a folder
without the symbol. The status went away once the pin was added to `xschem/reference.sym` too,
so a new pin goes into both files.

## tfns stopped at a global reset at ff_hot

In the CI run of commit 95a8760, once the readout began each run with its then 640-clock wait, tfns
at ff_hot stopped with "timestep too small" at 122.875 us, the instant at which the readout's
bridge released all eight rst lines at the end of the second frame's global reset (node req1).
The same deck had passed at every corner with the old timing, so this is the step-control
fragility of the section on pixel firings above, met at a new instant. Runs outside CI on that
deck at ff_hot compared three cures: chgtol = 1e-17 passed in 757 s, and 10 ns ramps on the
bridge's outputs (1 ns before) passed in 358 s, with the same events as the failed run up to
its stop. The kit's buffers between the bridge and the line make the edges that the line sees
either way, so the bench now ramps the bridge's outputs in 10 ns, which also passed at tt and
ss_cold with no error.

## The pd node leaked 18 pA at the reset level

The leakage bench stopped 40 mV below vdd, where the CI run of 7c77d54 read 6.78 pA at ff_hot.
Run from the reset level down (the bench at commit dccf791, still with the old comparator, on
the extracted line at ff_hot, outside CI), it read 18.4 pA at the reset level, 5.4 mV above
vdd, 13.2 pA 1 mV below vdd and 10.1 pA 18 mV below. The limit is 10 pA. With pd near vdd, M1
carries the whole tail, its drain sits V_SG(M3) below vdd and its source V_GS(M1) below pd, so
it was in triode with 15 mV across it at ff_hot and its gate tunnelled 14.6 pA (one comparator
on a bench bias, outside CI).

Fix: the pair and the loads keep their areas but are short, the pair 5/0.75 um and the loads
5/0.6 um. That takes 68 mV off V_GS(M1) and 73 mV off V_SG(M3), and M1's gate current at the
reset level falls to 2.9 pA on the same bench. M1 is still not saturated at the top of the
swing (20 mV across it), but it tunnels a fifth as much. The extracted line reads 4.06 pA at
ff_hot at the reset level, its worst level (`signoff sim` at commit 35253ea). The attempts on
the way were runs outside CI on copies of the extracted pixel with the comparator's devices
resized, on the pixel bench at ss_cold, where the dead time was 446 ns before the change:

- The loads alone at 5/0.6 um with the second stage's PMOS M5 scaled to 1.75/0.6 um gave 458
  ns, because the loads' wider drains load out.
- M5 at the loads' length but smaller (0.7/0.6 and 0.5/0.6 um) gave 499 and 522 ns, and M5 at
  1.4/1.5 um gave 528 ns. M5 must keep the loads' length to switch at the OTA's own
  levels, and the dead time wants it strong.
- The short pair with the short loads and M5 at 3/0.6 um gave 413 ns.
- A level shift between M1's drain and the mirror's gate would saturate M1 (2.5 pA with an
  ideal 150 mV shift on the one-comparator bench), but it needs a follower with a current of
  its own inside the mirror's diode loop, which costs power and adds a loop with its own
  stability. It was not built.

The short pair lifts the tail node, and the tail's idle current rose by 1 % through its
channel-length modulation, so the line drew 5.25 uW against 5.20 uW before. The tail is now
4.1 um long instead of 4 um (5.19 uW). An attempt at 2.9/4 um lowered the unit's first row by
0.1 um, and the macro then failed DRC (M3.a) where the reference's tracks meet the array's, so
the tail keeps its width and the rows their heights. The delay capacitor grew from 4.2 to 4.3 um
a side, because the faster comparator recovery had cut the req pulse at ff_hot from 215 to 210
ns. With the fix the pixel bench gives dead times of 337, 425 and 266 ns and req widths of 240,
286 and 216 ns at tt, ss_cold and ff_hot, against 373, 446 and 315 ns and 237, 275 and 215 ns
before on the same bench (design-time runs at commit 35253ea and before it).

## The pixel bench lacked the macro's bias wiring

`benches/pixel.sp` ran its two references without the 400 fF on nbias and 85 fF on pbias that
the other one-pixel benches carry for the macro's wiring. With them the old pixel's dead time
rose by 7 to 8 ns (366, 438 and 307 ns in the CI run of 7c77d54, 373, 446 and 315 ns with the
loads, design-time runs), and its req width by 4 to 5 ns. Every figure of the pixel bench from
commit e5c7fe2 on is with the loads.

## Widths split among fingers were rounded down

The layout scripts share a device's width among its fingers with `size_of`, which divided in
Tcl's integer arithmetic when both numbers were whole: the pair at w = 5 um with ng = 2 was
drawn with 2 um fingers instead of 2.5 um, and LVS found W = 4 against 5. The division is now in
floating point. Earlier widths (2.5 um on two fingers, 2 um on two) were not affected.

## The array's dummy loads met DRC at their new length

At 0.6 um the loads' gates stand 0.49 um from their drains, so in the dummy, where every
terminal goes to its rail, the gate's via landing on the vdd rail came 0.19 um from the drain's
drop (M2.b, 0.21 um). The dummy's load gates now join the vdd spine on a track of their own.

## The standby bound was exceeded at ss_cold

The first bound of the standby current counted every transistor of the schematic off with the
whole supply across it, and gave 1.56 nA at ss_cold, where the CI run of 7c77d54 measured 1.84
nA. It left out the devices that are on in standby (reset switches, clamps) and their gate
tunnelling. The bound now takes every element of the extracted macro in its standby state
(`benches/standby_bound.py`). A first rule of the new bound let every node that holds neither
rail take either one, which put the pixel pair's channel at vss under a gate at vdd, 0.92 nA of
tunnelling a finger and 64 nA at tt; an on device now keeps its channel at its group's level.

## The standby current was read before it had settled

The standby bench took its figure 100 to 160 us into standby. At ss_cold that read 7 to 9 %
above the settled current, because the timer's resistor chain and p1 diode node settle on
picoamperes: 1.837 nA at 140 us, 1.7245 nA at 2 ms, 1.6988 nA at 8 ms and 1.6925 nA from about
15 ms on (runs of 8 and 30 ms outside CI). At tt and ff_hot it had settled within 0.5 and 0.1
ms. Starting the bench from the standby operating point failed at ss_cold (gmin and source
stepping, then "timestep too small"), and an `.ic` would need each corner's settled p1 level,
which only a long run gives. The bench now reads the last 100 us of 4 ms of standby, with a 10
us step limit, and a row judges the drift from 2 ms to 4 ms.

## The first time-out after standby ran long

With the timer resized for matching (stage 1 at 8/8 um, M26 and M59 as four units, the
comparator pair at 3/6 um), the first period after a standby with the timer's stage-2 nodes
started at vss ran 3.1 % long at ss_cold on the extracted timer after the readout's then 640-clock wait
(1.8 % on the schematic), with n2 120 mV short of its level when tstart fell: the extraction
adds capacitance on n2, which recharges on about 8 nA. A precharge of n2 at wake would need a
timer pin or a boost that every restart would also see, so the readout now waits 1920 clocks (96
us) instead, and the first period comes within 0.03 % of a settled one (design-time runs at ss_cold
outside CI). The logic bench's two en sweeps of every pulse length grow with the square of the
wait and ran past its 4 million clock watchdog, so they now take every length near both ends of
the wait and every 37th in the middle; `make logic-full` runs every length as a record. The
longer wait moved tfns's scene change past its fifth frame, and the scene and hold now come 64 us
later, so that it again checks five frames.

## The time-out bench released its timer too early

After the resize the time-out bench's first period read 3 % long at ss_cold. ngspice finds no
operating point for the reference and the timer together, its fallback leaves n2 near vss, and
the bench released tstart at 20 us, before n2 had recharged. The bench now releases tstart after
the readout's wake-up wait, as the readout does.

## Timer layout, Metal2 spacing at the new units

Each long generated device of M59's four units carries a Metal2 gate strap along its length, and
the strips that join the series units first sat 0.20 um from the strap ends (M2.b, 0.21 um); they
moved 0.02 um out. The dummy cascodes' vss landing sat 0.13 um from their own gate strap, and now
takes in the strap end, which is on vss too.

## One first-period sample stopped at the latch

One mismatch sample of the first-period bench at ss_cold stopped with "timestep too small" as the
timer's latch set. The bench now runs with trtol = 1, as the line benches where pixels fire close
together do. Its n2 measure, then 0.1 us before the time-out, fell outside the run in half the
samples, because the run stops just after the time-out at a coarser step; it is read 1 us before.
