* The cells of bench linearity
* pixel, extracted by Magic
.subckt pixel vdd vss vref nbias pbias pd rst req
.ends
