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

* NBIAS LOADS OF THE LINE
XMload1 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload2 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload3 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload4 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload5 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload6 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload7 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload8 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload9 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload10 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload11 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload12 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload13 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload14 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload15 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload16 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload17 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload18 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload19 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload20 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload21 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload22 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload23 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMload24 vdd nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
Xw nbias 0 cparasitic C=50f

* READOUT STAND-IN
* tstart is held through the operating point and released at 20 us. Each rising
* tmo restarts the timer with a 1.6 us tstart pulse after two clocks of sync.
Vrelease release 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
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
