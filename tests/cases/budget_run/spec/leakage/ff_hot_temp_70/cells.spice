* The cells of bench leakage
* pixel_array, extracted by Magic
.subckt pixel_array vdd
.ends
