Timeout timer with the line's reference, restarted the way the readout does it

.csparam vdd = {vdd}

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Csupply vdd 0 100p
Vtimer vdd vdd_timer 0

* REFERENCE
Xref vdd 0 nbias pbias ibias vdd reference
Vibias vdd ibias 0

* BIAS LOADS OF THE LINE
* Every gate that a pixel hangs on nbias and pbias, as in xschem/pixel.sch, eight times.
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

* READOUT STAND-IN
* tstart is held through the operating point and released after the readout's wake-up wait,
* 1952 clocks of 50 ns (WAKE_CLOCKS 1920 and RESET_CLOCKS 32 in rtl/readout.sv), as after
* power-on. ngspice finds no operating point of the reference and the timer together, and its
* transient fallback leaves stage 2 near vss: released at 20 us, the first period ran 3 % long
* at ss_cold. Each rising tmo restarts the timer with a 1.6 us tstart pulse after two clocks of
* sync.
.param wait = {1952 * 50n}
Vrelease release 0 pwl(0 {vdd} {wait} {vdd} {wait + 1n} 0)
Rrelease release hold 1k
Atrigger tmo_sync control clear restart restart_pulse
.model restart_pulse oneshot(cntl_array=[0 1] pw_array=[1.6u 1.6u] clk_trig={vdd/2}
+ pos_edge_trig=TRUE retrig=FALSE out_low=0 out_high={vdd}
+ rise_delay=100n fall_delay=100n rise_time=1n fall_time=1n)
Vcontrol control 0 0
Vclear clear 0 0
Rsync tmo tmo_sync 1k
Xgate tstart_n hold restart vdd 0 sg13g2_nor2_1
Xdrive tstart tstart_n vdd 0 sg13g2_inv_1

* TIMER AND ITS LOAD
Xdut vdd_timer 0 nbias tstart tmo timer
Xload tmo_n tmo vdd 0 sg13g2_inv_1
Cload tmo 0 20f

.control
set num_threads=1
save v(tstart) v(tmo) v(xdut.ct) i(Vtimer)
tran 20n 2.7m 0 2u

* PERIODS
let half = vdd/2
meas tran tstart_fall1 when v(tstart)=half fall=1
meas tran tmo_rise1 when v(tmo)=half rise=1
meas tran tstart_restart when v(tstart)=half rise=1
meas tran tstart_fall2 when v(tstart)=half fall=2
meas tran tmo_rise2 when v(tmo)=half rise=2
let period_ms = (tmo_rise1 - tstart_fall1)*1e3
let period2_ms = (tmo_rise2 - tstart_fall2)*1e3

* PRECHARGE
let precharged_at = tstart_fall2 - 5n
meas tran ct_final find v(xdut.ct) at=$&precharged_at
let ct_near = ct_final - 1m
meas tran ct_reached when v(xdut.ct)=$&ct_near rise=1 td=$&tstart_restart
let precharge_ns = (ct_reached - tstart_restart)*1e9

* SUPPLY CURRENT WHILE DISCHARGING
let discharge_from = tstart_fall1 + 20u
let discharge_to = tmo_rise1 - 20u
meas tran idd_mean avg i(Vtimer) from=$&discharge_from to=$&discharge_to
let idd_ua = idd_mean*1e6

echo "period_ms = $&period_ms"
echo "period2_ms = $&period2_ms"
echo "precharge_ns = $&precharge_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
