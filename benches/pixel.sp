sunline pixel: integration slope, comparator delay at three slopes, one-shot, dead time and a start below vref

.include spice/photodiode.spice

* SUPPLY, VREF AND BIAS
* The supply ramps up in 1 us so that the line's self-biased reference starts as it does on
* the chip. It has settled by 5 us.
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 2
Vpixel vdd vdd_pixel 0
Vvref vref_source 0 pwl(0 0 1u {vdd - 0.4})
Rvref vref_source vref 1k
Cvref vref 0 20p
Xref vdd 0 nbias pbias ibias vdd reference
Vibias vdd ibias 0
* The line macro's extraction puts 400 fF of wiring on nbias and 85 fF on pbias outside a pixel
* and the reference, so each reference here carries them.
Xwire_nbias nbias 0 cparasitic C=400f
Xwire_pbias pbias vdd cparasitic C=85f

* PIXEL AT 20 nA
* rst rises with the supply and falls at 6 us.
Vrelease release 0 pwl(0 0 6u 0 6.002u {vdd})
Xrst rst release vdd 0 sg13g2_inv_1
Xpd pd 0 photodiode iph=20n
Xdut vdd_pixel 0 vref nbias pbias pd rst req pixel
* req drives the readout's input buffer over the line's longest req wire.
Xload req_in req vdd 0 sg13g2_buf_1
Xw req 0 cparasitic C=21f

* PIXEL STARTING BELOW VREF
* A wide NMOS stands in for a photocurrent far stronger than the reset switch: it holds pd_low
* near 0 V from power-up and lets go at 8 us, leaving the photodiode at 20 nA.
Vflood flood_drive 0 pwl(0 0 8u 0 8.002u {vdd})
Xflood flood flood_drive vdd 0 sg13g2_inv_1
Xsink pd_low flood 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpd_low pd_low 0 photodiode iph=20n
Vrst_low rst_low_drive 0 pwl(0 0 1u {vdd})
Xrst_low rst_low rst_low_drive vdd 0 sg13g2_inv_1
Xlow vdd 0 vref nbias pbias pd_low rst_low req_low pixel
Xload_low req_low_in req_low vdd 0 sg13g2_buf_1
Xw_low req_low 0 cparasitic C=21f

* PIXELS ON SLOW RAMPS
* The comparator's delay at 1 nA and 0.2 nA, for the error budget. Each photodiode runs at 20 nA
* until pd is a few mV above vref and then at the low current, so that the slow ramp reaches
* vref within the run at every corner whatever the pd capacitance.
* These two pixels have a reference and a vref of their own: on the first pixel's bias lines
* they lengthened its t_os by 9 ns.
Vvref_ramp vref_ramp_source 0 pwl(0 0 1u {vdd - 0.4})
Rvref_ramp vref_ramp_source vref_ramp 1k
Cvref_ramp vref_ramp 0 20p
Xref_ramp vdd 0 nbias_ramp pbias_ramp ibias_ramp vdd reference
Vibias_ramp vdd ibias_ramp 0
Xwire_nbias_ramp nbias_ramp 0 cparasitic C=400f
Xwire_pbias_ramp pbias_ramp vdd cparasitic C=85f
Xpd_mid pd_mid 0 photodiode iph=0
Bmid pd_mid 0 I = 1n + 19n * 0.5 * (1 + tanh((v(pd_mid) - v(vref_ramp) - 8m) / 0.3m))
Xmid vdd 0 vref_ramp nbias_ramp pbias_ramp pd_mid rst req_mid pixel
Xload_mid req_mid_in req_mid vdd 0 sg13g2_buf_1
Xw_mid req_mid 0 cparasitic C=21f
Xpd_dim pd_dim 0 photodiode iph=0
Bdim pd_dim 0 I = 0.2n + 19.8n * 0.5 * (1 + tanh((v(pd_dim) - v(vref_ramp) - 7m) / 0.3m))
Xdim vdd 0 vref_ramp nbias_ramp pbias_ramp pd_dim rst req_dim pixel
Xload_dim req_dim_in req_dim vdd 0 sg13g2_buf_1
Xw_dim req_dim 0 cparasitic C=21f

* chgtol = 1e-17 keeps ngspice going through pixel firings with the kit's MOS model.
.option chgtol=1e-17

.save v(pd) v(req) v(rst) v(vdd_pixel) v(vref) v(xdut.gate) i(Vpixel) v(pd_low) v(req_low)
.save v(pd_mid) v(req_mid) v(pd_dim) v(req_dim) v(vref_ramp)

* With the kit's gate-tunnelling current, Newton iterations at a firing fail (timestep too small)
* at the default charge tolerance or after long steps. The tight tolerance and the 10 ns step
* bound below avoid it.

.control
set num_threads=1
tran 2n 62u 0 10n

* Every figure starts at a failing value, so that a crossing that is missing shows.
let iph = 20n
meas tran vdd_end find v(vdd_pixel) at=5u
let half = 0.5 * vdd_end
let cpd_ff = 0
let tcmp_ns = 1e4
let tos_ns = 0
let req_ns = 0
let dead_ns = 1e4
let reset_mv = 1e3
let low_start_fires = 0
let idd_na = 1e4
let tcmp_mid_ns = 1e5
let slope_mid_vms = 0
let tcmp_dim_ns = 1e5
let slope_dim_vms = 0

