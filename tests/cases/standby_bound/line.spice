* a small macro: an inverter of its own, a stack of two off sinks below a diode load, a cascode
* left on, a resistor strip with a floating end and a capacitor
.subckt inverter vdd vss in out
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends inverter

.subckt line vdd vss enb bias
Xinv vdd vss enb gate inverter
XM1 top bias mid vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM2 mid bias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM3 load load vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XM4 load gate top vss sg13_lv_nmos
+ w=1u l=1u ng=1 m=1
XR1 vdd strip vdd rppd w=0.5e-6 l=46e-6 m=1 b=0
XC1 top vss cap_cmim w=10e-6 l=10e-6 m=1
Rfloat0 strip 0 1e15
Cw0 top vss 1f
.ends line
