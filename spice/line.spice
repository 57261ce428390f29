* sunline pixel line: the drawn array of eight pixels, the current reference and the time-out timer

.subckt line vdd vss vref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ req0 req1 req2 req3 req4 req5 req6 req7
+ tstart tmo ibias bias_en

* SHARED BLOCKS
Xreference vdd vss nbias pbias ibias bias_en reference
Xtimer vdd vss nbias tstart tmo timer

* PIXELS
* eight pixels at a 39.2 um pitch between two dummy units
Xarray vdd vss vref nbias pbias pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 req0 req1 req2 req3 req4 req5 req6 req7 pixel_array
.ends line
