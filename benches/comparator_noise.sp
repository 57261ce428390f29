sunline comparator noise: input-referred noise of the extracted pixel's comparator at its trip point

* pd is held this far above vref. The jitter command sets it from the comparator's trip point.
.param trip_above_vref = 3m

* SUPPLY, VREF AND BIAS
* The line's reference biases the comparator through the line's bias wire loads, so that its
* noise reaches the OTA as it does in the line. The reference's operating point at full supply
* does not converge at ss_cold or ff_hot, so the jitter command first runs this deck as a
* transient from a supply ramp (the pwl values) and gives .noise the state that it ends in as
* .nodeset lines; .noise itself takes the dc values.
Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vvref vref_source 0 dc {vdd - 0.4} pwl(0 0 10u {vdd - 0.4})
Rvref vref_source vref 1k
Cvref vref 0 20p
Xref vdd 0 nbias pbias ibias_meter vdd reference
Vibias vdd ibias_meter 0
* The line macro's extraction puts 400 fF of wiring on nbias and 85 fF on pbias outside this
* pixel and the reference.
Xwire_nbias nbias 0 cparasitic C=400f
Xwire_pbias pbias vdd cparasitic C=85f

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
* The bias that .noise finds is printed, for the jitter command to hold it against the transient's.
op
print v(nbias) v(pbias)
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
