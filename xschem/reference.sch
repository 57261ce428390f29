v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -860 0 0 {name=p2 lab=vss}
C {opin.sym} 40 -820 0 0 {name=p3 lab=nbias}
C {opin.sym} 40 -780 0 0 {name=p4 lab=pbias}
C {iopin.sym} 40 -740 0 0 {name=p5 lab=ibias}
C {ipin.sym} 40 -700 0 0 {name=p6 lab=bias_en}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -700 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} 320 -730 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 320 -670 0 1 {name=l3 lab=casc}
C {lab_pin.sym} 320 -700 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -700 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -700 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 770 -730 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 770 -670 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} 770 -700 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -520 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -520 0 0 {name=l9 lab=casc}
C {lab_pin.sym} 320 -550 0 1 {name=l10 lab=casc}
C {lab_pin.sym} 320 -490 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 320 -520 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -520 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 -520 0 0 {name=l13 lab=casc}
C {lab_pin.sym} 770 -550 0 1 {name=l14 lab=pbias}
C {lab_pin.sym} 770 -490 0 1 {name=l15 lab=drain}
C {lab_pin.sym} 770 -520 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -340 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -340 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 320 -370 0 1 {name=l18 lab=nbias}
C {lab_pin.sym} 320 -310 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 -340 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -340 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 -340 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 770 -370 0 1 {name=l22 lab=drain}
C {lab_pin.sym} 770 -310 0 1 {name=l23 lab=source}
C {lab_pin.sym} 770 -340 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -340 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -340 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 1220 -370 0 1 {name=l26 lab=drain}
C {lab_pin.sym} 1220 -310 0 1 {name=l27 lab=source}
C {lab_pin.sym} 1220 -340 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -340 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 -340 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 1670 -370 0 1 {name=l30 lab=drain}
C {lab_pin.sym} 1670 -310 0 1 {name=l31 lab=source}
C {lab_pin.sym} 1670 -340 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -340 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -340 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 2120 -370 0 1 {name=l34 lab=drain}
C {lab_pin.sym} 2120 -310 0 1 {name=l35 lab=source}
C {lab_pin.sym} 2120 -340 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 750 -180 0 0 {name=R1 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -210 0 1 {name=l37 lab=source}
C {lab_pin.sym} 750 -150 0 1 {name=l38 lab=strip1}
C {sg13g2_pr/rppd.sym} 900 -180 0 0 {name=R2 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -210 0 1 {name=l39 lab=strip1}
C {lab_pin.sym} 900 -150 0 1 {name=l40 lab=strip2}
C {sg13g2_pr/rppd.sym} 1050 -180 0 0 {name=R3 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -210 0 1 {name=l41 lab=strip2}
C {lab_pin.sym} 1050 -150 0 1 {name=l42 lab=strip3}
C {sg13g2_pr/rppd.sym} 1200 -180 0 0 {name=R4 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -210 0 1 {name=l43 lab=strip3}
C {lab_pin.sym} 1200 -150 0 1 {name=l44 lab=strip4}
C {sg13g2_pr/rppd.sym} 1350 -180 0 0 {name=R5 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -210 0 1 {name=l45 lab=strip4}
C {lab_pin.sym} 1350 -150 0 1 {name=l46 lab=strip5}
C {sg13g2_pr/rppd.sym} 1500 -180 0 0 {name=R6 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -210 0 1 {name=l47 lab=strip5}
C {lab_pin.sym} 1500 -150 0 1 {name=l48 lab=strip6}
C {sg13g2_pr/rppd.sym} 1650 -180 0 0 {name=R7 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -210 0 1 {name=l49 lab=strip6}
C {lab_pin.sym} 1650 -150 0 1 {name=l50 lab=strip7}
C {sg13g2_pr/rppd.sym} 1800 -180 0 0 {name=R8 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -210 0 1 {name=l51 lab=strip7}
C {lab_pin.sym} 1800 -150 0 1 {name=l52 lab=strip8}
C {sg13g2_pr/rppd.sym} 1950 -180 0 0 {name=R9 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -210 0 1 {name=l53 lab=strip8}
C {lab_pin.sym} 1950 -150 0 1 {name=l54 lab=strip9}
C {sg13g2_pr/rppd.sym} 2100 -180 0 0 {name=R10 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -210 0 1 {name=l55 lab=strip9}
C {lab_pin.sym} 2100 -150 0 1 {name=l56 lab=strip10}
C {sg13g2_pr/rppd.sym} 750 -30 0 0 {name=R11 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -60 0 1 {name=l57 lab=strip10}
C {lab_pin.sym} 750 0 0 1 {name=l58 lab=strip11}
C {sg13g2_pr/rppd.sym} 900 -30 0 0 {name=R12 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -60 0 1 {name=l59 lab=strip11}
C {lab_pin.sym} 900 0 0 1 {name=l60 lab=strip12}
C {sg13g2_pr/rppd.sym} 1050 -30 0 0 {name=R13 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -60 0 1 {name=l61 lab=strip12}
C {lab_pin.sym} 1050 0 0 1 {name=l62 lab=strip13}
C {sg13g2_pr/rppd.sym} 1200 -30 0 0 {name=R14 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -60 0 1 {name=l63 lab=strip13}
C {lab_pin.sym} 1200 0 0 1 {name=l64 lab=strip14}
C {sg13g2_pr/rppd.sym} 1350 -30 0 0 {name=R15 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -60 0 1 {name=l65 lab=strip14}
C {lab_pin.sym} 1350 0 0 1 {name=l66 lab=strip15}
C {sg13g2_pr/rppd.sym} 1500 -30 0 0 {name=R16 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -60 0 1 {name=l67 lab=strip15}
C {lab_pin.sym} 1500 0 0 1 {name=l68 lab=strip16}
C {sg13g2_pr/rppd.sym} 1650 -30 0 0 {name=R17 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -60 0 1 {name=l69 lab=strip16}
C {lab_pin.sym} 1650 0 0 1 {name=l70 lab=strip17}
C {sg13g2_pr/rppd.sym} 1800 -30 0 0 {name=R18 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -60 0 1 {name=l71 lab=strip17}
C {lab_pin.sym} 1800 0 0 1 {name=l72 lab=strip18}
C {sg13g2_pr/rppd.sym} 1950 -30 0 0 {name=R19 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -60 0 1 {name=l73 lab=strip18}
C {lab_pin.sym} 1950 0 0 1 {name=l74 lab=strip19}
C {sg13g2_pr/rppd.sym} 2100 -30 0 0 {name=R20 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -60 0 1 {name=l75 lab=strip19}
C {lab_pin.sym} 2100 0 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -520 0 0 {name=M11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -520 0 0 {name=l77 lab=casc}
C {lab_pin.sym} 2620 -550 0 1 {name=l78 lab=ibias}
C {lab_pin.sym} 2620 -490 0 1 {name=l79 lab=out}
C {lab_pin.sym} 2620 -520 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -340 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -340 0 0 {name=l81 lab=nbias}
C {lab_pin.sym} 2620 -370 0 1 {name=l82 lab=out}
C {lab_pin.sym} 2620 -310 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2620 -340 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -760 0 0 {name=M12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -760 0 0 {name=l85 lab=casc}
C {lab_pin.sym} 3120 -790 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 3120 -730 0 1 {name=l87 lab=pull1}
C {lab_pin.sym} 3120 -760 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -610 0 0 {name=M13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -610 0 0 {name=l89 lab=casc}
C {lab_pin.sym} 3120 -640 0 1 {name=l90 lab=pull1}
C {lab_pin.sym} 3120 -580 0 1 {name=l91 lab=pull2}
C {lab_pin.sym} 3120 -610 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -460 0 0 {name=M14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -460 0 0 {name=l93 lab=casc}
C {lab_pin.sym} 3120 -490 0 1 {name=l94 lab=pull2}
C {lab_pin.sym} 3120 -430 0 1 {name=l95 lab=pull3}
C {lab_pin.sym} 3120 -460 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -310 0 0 {name=M15 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -310 0 0 {name=l97 lab=casc}
C {lab_pin.sym} 3120 -340 0 1 {name=l98 lab=pull3}
C {lab_pin.sym} 3120 -280 0 1 {name=l99 lab=pull4}
C {lab_pin.sym} 3120 -310 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -760 0 0 {name=M16 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3530 -760 0 0 {name=l101 lab=casc}
C {lab_pin.sym} 3570 -790 0 1 {name=l102 lab=pull4}
C {lab_pin.sym} 3570 -730 0 1 {name=l103 lab=pull5}
C {lab_pin.sym} 3570 -760 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -610 0 0 {name=M17 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3530 -610 0 0 {name=l105 lab=casc}
C {lab_pin.sym} 3570 -640 0 1 {name=l106 lab=pull5}
C {lab_pin.sym} 3570 -580 0 1 {name=l107 lab=pull6}
C {lab_pin.sym} 3570 -610 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -460 0 0 {name=M18 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3530 -460 0 0 {name=l109 lab=casc}
C {lab_pin.sym} 3570 -490 0 1 {name=l110 lab=pull6}
C {lab_pin.sym} 3570 -430 0 1 {name=l111 lab=pull7}
C {lab_pin.sym} 3570 -460 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -310 0 0 {name=M19 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3530 -310 0 0 {name=l113 lab=casc}
C {lab_pin.sym} 3570 -340 0 1 {name=l114 lab=pull7}
C {lab_pin.sym} 3570 -280 0 1 {name=l115 lab=sense}
C {lab_pin.sym} 3570 -310 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -760 0 0 {name=M20 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -760 0 0 {name=l117 lab=kickb}
C {lab_pin.sym} 4020 -790 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 4020 -730 0 1 {name=l119 lab=sense}
C {lab_pin.sym} 4020 -760 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -400 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -400 0 0 {name=l121 lab=nbias}
C {lab_pin.sym} 4020 -430 0 1 {name=l122 lab=sense}
C {lab_pin.sym} 4020 -370 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 4020 -400 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -220 0 0 {name=M22 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -220 0 0 {name=l125 lab=nbias}
C {lab_pin.sym} 4020 -250 0 1 {name=l126 lab=sense}
C {lab_pin.sym} 4020 -190 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 4020 -220 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4450 -700 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4450 -730 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 4450 -670 0 1 {name=l130 lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -580 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 -580 0 0 {name=l131 lab=sense}
C {lab_pin.sym} 4920 -610 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 4920 -550 0 1 {name=l133 lab=kickb}
C {lab_pin.sym} 4920 -580 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -400 0 0 {name=M23 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -400 0 0 {name=l135 lab=sense}
C {lab_pin.sym} 4920 -430 0 1 {name=l136 lab=kickb}
C {lab_pin.sym} 4920 -370 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 4920 -400 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5350 -580 0 0 {name=M26 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5330 -580 0 0 {name=l139 lab=kickb}
C {lab_pin.sym} 5370 -610 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 5370 -550 0 1 {name=l141 lab=kick}
C {lab_pin.sym} 5370 -580 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5350 -400 0 0 {name=M25 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5330 -400 0 0 {name=l143 lab=kickb}
C {lab_pin.sym} 5370 -430 0 1 {name=l144 lab=kick}
C {lab_pin.sym} 5370 -370 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 5370 -400 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -400 0 0 {name=M27 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 -400 0 0 {name=l147 lab=kick}
C {lab_pin.sym} 5820 -430 0 1 {name=l148 lab=pbias}
C {lab_pin.sym} 5820 -370 0 1 {name=l149 lab=kick_source}
C {lab_pin.sym} 5820 -400 0 1 {name=l150 lab=vss}
T {CORE} 240 -900 0 0 0.4 0.4 {}
T {pbias unit: mirrors M4 into the nbias branch} 240 -655 0 0 0.2 0.2 {}
T {pbias unit, diode: 100 nA at VSG 0.38 V} 690 -655 0 0 0.2 0.2 {}
T {cascode diode: casc = nbias + 0.26 V} 240 -475 0 0 0.2 0.2 {}
T {cascode unit: K drains sit at the level of M1, lv NMOS gains 30 %/V of VDS} 690 -475 0 0 0.2 0.2 {}
T {nbias unit, diode: 100 nA at VGS 0.23 V} 240 -295 0 0 0.2 0.2 {}
T {K = 4 units: n Ut ln 4 = 46 mV across R} 690 -295 0 0 0.2 0.2 {}
T {K unit} 1140 -295 0 0 0.2 0.2 {}
T {K unit} 1590 -295 0 0 0.2 0.2 {}
T {K unit} 2040 -295 0 0 0.2 0.2 {}
T {R1 to R20: 20 strips of 91 sq, 1,820 sq and 0.46 MOhm in series, 100 nA at 46 mV} 690 40 0 0 0.2 0.2 {}
T {OUTPUT} 2540 -900 0 0 0.4 0.4 {}
T {cascode unit: M10 drain held at the level of M1} 2540 -475 0 0 0.2 0.2 {}
T {ibias unit: sinks 100 nA} 2540 -295 0 0 0.2 0.2 {}
T {START-UP} 3040 -900 0 0 0.4 0.4 {}
T {weak pull-up, 80 um long: 15 nA at tt once casc is up} 3040 -715 0 0 0.2 0.2 {}
T {weak pull-up} 3040 -565 0 0 0.2 0.2 {}
T {weak pull-up} 3040 -415 0 0 0.2 0.2 {}
T {weak pull-up} 3040 -265 0 0 0.2 0.2 {}
T {weak pull-up} 3490 -715 0 0 0.2 0.2 {}
T {weak pull-up} 3490 -565 0 0 0.2 0.2 {}
T {weak pull-up} 3490 -415 0 0 0.2 0.2 {}
T {weak pull-up} 3490 -265 0 0 0.2 0.2 {}
T {latch leg: 0.3 uA holds sense high while injecting} 3940 -715 0 0 0.2 0.2 {}
T {detector, two nbias units: 200 nA against 15 nA} 3940 -355 0 0 0.2 0.2 {}
T {detector unit} 3940 -175 0 0 0.2 0.2 {}
T {150 fF: sense follows a fast ramp, so the latch} 4390 -640 0 0 0.2 0.2 {}
T {trips before the core creeps up by itself} 4390 -620 0 0 0.2 0.2 {}
T {first inverter} 4840 -535 0 0 0.2 0.2 {}
T {wide NMOS: low trip point for a weak sense} 4840 -355 0 0 0.2 0.2 {}
T {second inverter} 5290 -535 0 0 0.2 0.2 {}
T {second inverter} 5290 -355 0 0 0.2 0.2 {}
T {injector: 8.5 to 15 uA through M28 with the core held off} 5740 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -220 0 0 {name=M28 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 -220 0 0 {name=l151 lab=bias_en}
C {lab_pin.sym} 5820 -250 0 1 {name=l152 lab=kick_source}
C {lab_pin.sym} 5820 -190 0 1 {name=l153 lab=nbias}
C {lab_pin.sym} 5820 -220 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6250 -580 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6230 -580 0 0 {name=l155 lab=bias_en}
C {lab_pin.sym} 6270 -610 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 6270 -550 0 1 {name=l157 lab=bias_enb}
C {lab_pin.sym} 6270 -580 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6250 -400 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6230 -400 0 0 {name=l159 lab=bias_en}
C {lab_pin.sym} 6270 -430 0 1 {name=l160 lab=bias_enb}
C {lab_pin.sym} 6270 -370 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 6270 -400 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 -400 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6680 -400 0 0 {name=l163 lab=bias_enb}
C {lab_pin.sym} 6720 -430 0 1 {name=l164 lab=nbias}
C {lab_pin.sym} 6720 -370 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 6720 -400 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 -760 0 0 {name=M32 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6680 -760 0 0 {name=l167 lab=bias_en}
C {lab_pin.sym} 6720 -790 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 6720 -730 0 1 {name=l169 lab=pbias}
C {lab_pin.sym} 6720 -760 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7150 -760 0 0 {name=M33 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7130 -760 0 0 {name=l171 lab=bias_en}
C {lab_pin.sym} 7170 -790 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 7170 -730 0 1 {name=l173 lab=sense}
C {lab_pin.sym} 7170 -760 0 1 {name=l174 lab=vdd}
T {switch: bias_en low opens the kick path; as M27,} 5740 -175 0 0 0.2 0.2 {}
T {it lowers the kick by 9 %, which the pbias diode sets} 5740 -155 0 0 0.2 0.2 {}
T {STANDBY} 6190 -900 0 0 0.4 0.4 {}
T {bias_en inverter, minimum: it drives only M31} 6190 -535 0 0 0.2 0.2 {}
T {nbias clamp, minimum size: a 0.5/0.5 um device} 6640 -355 0 0 0.2 0.2 {}
T {cut ibias by 3 % at ff_hot} 6640 -335 0 0 0.2 0.2 {}
T {pbias clamp: 0.5/0.5 um, off it leaks under} 6640 -715 0 0 0.2 0.2 {}
T {0.1 nA into the pbias diode at ff_hot} 6640 -695 0 0 0.2 0.2 {}
T {re-arms sense: 150 fF in under 50 ns} 7090 -715 0 0 0.2 0.2 {}
