* Photodiode bench model: photocurrent, dark current and junction capacitance

.subckt photodiode pd vss iph=1n idark=10f iph_next=-1 tscene=1
* photocurrent from pd into the substrate
* At tscene it steps to iph_next within 1 us; a negative iph_next keeps iph.
Iph pd vss pwl(0 {iph} {tscene} {iph} {tscene + 1u} {iph_next < 0 ? iph : iph_next})

* dark current, doubling every 8 C from its 27 C value
Bdark pd vss I = {idark} * pow(2, (temper - 27) / 8)

* junction of a 10 um x 10 um n+/p-substrate diode
* Charge and forward current use the parameters of the kit's dantenna area and
* perimeter models. The kit's diode itself is not instanced: its soft-breakdown
* current (0.26 nA at 1.2 V and 70 C) would swamp the dark current above. The
* forward term clamps a strongly lit node a diode drop below vss, as on silicon.
* The exponential runs on as a straight line past 30 thermal voltages, to help Newton's steps.
.func junction_exp(u) {u < 30 ? exp(u) : exp(30) * (1 + u - 30)}
Bforward vss pd I = {100 * 0.2315a} * (junction_exp(-v(pd, vss) / (1.009 * 8.617e-5 * (temper + 273.15))) - 1)
.param cj_area = {100 * 0.9371f} m_area = 0.3036 vj_area = 0.696
.param cj_perim = {40 * 18.21a} m_perim = 0.01923 vj_perim = 0.598
.param fc = 0.5

* depletion charge against reverse voltage x, carried on linearly past fc * vj of forward bias
.func qdep(x, cj, m, vj) {x >= -fc * vj
+ ? cj * vj / (1 - m) * pow(1 + x / vj, 1 - m)
+ : cj * vj / (1 - m) * pow(1 - fc, 1 - m) + cj * pow(1 - fc, -1 - m)
+   * ((1 - fc * (1 + m)) * (x + fc * vj) - m / (2 * vj) * (x * x - fc * fc * vj * vj))}
Cj pd vss q = 'qdep(v(pd, vss), cj_area, m_area, vj_area) + qdep(v(pd, vss), cj_perim, m_perim, vj_perim)'
.ends photodiode
