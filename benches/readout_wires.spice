* Wires from the line macro to the readout

* The readout lies outside the macro, so these wires are not drawn and their loads are
* estimated at about 0.1 fF/um of minimum Metal2 with its neighbours. rst and req run from each
* pixel's pin on the macro's lower edge 50 um down to the readout, placed under the middle of
* the array, and along to it; tstart and tmo run from the timer's pins, and bias_en from the
* reference's.
Xwire_tstart tstart 0 cparasitic C=15f
Xwire_tmo tmo 0 cparasitic C=15f
Xwire_bias_en bias_en 0 cparasitic C=25f
Xwire_rst0 rst0 0 cparasitic C=17f
Xwire_rst1 rst1 0 cparasitic C=13f
Xwire_rst2 rst2 0 cparasitic C=9f
Xwire_rst3 rst3 0 cparasitic C=5f
Xwire_rst4 rst4 0 cparasitic C=9f
Xwire_rst5 rst5 0 cparasitic C=13f
Xwire_rst6 rst6 0 cparasitic C=17f
Xwire_rst7 rst7 0 cparasitic C=21f
Xwire_req0 req0 0 cparasitic C=17f
Xwire_req1 req1 0 cparasitic C=13f
Xwire_req2 req2 0 cparasitic C=9f
Xwire_req3 req3 0 cparasitic C=5f
Xwire_req4 req4 0 cparasitic C=9f
Xwire_req5 req5 0 cparasitic C=13f
Xwire_req6 req6 0 cparasitic C=17f
Xwire_req7 req7 0 cparasitic C=21f