* FIRST AND SECOND FIRING
* The gate of the reset switch rises at the release, falls at each firing and rises after it.
meas tran t_cross when v(pd)=v(vref) fall=1
meas tran t_req1 when v(req)=$&half rise=1
meas tran t_req1_end when v(req)=$&half fall=1
meas tran t_req2 when v(req)=$&half rise=2
meas tran t_on when v(xdut.gate)=$&half fall=1
meas tran t_off when v(xdut.gate)=$&half rise=2
if t_req2 gt t_req1
  let tcmp_ns = (t_req1 - t_cross) * 1e9
  let tos_ns = (t_off - t_on) * 1e9
  let req_ns = (t_req1_end - t_req1) * 1e9

* START LEVEL
* The integration line 1 us and 3 us after the switch opens is extrapolated back to the opening.
  let t_a = t_off + 1u
  let t_b = t_off + 3u
  meas tran v_a find v(pd) at=$&t_a
  meas tran v_b find v(pd) at=$&t_b
  meas tran vdd_a find v(vdd_pixel) at=$&t_a
  let v_start = v_a + (v_a - v_b) / 2
  let reset_mv = (vdd_a - v_start) * 1e3

* CAPACITANCE AND DEAD TIME
* The slope is taken over nearly the whole swing, so the photodiode's nonlinear junction
* averages as it does over a period.
  meas tran v_ref find v(vref) at=$&t_req2
  let v_high = v_start - 0.05
  let v_low = v_ref + 0.02
  meas tran t_high when v(pd)=$&v_high fall=1 td=$&t_off
  meas tran t_low when v(pd)=$&v_low fall=1 td=$&t_off
  let cpd = iph * (t_low - t_high) / (v_high - v_low)
  let cpd_ff = cpd * 1e15
  let dead_ns = (t_req2 - t_req1 - cpd * (v_start - v_ref) / iph) * 1e9

* SUPPLY CURRENT AT 1 nA
* The idle current is taken from the middle of a ramp, less the photocurrent that C_int returns
* to the supply there. The charge of one firing above it is scaled to the rate at 1 nA.
  let t_idle_a = t_req1 + 5u
  let t_idle_b = t_req1 + 15u
  meas tran i_idle avg i(Vpixel) from=$&t_idle_a to=$&t_idle_b
  meas tran i_period avg i(Vpixel) from=$&t_req1 to=$&t_req2
  let q_firing = (i_period - i_idle) * (t_req2 - t_req1)
  let idd = i_idle - iph + 1n + q_firing * 1n / (cpd * (v_start - v_ref))
  let idd_na = idd * 1e9
end

* START BELOW VREF
* req_low is high from power-up. It must fall once the sink lets go and rise again one period
* later.
let t_low_end = 0
let t_low_next = 0
meas tran t_low_end when v(req_low)=$&half fall=1
meas tran t_low_next when v(req_low)=$&half rise=1 td=$&t_low_end
if t_low_end gt 8u
  if t_low_end lt 11u
    if t_low_next gt t_low_end + 10u
      let low_start_fires = 1
    end
  end
end

* SLOW RAMPS
* The comparator trips a little above vref on a slow ramp, and the reset switch's gate then
* kicks pd down through vref, so the crossing is taken from the ramp line before req (from 4 us
* to 1 us before it at 1 nA, from 6 us to 1 us at 0.2 nA). A delay below zero means a trip point
* above vref.
let t_mid_req = 0
meas tran t_mid_req when v(req_mid)=$&half rise=1
if t_mid_req gt 10u
  let t_mid_a = t_mid_req - 4u
  let t_mid_b = t_mid_req - 1u
  meas tran v_mid_a find v(pd_mid) at=$&t_mid_a
  meas tran v_mid_b find v(pd_mid) at=$&t_mid_b
  meas tran vref_mid find v(vref_ramp) at=$&t_mid_b
  let slope_mid = (v_mid_a - v_mid_b) / 3u
  let tcmp_mid_ns = (t_mid_req - t_mid_b - (v_mid_b - vref_mid) / slope_mid) * 1e9
  let slope_mid_vms = slope_mid * 1e-3
end
let t_dim_req = 0
meas tran t_dim_req when v(req_dim)=$&half rise=1
if t_dim_req gt 10u
  let t_dim_a = t_dim_req - 6u
  let t_dim_b = t_dim_req - 1u
  meas tran v_dim_a find v(pd_dim) at=$&t_dim_a
  meas tran v_dim_b find v(pd_dim) at=$&t_dim_b
  meas tran vref_dim find v(vref_ramp) at=$&t_dim_b
  let slope_dim = (v_dim_a - v_dim_b) / 5u
  let tcmp_dim_ns = (t_dim_req - t_dim_b - (v_dim_b - vref_dim) / slope_dim) * 1e9
  let slope_dim_vms = slope_dim * 1e-3
end

echo "cpd_ff = $&cpd_ff"
echo "tcmp_ns = $&tcmp_ns"
echo "tos_ns = $&tos_ns"
echo "req_ns = $&req_ns"
echo "dead_ns = $&dead_ns"
echo "reset_mv = $&reset_mv"
echo "low_start_fires = $&low_start_fires"
echo "idd_na = $&idd_na"
echo "tcmp_mid_ns = $&tcmp_mid_ns"
echo "slope_mid_vms = $&slope_mid_vms"
echo "tcmp_dim_ns = $&tcmp_dim_ns"
echo "slope_dim_vms = $&slope_dim_vms"
.endc

.end
