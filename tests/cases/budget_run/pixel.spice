**.subckt pixel vdd vss vref nbias pbias pd rst req
*.iopin vdd
*.iopin vss
*.ipin vref
*.ipin nbias
*.ipin pbias
*.iopin pd
*.ipin rst
*.opin req
XC1 pd vdd cap_cmim w=26e-6 l=26e-6 m=1
XMR pd gate vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
XMT tail nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM1 mirror pd tail vss sg13_lv_nmos w=2.5u l=1.5u ng=2 m=1
XM2 out vref tail vss sg13_lv_nmos w=2.5u l=1.5u ng=2 m=1
XM3 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1.5u ng=2 m=1
XM4 out mirror vdd vdd sg13_lv_pmos w=2u l=1.5u ng=2 m=1
XM5 trip out vdd vdd sg13_lv_pmos w=0.7u l=1.5u ng=1 m=1
XM6A trip nbias sink1 vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XM6B sink1 nbias sink2 vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XM6C sink2 nbias sink3 vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XM6D sink3 nbias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMA1 trip nbias assist vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMA2 assist switch_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB1P trip_b trip vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMB1N trip_b trip vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB2P fired trip_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMB2N fired trip_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML1P1 clear_stack early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML1P2 clear fired clear_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML1N1 clear early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML1N2 clear fired vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML5 pulse_stack1 clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML6 pulse_stack2 hold pulse_stack1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML7 pulse rst pulse_stack2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML8 pulse clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML9 pulse hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML10 pulse rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML11P1 hold_stack fired vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML11P2 hold pulse hold_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML11N1 hold fired vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML11N2 hold pulse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMD1 charge pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
XMD2 charge_gated hold charge vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMD3 delay fired charge_gated vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMD4 delay hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMD5 delay fired vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC2 delay vss cap_cmim w=4.2e-6 l=4.2e-6 m=1
XMK1 late delay vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMK2 late nbias sense vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMK3 sense pulse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMK4P done late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMK4N done late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMK6P early done vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMK6N early done vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMG1P1 gate_stack pulse vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMG1P2 gate rst gate_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMG1N1 gate pulse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMG1N2 gate rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMG5P switch_on gate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMG5N switch_on gate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ1P pulse_b pulse vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ1N pulse_b pulse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ3P req pulse_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMQ3N req pulse_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
**.ends
.end
