Reference start-up in the line macro on a 1 ms supply ramp

* The reference is simulated inside the drawn macro with every pixel and the timer in reset, as
* in the settling bench.

.include spice/photodiode.spice
.include benches/readout_wires.spice

* SUPPLY
* The ramp starts at 1 us and ends at 1001 us, and vref follows it 0.4 V below.
Vsupply supply 0 pwl(0 0 1u 0 1001u {vdd})
Rsupply supply vdd 100
Vvref vref_source 0 pwl(0 0 1u 0 1001u {vdd - 0.4})
Rvref vref_source vref 1k
Cvref vref 0 20p

.include benches/line_in_reset.spice

* The readout holds bias_en high from its own supply.
Xbias_en bias_en vdd vdd 0 sg13g2_buf_2

.control
set num_threads=1
tran 100n 1201u 0 100n

* FINAL VALUE AND END OF RAMP
let ib = i(Vsense)
meas tran ib_end find ib at=1201u
let ramp_end = 1001u

* LAST SAMPLE OUTSIDE 1 %
* The crossing lies within one maximum step after the last sample outside the band, so that step is added.
let outside = abs(ib - ib_end) gt 0.01 * ib_end
let last = vecmax(outside * time) + 100n
let settle = (last - ramp_end) * 1e6
if settle lt 0
  let settle = 0
end

* A reference that never started, or one whose start-up still injects, must not pass.
meas tran kick_end find v(xdut.xreference.kick) at=1201u
let broken = (ib_end lt 40n) + (ib_end gt 250n) + (kick_end gt 0.1)
if broken gt 0
  let settle = (1201u - ramp_end) * 1e6
end

let ibias_na = ib_end * 1e9
echo "settle_us = $&settle"
echo "ibias_na = $&ibias_na"
.endc

.end
