v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1520 0 0 {name=p3 lab=vref}
C {ipin.sym} -400 -1480 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 -1440 0 0 {name=p5 lab=pbias}
C {iopin.sym} -400 -1400 0 0 {name=p6 lab=pd}
C {ipin.sym} -400 -1360 0 0 {name=p7 lab=rst}
C {opin.sym} -400 -1320 0 0 {name=p8 lab=req}
C {sg13g2_pr/cap_cmim.sym} 200 -1400 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -1430 0 1 {name=l1 lab=pd}
C {lab_pin.sym} 200 -1370 0 1 {name=l2 lab=vdd}
T {C_int 1.0 pF, bottom plate on vdd so that the rate does not depend on VDD} 260 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -1400 0 0 {name=MR l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1370 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 680 -1400 0 0 {name=l4 lab=gate}
C {lab_pin.sym} 720 -1430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 720 -1400 0 1 {name=l6 lab=vdd}
T {W/L 4: reset tau 20 ns at ss_cold (0.3 V overdrive); 3.3 pA off at ff, 70 C} 760 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MT l=4.1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 180 -600 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} 220 -570 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 220 -600 0 1 {name=l10 lab=vss}
T {tail: three nbias units, 2.5 % longer for the short pair's higher tail node; the extracted OTA output needs the slew} 260 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=M1 l=0.75u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 180 -800 0 0 {name=l12 lab=pd}
C {lab_pin.sym} 220 -770 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 220 -800 0 1 {name=l14 lab=vss}
T {pair 3.75 um2 each: sigma(Vos) 3.3 mV with the loads; short, so M1 tunnels 2.9 pA at the reset level at ff, 70 C (14.6 pA at 1.5 um)} 260 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -800 0 0 {name=M2 l=0.75u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -830 0 1 {name=l15 lab=out}
C {lab_pin.sym} 680 -800 0 0 {name=l16 lab=vref}
C {lab_pin.sym} 720 -770 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 720 -800 0 1 {name=l18 lab=vss}
T {matched to M1} 760 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1000 0 0 {name=M3 l=0.6u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -970 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 180 -1000 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} 220 -1030 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 220 -1000 0 1 {name=l22 lab=vdd}
T {load W/L 8.3 at 3 um2: 73 mV less VSG than at 1.5 um raises M1's drain at the top of the swing} 260 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1000 0 0 {name=M4 l=0.6u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -970 0 1 {name=l23 lab=out}
C {lab_pin.sym} 680 -1000 0 0 {name=l24 lab=mirror}
C {lab_pin.sym} 720 -1030 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 720 -1000 0 1 {name=l26 lab=vdd}
T {matched to M3} 760 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=M5 l=0.6u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -970 0 1 {name=l27 lab=trip}
C {lab_pin.sym} 1180 -1000 0 0 {name=l28 lab=out}
C {lab_pin.sym} 1220 -1030 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 -1000 0 1 {name=l30 lab=vdd}
T {second stage: the load's length, so that it switches at the OTA's own levels; W/L 0.6 of the load's drives trip fast enough to cut the dead time} 1260 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=M6A l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l31 lab=trip}
C {lab_pin.sym} 1180 -800 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 1220 -770 0 1 {name=l33 lab=sink1}
C {lab_pin.sym} 1220 -800 0 1 {name=l34 lab=vss}
T {sink: four half nbias units in series, 12.5 nA, bounds the crowbar} 1260 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -640 0 0 {name=M6B l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -670 0 1 {name=l35 lab=sink1}
C {lab_pin.sym} 1180 -640 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 1220 -610 0 1 {name=l37 lab=sink2}
C {lab_pin.sym} 1220 -640 0 1 {name=l38 lab=vss}
T {sink stack} 1260 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -480 0 0 {name=M6C l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l39 lab=sink2}
C {lab_pin.sym} 1180 -480 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 1220 -450 0 1 {name=l41 lab=sink3}
C {lab_pin.sym} 1220 -480 0 1 {name=l42 lab=vss}
T {sink stack} 1260 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -320 0 0 {name=M6D l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -350 0 1 {name=l43 lab=sink3}
C {lab_pin.sym} 1180 -320 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 1220 -290 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 -320 0 1 {name=l46 lab=vss}
T {sink stack} 1260 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -800 0 0 {name=MA1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -830 0 1 {name=l47 lab=trip}
C {lab_pin.sym} 1680 -800 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 1720 -770 0 1 {name=l49 lab=assist}
C {lab_pin.sym} 1720 -800 0 1 {name=l50 lab=vss}
T {recovery assist, 100 nA while the switch is on; M5 overrides it while pd stays below vref} 1760 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -640 0 0 {name=MA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -670 0 1 {name=l51 lab=assist}
C {lab_pin.sym} 1680 -640 0 0 {name=l52 lab=switch_on}
C {lab_pin.sym} 1720 -610 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1720 -640 0 1 {name=l54 lab=vss}
T {assist on while the reset switch is on} 1760 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -480 0 0 {name=MCL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -510 0 1 {name=l217 lab=trip}
C {lab_pin.sym} 1680 -480 0 0 {name=l218 lab=rst}
C {lab_pin.sym} 1720 -450 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1720 -480 0 1 {name=l220 lab=vss}
T {standby clamp, on only in reset, where trip is low anyway; minimum size for the least drain on trip} 1760 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1000 0 0 {name=MB1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -970 0 1 {name=l55 lab=trip_b}
C {lab_pin.sym} 2180 -1000 0 0 {name=l56 lab=trip}
C {lab_pin.sym} 2220 -1030 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2220 -1000 0 1 {name=l58 lab=vdd}
T {smallest gate on the slow trip node} 2260 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -840 0 0 {name=MB1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -870 0 1 {name=l59 lab=trip_b}
C {lab_pin.sym} 2180 -840 0 0 {name=l60 lab=trip}
C {lab_pin.sym} 2220 -810 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2220 -840 0 1 {name=l62 lab=vss}
T {2:1 to its PMOS} 2260 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -1000 0 0 {name=MB2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -970 0 1 {name=l63 lab=fired}
C {lab_pin.sym} 2580 -1000 0 0 {name=l64 lab=trip_b}
C {lab_pin.sym} 2620 -1030 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2620 -1000 0 1 {name=l66 lab=vdd}
T {restores the edge for the latch} 2660 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -840 0 0 {name=MB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -870 0 1 {name=l67 lab=fired}
C {lab_pin.sym} 2580 -840 0 0 {name=l68 lab=trip_b}
C {lab_pin.sym} 2620 -810 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2620 -840 0 1 {name=l70 lab=vss}
T {2:1 to its PMOS} 2660 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=ML1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l71 lab=clear_stack}
C {lab_pin.sym} 180 -100 0 0 {name=l72 lab=early}
C {lab_pin.sym} 220 -130 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l74 lab=vdd}
T {clear = done and not fired} 260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=ML1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l75 lab=clear}
C {lab_pin.sym} 180 60 0 0 {name=l76 lab=fired}
C {lab_pin.sym} 220 30 0 1 {name=l77 lab=clear_stack}
C {lab_pin.sym} 220 60 0 1 {name=l78 lab=vdd}
T {series pull-up, logic size} 260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=ML1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l79 lab=clear}
C {lab_pin.sym} 180 220 0 0 {name=l80 lab=early}
C {lab_pin.sym} 220 250 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 220 220 0 1 {name=l82 lab=vss}
T {logic size} 260 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 220 0 0 {name=ML1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 190 0 1 {name=l83 lab=clear}
C {lab_pin.sym} 360 220 0 0 {name=l84 lab=fired}
C {lab_pin.sym} 400 250 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 400 220 0 1 {name=l86 lab=vss}
T {logic size} 440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=ML5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l87 lab=pulse_stack1}
C {lab_pin.sym} 780 -100 0 0 {name=l88 lab=clear}
C {lab_pin.sym} 820 -130 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 820 -100 0 1 {name=l90 lab=vdd}
T {pulse = nor(clear, hold, rst): set by fired through hold, rst forces it low} 860 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=ML6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l91 lab=pulse_stack2}
C {lab_pin.sym} 780 60 0 0 {name=l92 lab=hold}
C {lab_pin.sym} 820 30 0 1 {name=l93 lab=pulse_stack1}
C {lab_pin.sym} 820 60 0 1 {name=l94 lab=vdd}
T {series pull-up, logic size} 860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=ML7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l95 lab=pulse}
C {lab_pin.sym} 780 220 0 0 {name=l96 lab=rst}
C {lab_pin.sym} 820 190 0 1 {name=l97 lab=pulse_stack2}
C {lab_pin.sym} 820 220 0 1 {name=l98 lab=vdd}
T {series pull-up, logic size} 860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 0 {name=ML8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l99 lab=pulse}
C {lab_pin.sym} 780 380 0 0 {name=l100 lab=clear}
C {lab_pin.sym} 820 410 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 820 380 0 1 {name=l102 lab=vss}
T {logic size} 860 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 380 0 0 {name=ML9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 350 0 1 {name=l103 lab=pulse}
C {lab_pin.sym} 960 380 0 0 {name=l104 lab=hold}
C {lab_pin.sym} 1000 410 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1000 380 0 1 {name=l106 lab=vss}
T {logic size} 1040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 380 0 0 {name=ML10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 350 0 1 {name=l107 lab=pulse}
C {lab_pin.sym} 1140 380 0 0 {name=l108 lab=rst}
C {lab_pin.sym} 1180 410 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1180 380 0 1 {name=l110 lab=vss}
T {logic size} 1220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=ML11P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l111 lab=hold_stack}
C {lab_pin.sym} 1480 -100 0 0 {name=l112 lab=fired}
C {lab_pin.sym} 1520 -130 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1520 -100 0 1 {name=l114 lab=vdd}
T {hold = nor(fired, pulse)} 1560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=ML11P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l115 lab=hold}
C {lab_pin.sym} 1480 60 0 0 {name=l116 lab=pulse}
C {lab_pin.sym} 1520 30 0 1 {name=l117 lab=hold_stack}
C {lab_pin.sym} 1520 60 0 1 {name=l118 lab=vdd}
T {series pull-up, logic size} 1560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=ML11N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l119 lab=hold}
C {lab_pin.sym} 1480 220 0 0 {name=l120 lab=fired}
C {lab_pin.sym} 1520 250 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1520 220 0 1 {name=l122 lab=vss}
T {logic size} 1560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=ML11N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l123 lab=hold}
C {lab_pin.sym} 1660 220 0 0 {name=l124 lab=pulse}
C {lab_pin.sym} 1700 250 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l126 lab=vss}
T {logic size} 1740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MD1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l127 lab=charge}
C {lab_pin.sym} 180 700 0 0 {name=l128 lab=pbias}
C {lab_pin.sym} 220 670 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 220 700 0 1 {name=l130 lab=vdd}
T {two pbias units, 200 nA} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=l131 lab=charge_gated}
C {lab_pin.sym} 180 860 0 0 {name=l132 lab=hold}
C {lab_pin.sym} 220 830 0 1 {name=l133 lab=charge}
C {lab_pin.sym} 220 860 0 1 {name=l134 lab=vdd}
T {ramp runs while the pulse is high and the comparator has recovered} 260 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1020 0 0 {name=MD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l135 lab=delay}
C {lab_pin.sym} 180 1020 0 0 {name=l136 lab=fired}
C {lab_pin.sym} 220 990 0 1 {name=l137 lab=charge_gated}
C {lab_pin.sym} 220 1020 0 1 {name=l138 lab=vdd}
T {switch, logic size} 260 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l139 lab=delay}
C {lab_pin.sym} 180 1200 0 0 {name=l140 lab=hold}
C {lab_pin.sym} 220 1230 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l142 lab=vss}
T {hold the ramp at 0 V otherwise} 260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1200 0 0 {name=MD5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l143 lab=delay}
C {lab_pin.sym} 360 1200 0 0 {name=l144 lab=fired}
C {lab_pin.sym} 400 1230 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 400 1200 0 1 {name=l146 lab=vss}
T {logic size} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 860 0 0 {name=C2 model=cap_cmim w=4.3e-6 l=4.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 830 0 1 {name=l147 lab=delay}
C {lab_pin.sym} 700 890 0 1 {name=l148 lab=vss}
T {28 fF, about 34 fF with its wiring: req 215 ns at ff_hot after extraction} 760 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MK1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 730 0 1 {name=l149 lab=late}
C {lab_pin.sym} 1080 700 0 0 {name=l150 lab=delay}
C {lab_pin.sym} 1120 670 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1120 700 0 1 {name=l152 lab=vdd}
T {ends the ramp one VSG below vdd: t_os spreads 1.3x over the corners, 1.7x with an inverter at vdd/2} 1160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MK2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l153 lab=late}
C {lab_pin.sym} 1080 900 0 0 {name=l154 lab=nbias}
C {lab_pin.sym} 1120 930 0 1 {name=l155 lab=sense}
C {lab_pin.sym} 1120 900 0 1 {name=l156 lab=vss}
T {one nbias unit, drawn only during the pulse; pulls the extracted late node down in 40 ns} 1160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1060 0 0 {name=MK3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 1 {name=l157 lab=sense}
C {lab_pin.sym} 1080 1060 0 0 {name=l158 lab=pulse}
C {lab_pin.sym} 1120 1090 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1120 1060 0 1 {name=l160 lab=vss}
T {no detector current while idle} 1160 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MK4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l161 lab=done}
C {lab_pin.sym} 1480 700 0 0 {name=l162 lab=late}
C {lab_pin.sym} 1520 670 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1520 700 0 1 {name=l164 lab=vdd}
T {logic, minimum size} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 860 0 0 {name=MK4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l165 lab=done}
C {lab_pin.sym} 1480 860 0 0 {name=l166 lab=late}
C {lab_pin.sym} 1520 890 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1520 860 0 1 {name=l168 lab=vss}
T {2:1 to its PMOS} 1560 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 700 0 0 {name=MK6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 730 0 1 {name=l169 lab=early}
C {lab_pin.sym} 1830 700 0 0 {name=l170 lab=done}
C {lab_pin.sym} 1870 670 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1870 700 0 1 {name=l172 lab=vdd}
T {logic, minimum size} 1910 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 860 0 0 {name=MK6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 830 0 1 {name=l173 lab=early}
C {lab_pin.sym} 1830 860 0 0 {name=l174 lab=done}
C {lab_pin.sym} 1870 890 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1870 860 0 1 {name=l176 lab=vss}
T {2:1 to its PMOS} 1910 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MG1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l177 lab=gate_stack}
C {lab_pin.sym} 180 1600 0 0 {name=l178 lab=pulse}
C {lab_pin.sym} 220 1570 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 220 1600 0 1 {name=l180 lab=vdd}
T {switch on while pulse or rst} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1760 0 0 {name=MG1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l181 lab=gate}
C {lab_pin.sym} 180 1760 0 0 {name=l182 lab=rst}
C {lab_pin.sym} 220 1730 0 1 {name=l183 lab=gate_stack}
C {lab_pin.sym} 220 1760 0 1 {name=l184 lab=vdd}
T {series pull-up, logic size} 260 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1920 0 0 {name=MG1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1890 0 1 {name=l185 lab=gate}
C {lab_pin.sym} 180 1920 0 0 {name=l186 lab=pulse}
C {lab_pin.sym} 220 1950 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 220 1920 0 1 {name=l188 lab=vss}
T {logic size} 260 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1920 0 0 {name=MG1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1890 0 1 {name=l189 lab=gate}
C {lab_pin.sym} 360 1920 0 0 {name=l190 lab=rst}
C {lab_pin.sym} 400 1950 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 400 1920 0 1 {name=l192 lab=vss}
T {logic size} 440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MG5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l193 lab=switch_on}
C {lab_pin.sym} 780 1600 0 0 {name=l194 lab=gate}
C {lab_pin.sym} 820 1570 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 820 1600 0 1 {name=l196 lab=vdd}
T {logic, minimum size} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1760 0 0 {name=MG5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1730 0 1 {name=l197 lab=switch_on}
C {lab_pin.sym} 780 1760 0 0 {name=l198 lab=gate}
C {lab_pin.sym} 820 1790 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 820 1760 0 1 {name=l200 lab=vss}
T {2:1 to its PMOS} 860 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MQ1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=l201 lab=pulse_b}
C {lab_pin.sym} 1180 1600 0 0 {name=l202 lab=pulse}
C {lab_pin.sym} 1220 1570 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1220 1600 0 1 {name=l204 lab=vdd}
T {logic, minimum size} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1760 0 0 {name=MQ1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 1 {name=l205 lab=pulse_b}
C {lab_pin.sym} 1180 1760 0 0 {name=l206 lab=pulse}
C {lab_pin.sym} 1220 1790 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1220 1760 0 1 {name=l208 lab=vss}
T {2:1 to its PMOS} 1260 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MQ3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 1 {name=l209 lab=req}
C {lab_pin.sym} 1580 1600 0 0 {name=l210 lab=pulse_b}
C {lab_pin.sym} 1620 1570 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1620 1600 0 1 {name=l212 lab=vdd}
T {drives the readout's input buffer and up to 42 fF of wire} 1660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1760 0 0 {name=MQ3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1730 0 1 {name=l213 lab=req}
C {lab_pin.sym} 1580 1760 0 0 {name=l214 lab=pulse_b}
C {lab_pin.sym} 1620 1790 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1620 1760 0 1 {name=l216 lab=vss}
T {2:1 to its PMOS} 1660 1700 0 0 0.2 0.2 {}
T {INTEGRATION NODE AND RESET} 100 -1580 0 0 0.3 0.3 {}
T {COMPARATOR} 100 -1180 0 0 0.3 0.3 {}
T {ONE-SHOT LATCH} 100 -280 0 0 0.3 0.3 {}
T {ONE-SHOT DELAY} 100 520 0 0 0.3 0.3 {}
T {RESET GATE AND REQUEST} 100 1420 0 0 0.3 0.3 {}
