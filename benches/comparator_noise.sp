sunline comparator noise: input-referred noise of the extracted pixel's comparator at its trip point

* pd is held this far above vref. The jitter command sets it from the comparator's trip point.
.param trip_above_vref = 3m

* SUPPLY, VREF AND BIAS
Vsupply vdd 0 {vdd}
Vvref vref_source 0 {vdd - 0.4}
Rvref vref_source vref 1k
Cvref vref 0 20p

* Bench currents into diodes of the reference's output sizes stand in for the line's reference.
Inbias vdd nbias 100n
Xnbias nbias nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
Ipbias pbias 0 100n
Xpbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
Xwire_nbias nbias 0 cparasitic C=45f
Xwire_pbias pbias vdd cparasitic C=40f

* PIXEL
* rst is tied to vdd, the level at which the readout holds a pixel in reset. The one-shot's pulse
* is then held low whatever the trip node does, so its latch can't set while the comparator sits
* at its trip point. With rst low, ngspice found no operating point at tt with pd at vref, where
* the latch and the switch it drives both act on the trip node.
* The reset switch is fully on, but it runs between vdd and Vpd, so none of its noise reaches
* the comparator.
Vpd pd 0 dc {vdd - 0.4 + trip_above_vref} ac 1
Xdut vdd 0 vref nbias pbias pd vdd req pixel
Xw req 0 cparasitic C=21f

.control
set num_threads=1

* TRANSFER AROUND THE TRIP POINT
op
let low = v(pd) - 20m
let high = v(pd) + 20m
dc Vpd $&low $&high 0.2m
wrdata transfer.txt v(xdut.out)

* NOISE AT THE OTA OUTPUT
* The noise is taken before the starved inverter. Referred to pd, the inverter's own noise is
* divided by the OTA's gain, and its slow output pole would narrow the band, so the figure lies
* above the whole comparator's noise.
noise v(xdut.out) Vpd dec 20 1 1G
setplot previous
wrdata spectrum.txt onoise_spectrum inoise_spectrum
.endc

.end
