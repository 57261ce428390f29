* sunline pixel array: eight pixels at one pitch, with a dummy unit at each end

.subckt pixel_array vdd vss vref nbias pbias
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ req0 req1 req2 req3 req4 req5 req6 req7

* PIXELS
Xpixel0 vdd vss vref nbias pbias pd0 rst0 req0 pixel
Xpixel1 vdd vss vref nbias pbias pd1 rst1 req1 pixel
Xpixel2 vdd vss vref nbias pbias pd2 rst2 req2 pixel
Xpixel3 vdd vss vref nbias pbias pd3 rst3 req3 pixel
Xpixel4 vdd vss vref nbias pbias pd4 rst4 req4 pixel
Xpixel5 vdd vss vref nbias pbias pd5 rst5 req5 pixel
Xpixel6 vdd vss vref nbias pbias pd6 rst6 req6 pixel
Xpixel7 vdd vss vref nbias pbias pd7 rst7 req7 pixel

* END DUMMIES
* C_int and the comparator's pair and loads, drawn at their places in the unit and tied to the
* rails, so that pixels 0 and 7 see the same neighbours as the others.
XCdummy_left vdd vdd cap_cmim w=26e-6 l=26e-6 m=1
XM1dummy_left vss vss vss vss sg13_lv_nmos w=2.5u l=1.5u ng=2 m=1
XM2dummy_left vss vss vss vss sg13_lv_nmos w=2.5u l=1.5u ng=2 m=1
XM3dummy_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=1.5u ng=2 m=1
XM4dummy_left vdd vdd vdd vdd sg13_lv_pmos w=2u l=1.5u ng=2 m=1
XCdummy_right vdd vdd cap_cmim w=26e-6 l=26e-6 m=1
XM1dummy_right vss vss vss vss sg13_lv_nmos w=2.5u l=1.5u ng=2 m=1
XM2dummy_right vss vss vss vss sg13_lv_nmos w=2.5u l=1.5u ng=2 m=1
XM3dummy_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=1.5u ng=2 m=1
XM4dummy_right vdd vdd vdd vdd sg13_lv_pmos w=2u l=1.5u ng=2 m=1
.ends pixel_array
