* The cells of bench mismatch
* pixel_array, extracted by Magic
.subckt pixel_array vdd
.ends
