First time-out after standby, with the line's reference and the readout's wake-up wait

.csparam vdd = {vdd}

* The readout raises bias_en and releases tstart 1952 clocks of 50 ns later (WAKE_CLOCKS 1920
* and RESET_CLOCKS 32 in rtl/readout.sv). Keep wait equal to that sum.
.param wake = 2u
.param wait = {1952 * 50n}

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Csupply vdd 0 100p

* REFERENCE IN STANDBY
* bias_en is low through the operating point and rises at wake, from a kit buffer as the
* readout drives it.
Xref vdd 0 nbias pbias ibias bias_en reference
Vibias vdd ibias 0
Vbias_en bias_en_source 0 pwl(0 0 {wake} 0 {wake + 10n} {vdd})
Xbias_en bias_en bias_en_source vdd 0 sg13g2_buf_2
Xwire_bias_en bias_en 0 cparasitic C=25f

* BIAS LOADS OF THE LINE
* Every gate that a pixel hangs on nbias and pbias, as in xschem/pixel.sch, eight times, which
* the reference charges at wake before the timer's own mirrors can settle.
.subckt pixel_bias_gates vdd nbias pbias
XMT vdd nbias 0 0 sg13_lv_nmos w=3u l=4.1u ng=1 m=1
XM6A vdd nbias sink1 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XM6B sink1 nbias sink2 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XM6C sink2 nbias sink3 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XM6D sink3 nbias 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMA1 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMD1 0 pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
.ends
Xpixel0 vdd nbias pbias pixel_bias_gates
Xpixel1 vdd nbias pbias pixel_bias_gates
Xpixel2 vdd nbias pbias pixel_bias_gates
Xpixel3 vdd nbias pbias pixel_bias_gates
Xpixel4 vdd nbias pbias pixel_bias_gates
Xpixel5 vdd nbias pbias pixel_bias_gates
Xpixel6 vdd nbias pbias pixel_bias_gates
Xpixel7 vdd nbias pbias pixel_bias_gates
Xwire_nbias nbias 0 cparasitic C=50f
Xwire_pbias pbias 0 cparasitic C=50f

* TSTART
* High through standby and the wait, then released from a kit buffer.
Vrelease release 0 pwl(0 {vdd} {wake + wait} {vdd} {wake + wait + 10n} 0)
Xdrive tstart release vdd 0 sg13g2_buf_2
Xwire_tstart tstart 0 cparasitic C=15f

* TIMER AND ITS LOAD
Xdut vdd 0 nbias tstart tmo timer
Xload tmo_n tmo vdd 0 sg13g2_inv_1
Xwire_tmo tmo 0 cparasitic C=15f

* trtol = 1 (default 7): a mismatch sample at ss_cold stopped with "timestep too small" as the
* latch set at the time-out.
.option trtol=1

* STAGE 2 FROM VSS
* A long standby discharges the cascoded mirror's gates and stack nodes towards vss. Starting
* them at vss bounds every standby length.
.ic v(xdut.n2)=0 v(xdut.ncas)=0 v(xdut.ncas2)=0 v(xdut.na)=0 v(xdut.nb)=0 v(xdut.nm)=0

.control
set num_threads=1
save v(tstart) v(tmo) v(bias_en) v(xdut.n2)

* The run stops just after the first time-out, the only event the bench judges.
let high = 0.9 * vdd
stop when v(tmo) > $&high
tran 20n 1.6m 0 2u

* PERIOD
* tmo's first rise from the start, so that a time-out during the wait gives a negative period.
let half = vdd/2
meas tran bias_en_rise when v(bias_en)=half rise=1
meas tran tstart_fall when v(tstart)=half fall=1
meas tran tmo_rise when v(tmo)=half rise=1
* n2 is read 1 us before the time-out, because the run ends within a few steps of it.
let n2_late = tmo_rise - 1u
meas tran n2_release find v(xdut.n2) at=$&tstart_fall
meas tran n2_end find v(xdut.n2) at=$&n2_late
let wait_us = (tstart_fall - bias_en_rise)*1e6
let period_ms = (tmo_rise - tstart_fall)*1e3
let n2_short_mv = (n2_end - n2_release)*1e3
echo "wait_us = $&wait_us"
echo "period_ms = $&period_ms"
echo "n2_short_mv = $&n2_short_mv"
.endc

.end
