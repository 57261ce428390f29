** a block of three transistors, a capacitor and a resistor
**.subckt block vdd vss in out
XM1 out in vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM2 out in vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 m=3
XMR out in vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
XC1 out vdd cap_cmim w=10e-6 l=10e-6 m=1
XR1 out vss vss rppd w=0.5e-6 l=46e-6 m=1 b=0
**.ends
.end
