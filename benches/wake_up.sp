Wake-up of the line macro from standby

* The line is biased while the supply ramps, goes to standby at 40 us and wakes at 140 us, then
* goes to standby again for one readout clock (50 ns) at 240 us, the shortest standby that the
* readout gives. Every pixel and the timer stay in reset, as during the readout's wait.

.include spice/photodiode.spice
.include benches/readout_wires.spice

* SUPPLY
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 100
Vvref vref_source 0 pwl(0 0 1u 0 11u {vdd - 0.4})
Rvref vref_source vref 1k
Cvref vref 0 20p

.include benches/line_in_reset.spice

* STANDBY
Vbias_en bias_en_source 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd} 40.01u 0 140u 0 140.01u {vdd}
+ 240u {vdd} 240.01u 0 240.05u 0 240.06u {vdd})
Xbias_en bias_en bias_en_source vdd 0 sg13g2_buf_2

.control
set num_threads=1
tran 20n 330u 0 50n

* WAKE-UP
* From bias_en rising to the last sample outside 1 % of the current's value at the end of its
* window, plus one maximum step, within which the crossing lies.
let ib = i(Vsense)
meas tran vdd_end find v(vdd) at=100u
let half = 0.5 * vdd_end
meas tran rise_long when v(bias_en)=$&half rise=1 from=100u
meas tran rise_short when v(bias_en)=$&half rise=1 from=235u
meas tran ib_long find ib at=230u
meas tran ib_short find ib at=330u
let window = (time gt rise_long) * (time lt 230u)
let outside = window * (abs(ib - ib_long) gt 0.01 * ib_long)
let long = (vecmax(outside * time) + 50n - rise_long) * 1e6
let window = time gt rise_short
let outside = window * (abs(ib - ib_short) gt 0.01 * ib_short)
let short = (vecmax(outside * time) + 50n - rise_short) * 1e6

* A reference that never started, or one whose start-up still injects, must not pass.
meas tran kick_long find v(xdut.xreference.kick) at=230u
meas tran kick_short find v(xdut.xreference.kick) at=330u
if (ib_long lt 40n) + (ib_long gt 250n) + (kick_long gt 0.1) gt 0
  let long = (230u - rise_long) * 1e6
end
if (ib_short lt 40n) + (ib_short gt 250n) + (kick_short gt 0.1) gt 0
  let short = (330u - rise_short) * 1e6
end

let wake = max(long, short)
let ibias_na = ib_short * 1e9
echo "long_us = $&long"
echo "short_us = $&short"
echo "wake_us = $&wake"
echo "ibias_na = $&ibias_na"
.endc

.end
