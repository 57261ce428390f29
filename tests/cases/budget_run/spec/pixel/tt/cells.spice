* The cells of bench pixel
* pixel, extracted by Magic
.subckt pixel vdd vss vref nbias pbias pd rst req
.ends
