* Bench supply, vref and the reference's test output

* The supply is an ideal source. With any series resistance, even with a decoupling capacitor,
* ngspice stops at the first pixel reset with "timestep too small" at vdd once its steps exceed
* about 100 ns.
Vsupply vdd 0 {vdd}
Vvref vref_source 0 {vdd - 0.4}
Rvref vref_source vref 1k
Cvref vref 0 20p
Vibias vdd ibias_meter 0
