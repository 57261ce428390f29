* Bench supply, vref and the reference's test output

* The supply and vref ramp up from 0 V in 10 us. The reference's operating point at full supply
* does not converge at ss_cold or ff_hot, and a ramp is also how the line starts on silicon.
* The source is ideal: with a series resistance ngspice stops sooner at pixel firings.
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vvref vref_source 0 pwl(0 0 10u {vdd - 0.4})
Rvref vref_source vref 1k
Cvref vref 0 20p
Vibias vdd ibias_meter 0
