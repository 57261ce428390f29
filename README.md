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

RESULTS_TABLE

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

`make signoff` runs every bench at every corner, as CI does, and `.ci/run` is the whole CI job.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols; `make netlist` writes `build/netlist/` |
| `spice/` | the line and the photodiode bench model |
| `rtl/` | the readout |
| `benches/` | ngspice benches, their post scripts and the co-simulation wrapper |
| `sunline/` | measurement code (rates, linearity fit, spread, readout events) |
| `tests/` | pytest tests of the measurement code on signals with known answers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and failure log |
