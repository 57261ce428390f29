Standby current and node levels of the line macro

* The line is biased while the supply ramps and goes to standby at 40 us, with every pixel and
* the timer held in reset by the readout, dark. It then stays in standby for 4 ms.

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
Vbias_en bias_en_source 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd} 40.01u 0)
Xbias_en bias_en bias_en_source vdd 0 sg13g2_buf_2

.control
set num_threads=1
* A 10 us maximum step gave the windows below within 0.03 % of a 2 us step in an 8 ms run at
* ss_cold, in little over half the CPU time.
tran 100n 4.04m 0 10u

* CURRENT
* The line's supply and the sink of its ibias output, over the last 100 us of a 4 ms standby.
* At ss_cold the current still falls by about 1 % from 2 to 4 ms of standby (the timer's p1 and
* its diode stacks settle on picoamperes), so the window 2 ms earlier gives the drift.
let idd = i(Vline) + i(Vsense)
meas tran early avg idd from=1.94m to=2.04m
meas tran late avg idd from=3.94m to=4.04m
let standby = late * 1e9
let drift = abs(early - late) / late * 100
echo "standby_na = $&standby"
echo "drift_pct = $&drift"

* LEVELS
* Each node against the rail that it is held to: trip and s2 low, oa high.
meas tran vdd_end find v(vdd) at=4.04m
let worst = 0
foreach node xdut.xarray.xpixel0.trip xdut.xarray.xpixel1.trip xdut.xarray.xpixel2.trip xdut.xarray.xpixel3.trip xdut.xarray.xpixel4.trip xdut.xarray.xpixel5.trip xdut.xarray.xpixel6.trip xdut.xarray.xpixel7.trip xdut.xtimer.s2
  meas tran level find v($node) at=4.04m
  let off = abs(level) * 1e3
  echo "level $node = $&level"
  if off gt worst
    let worst = off
  end
end
meas tran level find v(xdut.xtimer.oa) at=4.04m
let off = abs(vdd_end - level) * 1e3
echo "level xdut.xtimer.oa = $&level"
if off gt worst
  let worst = off
end
echo "level_mv = $&worst"
.endc

.end
