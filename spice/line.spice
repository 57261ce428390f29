* sunline pixel line: the drawn array of eight pixels, the current reference and the time-out timer

.subckt line vdd vss vref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ req0 req1 req2 req3 req4 req5 req6 req7
+ tstart tmo ibias

* SHARED BLOCKS
Xreference vdd vss nbias pbias ibias reference
Xtimer vdd vss nbias tstart tmo timer

* PIXELS
* The drawn array: eight pixels at a 39.2 um pitch between two dummy units, 392 um in all.
Xarray vdd vss vref nbias pbias pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 req0 req1 req2 req3 req4 req5 req6 req7 pixel_array

* WIRE LOADS OUTSIDE THE ARRAY
* Not drawn, so estimated at about 0.1 fF/um of minimum Metal2 with its neighbours. The bias
* lines run 100 um from the reference to the array's left end. rst and req run from each
* pixel's pin on the array's lower edge 50 um down to the readout, placed under the middle of
* the array, and along to it.
Xwire_nbias nbias vss cparasitic C=10f
Xwire_pbias pbias vdd cparasitic C=10f
Xwire_vref vref vss cparasitic C=10f
Xwire_tstart tstart vss cparasitic C=15f
Xwire_tmo tmo vss cparasitic C=15f
Xwire_rst0 rst0 vss cparasitic C=17f
Xwire_rst1 rst1 vss cparasitic C=13f
Xwire_rst2 rst2 vss cparasitic C=9f
Xwire_rst3 rst3 vss cparasitic C=5f
Xwire_rst4 rst4 vss cparasitic C=9f
Xwire_rst5 rst5 vss cparasitic C=13f
Xwire_rst6 rst6 vss cparasitic C=17f
Xwire_rst7 rst7 vss cparasitic C=21f
Xwire_req0 req0 vss cparasitic C=17f
Xwire_req1 req1 vss cparasitic C=13f
Xwire_req2 req2 vss cparasitic C=9f
Xwire_req3 req3 vss cparasitic C=5f
Xwire_req4 req4 vss cparasitic C=9f
Xwire_req5 req5 vss cparasitic C=13f
Xwire_req6 req6 vss cparasitic C=17f
Xwire_req7 req7 vss cparasitic C=21f
.ends line
