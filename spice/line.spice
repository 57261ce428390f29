* sunline pixel line: eight pixels, the current reference and the time-out timer

.subckt line vdd vss vref
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ req0 req1 req2 req3 req4 req5 req6 req7
+ tstart tmo ibias

* SHARED BLOCKS
Xreference vdd vss nbias pbias ibias reference
Xtimer vdd vss nbias tstart tmo timer

* PIXELS
Xpixel0 vdd vss vref nbias pbias pd0 rst0 req0 pixel
Xpixel1 vdd vss vref nbias pbias pd1 rst1 req1 pixel
Xpixel2 vdd vss vref nbias pbias pd2 rst2 req2 pixel
Xpixel3 vdd vss vref nbias pbias pd3 rst3 req3 pixel
Xpixel4 vdd vss vref nbias pbias pd4 rst4 req4 pixel
Xpixel5 vdd vss vref nbias pbias pd5 rst5 req5 pixel
Xpixel6 vdd vss vref nbias pbias pd6 rst6 req6 pixel
Xpixel7 vdd vss vref nbias pbias pd7 rst7 req7 pixel

* WIRE LOADS
* Estimated for a 40 um pixel pitch (320 um of line) at about 0.1 fF/um of minimum
* Metal2 with its neighbours, plus 100 um of routing to the reference, timer and readout.
Xwire_nbias nbias vss cparasitic C=45f
Xwire_pbias pbias vdd cparasitic C=40f
Xwire_vref vref vss cparasitic C=40f
Xwire_tstart tstart vss cparasitic C=15f
Xwire_tmo tmo vss cparasitic C=15f
Xwire_rst0 rst0 vss cparasitic C=14f
Xwire_rst1 rst1 vss cparasitic C=18f
Xwire_rst2 rst2 vss cparasitic C=22f
Xwire_rst3 rst3 vss cparasitic C=26f
Xwire_rst4 rst4 vss cparasitic C=30f
Xwire_rst5 rst5 vss cparasitic C=34f
Xwire_rst6 rst6 vss cparasitic C=38f
Xwire_rst7 rst7 vss cparasitic C=42f
Xwire_req0 req0 vss cparasitic C=14f
Xwire_req1 req1 vss cparasitic C=18f
Xwire_req2 req2 vss cparasitic C=22f
Xwire_req3 req3 vss cparasitic C=26f
Xwire_req4 req4 vss cparasitic C=30f
Xwire_req5 req5 vss cparasitic C=34f
Xwire_req6 req6 vss cparasitic C=38f
Xwire_req7 req7 vss cparasitic C=42f
.ends line
