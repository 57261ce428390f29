* Block run of the pixel model: charge and leakage at pd of one unit
* Included by sunline/model_bench.py after the corner's header, the cells and the kit's
* standard cells. pd stays above vref, so the pixel never fires and long steps are safe.

.include spice/photodiode.spice
.include benches/supply.spice

* BIAS
Xref vdd 0 nbias pbias ibias_meter vdd reference
* The line macro's extraction puts 400 fF of wiring on nbias and 85 fF on pbias outside this
* pixel and the reference.
Xwire_nbias nbias 0 cparasitic C=400f
Xwire_pbias pbias vdd cparasitic C=85f

* RESET
Vrelease release 0 pwl(0 0 10u {vdd} 25u {vdd} 25.01u 0)
Xrst rst release vdd 0 sg13g2_buf_2

* CHARGE AT PD
* pd is driven down across the swing at 19.5 V/ms to 10 mV above vref and back up at the same
* slope; the two currents differ by 2 C dV/dt and share the leakage. A stair of five levels
* then holds pd still, 40 us each, so that the OTA's inner nodes settle and the leakage shows
* alone.
Vcharge charge_source 0 pwl(0 0 10u {vdd} 30u {vdd} 50u {vdd - 0.39} 52u {vdd - 0.39} 72u {vdd}
+ 74u {vdd} 75u {vdd - 0.39} 114u {vdd - 0.39} 115u {vdd - 0.3} 154u {vdd - 0.3} 155u {vdd - 0.2}
+ 194u {vdd - 0.2} 195u {vdd - 0.1} 234u {vdd - 0.1} 235u {vdd - 0.03} 274u {vdd - 0.03})
Rcharge charge_source pd 1k
Xpd pd 0 photodiode iph=0
Xdut vdd 0 vref nbias pbias pd rst req pixel
Xin req_in req vdd 0 sg13g2_buf_1

.save v(vdd) v(vref) i(Vcharge) v(pd) v(req)

.control
set num_threads=1
tran 100n 274u 0 500n
wrdata charge.txt v(vdd) v(vref) i(Vcharge) v(pd) v(req)
.endc
