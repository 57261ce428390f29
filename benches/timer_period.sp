Timer period of the drawn timer alone, with a bench bias

.csparam vdd = {vdd}

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Csupply vdd 0 100p

* BIAS
* A bench current into a diode of the reference's output size stands in for the reference. The
* period is k R_t C_t and does not follow the bias to first order.
Inbias vdd nbias 100n
Xnbias nbias nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
Xwire nbias 0 cparasitic C=50f

* TSTART
* Held through the operating point and released at 20 us, from a kit gate as the readout drives it.
Vrelease release 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
Xdrive tstart release_n vdd 0 sg13g2_inv_1
Xinvert release_n release vdd 0 sg13g2_inv_1
Xwire_tstart tstart 0 cparasitic C=15f

* TIMER AND ITS LOAD
Xdut vdd 0 nbias tstart tmo timer
Xload tmo_n tmo vdd 0 sg13g2_inv_1
Xwire_tmo tmo 0 cparasitic C=15f

.control
set num_threads=1
save v(tstart) v(tmo)
tran 20n 1.4m 0 2u
let half = vdd/2
meas tran tstart_fall when v(tstart)=half fall=1
meas tran tmo_rise when v(tmo)=half rise=1
let period_ms = (tmo_rise - tstart_fall)*1e3
echo "period_ms = $&period_ms"
.endc

.end
