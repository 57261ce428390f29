Reference settling in the line macro after a 10 us supply ramp

* The reference is simulated inside the drawn macro, so that its gate lines carry the pixels'
* and the timer's gates and the macro's own wiring. Every pixel and the timer are held in reset.

.include spice/photodiode.spice
.include benches/readout_wires.spice

* SUPPLY
* The ramp starts at 1 us and ends at 11 us, and vref follows it 0.4 V below.
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 100
Vvref vref_source 0 pwl(0 0 1u 0 11u {vdd - 0.4})
Rvref vref_source vref 1k
Cvref vref 0 20p

.include benches/line_in_reset.spice

* The readout holds bias_en high from its own supply.
Xbias_en bias_en vdd vdd 0 sg13g2_buf_2

.control
set num_threads=1
tran 20n 211u 0 50n

* FINAL VALUE AND SUPPLY THRESHOLD
let ib = i(Vsense)
meas tran ib_end find ib at=211u
meas tran vdd_end find v(vdd) at=211u
let v90 = 0.9 * vdd_end
meas tran t90 when v(vdd)=$&v90 rise=1

* LAST SAMPLE OUTSIDE 1 %
* The crossing lies within one maximum step after the last sample outside the band, so that step is added.
let outside = abs(ib - ib_end) gt 0.01 * ib_end
let last = vecmax(outside * time) + 50n
let settle = (last - t90) * 1e6
if settle lt 0
  let settle = 0
end

* A reference that never started, or one whose start-up still injects, must not pass.
meas tran kick_end find v(xdut.xreference.kick) at=211u
let broken = (ib_end lt 40n) + (ib_end gt 250n) + (kick_end gt 0.1)
if broken gt 0
  let settle = (211u - t90) * 1e6
end

let ibias_na = ib_end * 1e9
echo "settle_us = $&settle"
echo "ibias_na = $&ibias_na"
.endc

.end
