* Bench supply, vref and the reference's test output

Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 2
Csupply vdd 0 100p
Vvref vref_source 0 {vdd - 0.4}
Rvref vref_source vref 1k
Cvref vref 0 20p
Vibias vdd ibias_meter 0
