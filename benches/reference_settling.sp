Settling of the drawn reference alone after a 10 us supply ramp

* SUPPLY
* The ramp starts at 1 us and ends at 11 us.
Vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
Rsupply supply vdd 100

* REFERENCE
Xdut vdd 0 nbias pbias ibias vdd reference
Vsense vdd ibias 0

* GATE-LINE LOADS
* Each pixel's gates on the bias lines, at their sizes in the pixel: the comparator's tail, the
* four-high crowbar sink, the recovery assist and the one-shot's sense sink on nbias, and the
* delay source on pbias. The timer takes four more nbias units.
.subckt gate_line_load vdd vss nbias pbias
XT vdd nbias vss vss sg13_lv_nmos w=3u l=4u ng=1 m=1
XS1 vdd nbias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XS2 vdd nbias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XS3 vdd nbias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XS4 vdd nbias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XA vdd nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XK vdd nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XD vss pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
.ends gate_line_load

.subckt timer_load vdd vss nbias
XN1 vdd nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XN2 vdd nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XN3 vdd nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XN4 vdd nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
.ends timer_load

Xpixel0 vdd 0 nbias pbias gate_line_load
Xpixel1 vdd 0 nbias pbias gate_line_load
Xpixel2 vdd 0 nbias pbias gate_line_load
Xpixel3 vdd 0 nbias pbias gate_line_load
Xpixel4 vdd 0 nbias pbias gate_line_load
Xpixel5 vdd 0 nbias pbias gate_line_load
Xpixel6 vdd 0 nbias pbias gate_line_load
Xpixel7 vdd 0 nbias pbias gate_line_load
Xtimer vdd 0 nbias timer_load
* The wiring of the bias lines outside the reference, as the line macro's extraction gives it
* (440 fF on nbias, 95 fF on pbias).
Xwire_n nbias 0 cparasitic C=440f
Xwire_p pbias 0 cparasitic C=95f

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
meas tran kick_end find v(xdut.kick) at=211u
let broken = (ib_end lt 40n) + (ib_end gt 250n) + (kick_end gt 0.1)
if broken gt 0
  let settle = (211u - t90) * 1e6
end

let ibias_na = ib_end * 1e9
echo "settle_us = $&settle"
echo "ibias_na = $&ibias_na"
.endc

.end
