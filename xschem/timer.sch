v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1460 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1420 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 -1380 0 0 {name=p4 lab=tstart}
C {opin.sym} -400 -1340 0 0 {name=p5 lab=tmo}
T {T = k R_t C_t with k = (23 + 1) x 10 = 240: 0.96 ms at tt} -420 -1700 0 0 0.3 0.3 {}
T {THRESHOLD} -20 -1620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -1500 0 0 {name=R1 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -1470 0 1 {name=l2 lab=r1}
T {unit strip} 10 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 120 -1500 0 0 {name=R2 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -1530 0 1 {name=l3 lab=r1}
C {lab_pin.sym} 120 -1470 0 1 {name=l4 lab=r2}
T {unit strip} 130 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 240 -1500 0 0 {name=R3 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -1530 0 1 {name=l5 lab=r2}
C {lab_pin.sym} 240 -1470 0 1 {name=l6 lab=r3}
T {unit strip} 250 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 -1500 0 0 {name=R4 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -1530 0 1 {name=l7 lab=r3}
C {lab_pin.sym} 360 -1470 0 1 {name=l8 lab=r4}
T {unit strip} 370 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 480 -1500 0 0 {name=R5 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -1530 0 1 {name=l9 lab=r4}
C {lab_pin.sym} 480 -1470 0 1 {name=l10 lab=r5}
T {unit strip} 490 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -1500 0 0 {name=R6 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -1530 0 1 {name=l11 lab=r5}
C {lab_pin.sym} 600 -1470 0 1 {name=l12 lab=r6}
T {unit strip} 610 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 -1500 0 0 {name=R7 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -1530 0 1 {name=l13 lab=r6}
C {lab_pin.sym} 720 -1470 0 1 {name=l14 lab=r7}
T {unit strip} 730 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 -1500 0 0 {name=R8 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -1530 0 1 {name=l15 lab=r7}
C {lab_pin.sym} 840 -1470 0 1 {name=l16 lab=r8}
T {unit strip} 850 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 -1500 0 0 {name=R9 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -1530 0 1 {name=l17 lab=r8}
C {lab_pin.sym} 960 -1470 0 1 {name=l18 lab=r9}
T {unit strip} 970 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1080 -1500 0 0 {name=R10 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -1530 0 1 {name=l19 lab=r9}
C {lab_pin.sym} 1080 -1470 0 1 {name=l20 lab=r10}
T {unit strip} 1090 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -1500 0 0 {name=R11 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -1530 0 1 {name=l21 lab=r10}
C {lab_pin.sym} 1200 -1470 0 1 {name=l22 lab=r11}
T {unit strip} 1210 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 -1500 0 0 {name=R12 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -1530 0 1 {name=l23 lab=r11}
C {lab_pin.sym} 1320 -1470 0 1 {name=l24 lab=r12}
T {unit strip} 1330 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1440 -1500 0 0 {name=R13 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -1530 0 1 {name=l25 lab=r12}
C {lab_pin.sym} 1440 -1470 0 1 {name=l26 lab=r13}
T {unit strip} 1450 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 -1500 0 0 {name=R14 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -1530 0 1 {name=l27 lab=r13}
C {lab_pin.sym} 1560 -1470 0 1 {name=l28 lab=r14}
T {unit strip} 1570 -1455 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -1380 0 0 {name=R15 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1410 0 1 {name=l29 lab=r14}
C {lab_pin.sym} 0 -1350 0 1 {name=l30 lab=r15}
T {unit strip} 10 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 120 -1380 0 0 {name=R16 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -1410 0 1 {name=l31 lab=r15}
C {lab_pin.sym} 120 -1350 0 1 {name=l32 lab=r16}
T {unit strip} 130 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 240 -1380 0 0 {name=R17 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -1410 0 1 {name=l33 lab=r16}
C {lab_pin.sym} 240 -1350 0 1 {name=l34 lab=r17}
T {unit strip} 250 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 -1380 0 0 {name=R18 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -1410 0 1 {name=l35 lab=r17}
C {lab_pin.sym} 360 -1350 0 1 {name=l36 lab=r18}
T {unit strip} 370 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 480 -1380 0 0 {name=R19 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -1410 0 1 {name=l37 lab=r18}
C {lab_pin.sym} 480 -1350 0 1 {name=l38 lab=r19}
T {unit strip} 490 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -1380 0 0 {name=R20 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -1410 0 1 {name=l39 lab=r19}
C {lab_pin.sym} 600 -1350 0 1 {name=l40 lab=r20}
T {unit strip} 610 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 -1380 0 0 {name=R21 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -1410 0 1 {name=l41 lab=r20}
C {lab_pin.sym} 720 -1350 0 1 {name=l42 lab=r21}
T {unit strip} 730 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 -1380 0 0 {name=R22 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -1410 0 1 {name=l43 lab=r21}
C {lab_pin.sym} 840 -1350 0 1 {name=l44 lab=r22}
T {unit strip} 850 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 -1380 0 0 {name=R23 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -1410 0 1 {name=l45 lab=r22}
C {lab_pin.sym} 960 -1350 0 1 {name=l46 lab=r23}
T {unit strip} 970 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1080 -1380 0 0 {name=R24 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -1410 0 1 {name=l47 lab=r23}
C {lab_pin.sym} 1080 -1350 0 1 {name=l48 lab=r24}
T {unit strip} 1090 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -1380 0 0 {name=R25 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -1410 0 1 {name=l49 lab=r24}
C {lab_pin.sym} 1200 -1350 0 1 {name=l50 lab=r25}
T {unit strip} 1210 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 -1380 0 0 {name=R26 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -1410 0 1 {name=l51 lab=r25}
C {lab_pin.sym} 1320 -1350 0 1 {name=l52 lab=r26}
T {unit strip} 1330 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1440 -1380 0 0 {name=R27 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -1410 0 1 {name=l53 lab=r26}
C {lab_pin.sym} 1440 -1350 0 1 {name=l54 lab=r27}
T {unit strip} 1450 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 -1380 0 0 {name=R28 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -1410 0 1 {name=l55 lab=r27}
C {lab_pin.sym} 1560 -1350 0 1 {name=l56 lab=r28}
T {unit strip} 1570 -1335 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -1260 0 0 {name=R29 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1290 0 1 {name=l57 lab=r28}
C {lab_pin.sym} 0 -1230 0 1 {name=l58 lab=r29}
T {unit strip} 10 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 120 -1260 0 0 {name=R30 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -1290 0 1 {name=l59 lab=r29}
C {lab_pin.sym} 120 -1230 0 1 {name=l60 lab=r30}
T {unit strip} 130 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 240 -1260 0 0 {name=R31 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -1290 0 1 {name=l61 lab=r30}
C {lab_pin.sym} 240 -1230 0 1 {name=l62 lab=r31}
T {unit strip} 250 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 -1260 0 0 {name=R32 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -1290 0 1 {name=l63 lab=r31}
C {lab_pin.sym} 360 -1230 0 1 {name=l64 lab=r32}
T {unit strip} 370 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 480 -1260 0 0 {name=R33 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -1290 0 1 {name=l65 lab=r32}
C {lab_pin.sym} 480 -1230 0 1 {name=l66 lab=r33}
T {unit strip} 490 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -1260 0 0 {name=R34 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -1290 0 1 {name=l67 lab=r33}
C {lab_pin.sym} 600 -1230 0 1 {name=l68 lab=r34}
T {unit strip} 610 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 -1260 0 0 {name=R35 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -1290 0 1 {name=l69 lab=r34}
C {lab_pin.sym} 720 -1230 0 1 {name=l70 lab=r35}
T {unit strip} 730 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 -1260 0 0 {name=R36 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -1290 0 1 {name=l71 lab=r35}
C {lab_pin.sym} 840 -1230 0 1 {name=l72 lab=r36}
T {unit strip} 850 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 -1260 0 0 {name=R37 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -1290 0 1 {name=l73 lab=r36}
C {lab_pin.sym} 960 -1230 0 1 {name=l74 lab=r37}
T {unit strip} 970 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1080 -1260 0 0 {name=R38 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -1290 0 1 {name=l75 lab=r37}
C {lab_pin.sym} 1080 -1230 0 1 {name=l76 lab=r38}
T {unit strip} 1090 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -1260 0 0 {name=R39 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -1290 0 1 {name=l77 lab=r38}
C {lab_pin.sym} 1200 -1230 0 1 {name=l78 lab=r39}
T {unit strip} 1210 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 -1260 0 0 {name=R40 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -1290 0 1 {name=l79 lab=r39}
C {lab_pin.sym} 1320 -1230 0 1 {name=l80 lab=r40}
T {unit strip} 1330 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1440 -1260 0 0 {name=R41 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -1290 0 1 {name=l81 lab=r40}
C {lab_pin.sym} 1440 -1230 0 1 {name=l82 lab=r41}
T {unit strip} 1450 -1215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 -1260 0 0 {name=R42 w=0.5e-6 l=46e-6 model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -1290 0 1 {name=l83 lab=r41}
C {lab_pin.sym} 1560 -1230 0 1 {name=l84 lab=vth}
T {unit strip} 1570 -1215 0 0 0.15 0.15 {}
T {R_t: 42 unit strips of the reference (23.8 k), 1.0 M} 1700 -1510 0 0 0.15 0.15 {}
T {V_th = I_R (1 + 1/23) R_t = 0.25 V at tt} 1700 -1490 0 0 0.15 0.15 {}
T {body on vdd: the strips sit within 0.3 V of vdd, and V_th follows vdd} 1700 -1470 0 0 0.15 0.15 {}
T {RATIO MIRROR} -20 -1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1090 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -1090 0 0 {name=l85 lab=nbias}
C {lab_pin.sym} 20 -1120 0 1 {name=l86 lab=p1}
C {lab_pin.sym} 20 -1060 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 -1090 0 1 {name=l88 lab=vss}
T {nbias unit} 30 -1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -1090 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -1090 0 0 {name=l89 lab=nbias}
C {lab_pin.sym} 180 -1120 0 1 {name=l90 lab=p1}
C {lab_pin.sym} 180 -1060 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 180 -1090 0 1 {name=l92 lab=vss}
T {nbias unit} 190 -1045 0 0 0.15 0.15 {}
T {I_R: two nbias units, about 240 nA with the drain at 0.6 V} 340 -1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -920 0 0 {name=M3 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -920 0 0 {name=l93 lab=p1}
C {lab_pin.sym} 20 -950 0 1 {name=l94 lab=vth}
C {lab_pin.sym} 20 -890 0 1 {name=l95 lab=p1}
C {lab_pin.sym} 20 -920 0 1 {name=l96 lab=vdd}
T {ratio unit} 30 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -920 0 0 {name=M4 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -920 0 0 {name=l97 lab=p1}
C {lab_pin.sym} 180 -950 0 1 {name=l98 lab=vth}
C {lab_pin.sym} 180 -890 0 1 {name=l99 lab=p1}
C {lab_pin.sym} 180 -920 0 1 {name=l100 lab=vdd}
T {ratio unit} 190 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -920 0 0 {name=M5 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -920 0 0 {name=l101 lab=p1}
C {lab_pin.sym} 340 -950 0 1 {name=l102 lab=vth}
C {lab_pin.sym} 340 -890 0 1 {name=l103 lab=p1}
C {lab_pin.sym} 340 -920 0 1 {name=l104 lab=vdd}
T {ratio unit} 350 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -920 0 0 {name=M6 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -920 0 0 {name=l105 lab=p1}
C {lab_pin.sym} 500 -950 0 1 {name=l106 lab=vth}
C {lab_pin.sym} 500 -890 0 1 {name=l107 lab=p1}
C {lab_pin.sym} 500 -920 0 1 {name=l108 lab=vdd}
T {ratio unit} 510 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -920 0 0 {name=M7 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -920 0 0 {name=l109 lab=p1}
C {lab_pin.sym} 660 -950 0 1 {name=l110 lab=vth}
C {lab_pin.sym} 660 -890 0 1 {name=l111 lab=p1}
C {lab_pin.sym} 660 -920 0 1 {name=l112 lab=vdd}
T {ratio unit} 670 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -920 0 0 {name=M8 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -920 0 0 {name=l113 lab=p1}
C {lab_pin.sym} 820 -950 0 1 {name=l114 lab=vth}
C {lab_pin.sym} 820 -890 0 1 {name=l115 lab=p1}
C {lab_pin.sym} 820 -920 0 1 {name=l116 lab=vdd}
T {ratio unit} 830 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -920 0 0 {name=M9 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -920 0 0 {name=l117 lab=p1}
C {lab_pin.sym} 980 -950 0 1 {name=l118 lab=vth}
C {lab_pin.sym} 980 -890 0 1 {name=l119 lab=p1}
C {lab_pin.sym} 980 -920 0 1 {name=l120 lab=vdd}
T {ratio unit} 990 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -920 0 0 {name=M10 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -920 0 0 {name=l121 lab=p1}
C {lab_pin.sym} 1140 -950 0 1 {name=l122 lab=vth}
C {lab_pin.sym} 1140 -890 0 1 {name=l123 lab=p1}
C {lab_pin.sym} 1140 -920 0 1 {name=l124 lab=vdd}
T {ratio unit} 1150 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -920 0 0 {name=M11 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -920 0 0 {name=l125 lab=p1}
C {lab_pin.sym} 1300 -950 0 1 {name=l126 lab=vth}
C {lab_pin.sym} 1300 -890 0 1 {name=l127 lab=p1}
C {lab_pin.sym} 1300 -920 0 1 {name=l128 lab=vdd}
T {ratio unit} 1310 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -920 0 0 {name=M12 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -920 0 0 {name=l129 lab=p1}
C {lab_pin.sym} 1460 -950 0 1 {name=l130 lab=vth}
C {lab_pin.sym} 1460 -890 0 1 {name=l131 lab=p1}
C {lab_pin.sym} 1460 -920 0 1 {name=l132 lab=vdd}
T {ratio unit} 1470 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -920 0 0 {name=M13 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -920 0 0 {name=l133 lab=p1}
C {lab_pin.sym} 1620 -950 0 1 {name=l134 lab=vth}
C {lab_pin.sym} 1620 -890 0 1 {name=l135 lab=p1}
C {lab_pin.sym} 1620 -920 0 1 {name=l136 lab=vdd}
T {ratio unit} 1630 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -920 0 0 {name=M14 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -920 0 0 {name=l137 lab=p1}
C {lab_pin.sym} 1780 -950 0 1 {name=l138 lab=vth}
C {lab_pin.sym} 1780 -890 0 1 {name=l139 lab=p1}
C {lab_pin.sym} 1780 -920 0 1 {name=l140 lab=vdd}
T {ratio unit} 1790 -875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -790 0 0 {name=M15 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -790 0 0 {name=l141 lab=p1}
C {lab_pin.sym} 20 -820 0 1 {name=l142 lab=vth}
C {lab_pin.sym} 20 -760 0 1 {name=l143 lab=p1}
C {lab_pin.sym} 20 -790 0 1 {name=l144 lab=vdd}
T {ratio unit} 30 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -790 0 0 {name=M16 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -790 0 0 {name=l145 lab=p1}
C {lab_pin.sym} 180 -820 0 1 {name=l146 lab=vth}
C {lab_pin.sym} 180 -760 0 1 {name=l147 lab=p1}
C {lab_pin.sym} 180 -790 0 1 {name=l148 lab=vdd}
T {ratio unit} 190 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -790 0 0 {name=M17 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -790 0 0 {name=l149 lab=p1}
C {lab_pin.sym} 340 -820 0 1 {name=l150 lab=vth}
C {lab_pin.sym} 340 -760 0 1 {name=l151 lab=p1}
C {lab_pin.sym} 340 -790 0 1 {name=l152 lab=vdd}
T {ratio unit} 350 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -790 0 0 {name=M18 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -790 0 0 {name=l153 lab=p1}
C {lab_pin.sym} 500 -820 0 1 {name=l154 lab=vth}
C {lab_pin.sym} 500 -760 0 1 {name=l155 lab=p1}
C {lab_pin.sym} 500 -790 0 1 {name=l156 lab=vdd}
T {ratio unit} 510 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -790 0 0 {name=M19 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -790 0 0 {name=l157 lab=p1}
C {lab_pin.sym} 660 -820 0 1 {name=l158 lab=vth}
C {lab_pin.sym} 660 -760 0 1 {name=l159 lab=p1}
C {lab_pin.sym} 660 -790 0 1 {name=l160 lab=vdd}
T {ratio unit} 670 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -790 0 0 {name=M20 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -790 0 0 {name=l161 lab=p1}
C {lab_pin.sym} 820 -820 0 1 {name=l162 lab=vth}
C {lab_pin.sym} 820 -760 0 1 {name=l163 lab=p1}
C {lab_pin.sym} 820 -790 0 1 {name=l164 lab=vdd}
T {ratio unit} 830 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -790 0 0 {name=M21 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -790 0 0 {name=l165 lab=p1}
C {lab_pin.sym} 980 -820 0 1 {name=l166 lab=vth}
C {lab_pin.sym} 980 -760 0 1 {name=l167 lab=p1}
C {lab_pin.sym} 980 -790 0 1 {name=l168 lab=vdd}
T {ratio unit} 990 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -790 0 0 {name=M22 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -790 0 0 {name=l169 lab=p1}
C {lab_pin.sym} 1140 -820 0 1 {name=l170 lab=vth}
C {lab_pin.sym} 1140 -760 0 1 {name=l171 lab=p1}
C {lab_pin.sym} 1140 -790 0 1 {name=l172 lab=vdd}
T {ratio unit} 1150 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -790 0 0 {name=M23 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -790 0 0 {name=l173 lab=p1}
C {lab_pin.sym} 1300 -820 0 1 {name=l174 lab=vth}
C {lab_pin.sym} 1300 -760 0 1 {name=l175 lab=p1}
C {lab_pin.sym} 1300 -790 0 1 {name=l176 lab=vdd}
T {ratio unit} 1310 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -790 0 0 {name=M24 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -790 0 0 {name=l177 lab=p1}
C {lab_pin.sym} 1460 -820 0 1 {name=l178 lab=vth}
C {lab_pin.sym} 1460 -760 0 1 {name=l179 lab=p1}
C {lab_pin.sym} 1460 -790 0 1 {name=l180 lab=vdd}
T {ratio unit} 1470 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -790 0 0 {name=M25 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -790 0 0 {name=l181 lab=p1}
C {lab_pin.sym} 1620 -820 0 1 {name=l182 lab=vth}
C {lab_pin.sym} 1620 -760 0 1 {name=l183 lab=p1}
C {lab_pin.sym} 1620 -790 0 1 {name=l184 lab=vdd}
T {ratio unit} 1630 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -790 0 0 {name=M26A l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -790 0 0 {name=l439 lab=p1}
C {lab_pin.sym} 1940 -820 0 1 {name=l440 lab=pm}
C {lab_pin.sym} 1940 -760 0 1 {name=l441 lab=ncas2}
C {lab_pin.sym} 1940 -790 0 1 {name=l442 lab=vdd}
T {out, upper} 1930 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -790 0 0 {name=M26B l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -790 0 0 {name=l443 lab=p1}
C {lab_pin.sym} 2100 -820 0 1 {name=l444 lab=pm}
C {lab_pin.sym} 2100 -760 0 1 {name=l445 lab=ncas2}
C {lab_pin.sym} 2100 -790 0 1 {name=l446 lab=vdd}
T {out, upper} 2090 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -790 0 0 {name=M26C l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -790 0 0 {name=l447 lab=p1}
C {lab_pin.sym} 2260 -820 0 1 {name=l448 lab=vth}
C {lab_pin.sym} 2260 -760 0 1 {name=l449 lab=pm}
C {lab_pin.sym} 2260 -790 0 1 {name=l450 lab=vdd}
T {out, lower} 2250 -745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -790 0 0 {name=M26D l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -790 0 0 {name=l451 lab=p1}
C {lab_pin.sym} 2420 -820 0 1 {name=l452 lab=vth}
C {lab_pin.sym} 2420 -760 0 1 {name=l453 lab=pm}
C {lab_pin.sym} 2420 -790 0 1 {name=l454 lab=vdd}
T {out, lower} 2410 -745 0 0 0.15 0.15 {}
T {stage 1: 23 diode units to one, I_R/23 out, 8u/8u for 0.28 mV sigma(Vt)} 2140 -980 0 0 0.15 0.15 {}
T {the output is four units, two in series twice: one unit's W/L, half its offset} 2140 -960 0 0 0.15 0.15 {}
T {units grow in W only, each keeping its 8 um length in the row; p1 carries 27 gates, 1730 um2} 2140 -940 0 0 0.15 0.15 {}
T {sources on vth, so I_R/23 also passes R_t} 2140 -920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -660 0 0 {name=M27 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -660 0 0 {name=l189 lab=ncas2}
C {lab_pin.sym} 20 -690 0 1 {name=l190 lab=ncas2}
C {lab_pin.sym} 20 -630 0 1 {name=l191 lab=ncas}
C {lab_pin.sym} 20 -660 0 1 {name=l192 lab=vss}
T {ratio unit} 30 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -530 0 0 {name=M28 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -530 0 0 {name=l193 lab=ncas}
C {lab_pin.sym} 20 -560 0 1 {name=l194 lab=ncas}
C {lab_pin.sym} 20 -500 0 1 {name=l195 lab=n2}
C {lab_pin.sym} 20 -530 0 1 {name=l196 lab=vss}
T {ratio unit} 30 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M29 l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l197 lab=n2}
C {lab_pin.sym} 20 -430 0 1 {name=l198 lab=n2}
C {lab_pin.sym} 20 -370 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l200 lab=vss}
T {ratio unit} 30 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -660 0 0 {name=M30 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -660 0 0 {name=l201 lab=ncas2}
C {lab_pin.sym} 180 -690 0 1 {name=l202 lab=ncas2}
C {lab_pin.sym} 180 -630 0 1 {name=l203 lab=ncas}
C {lab_pin.sym} 180 -660 0 1 {name=l204 lab=vss}
T {ratio unit} 190 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -530 0 0 {name=M31 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -530 0 0 {name=l205 lab=ncas}
C {lab_pin.sym} 180 -560 0 1 {name=l206 lab=ncas}
C {lab_pin.sym} 180 -500 0 1 {name=l207 lab=n2}
C {lab_pin.sym} 180 -530 0 1 {name=l208 lab=vss}
T {ratio unit} 190 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -400 0 0 {name=M32 l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -400 0 0 {name=l209 lab=n2}
C {lab_pin.sym} 180 -430 0 1 {name=l210 lab=n2}
C {lab_pin.sym} 180 -370 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 180 -400 0 1 {name=l212 lab=vss}
T {ratio unit} 190 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -660 0 0 {name=M33 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -660 0 0 {name=l213 lab=ncas2}
C {lab_pin.sym} 340 -690 0 1 {name=l214 lab=ncas2}
C {lab_pin.sym} 340 -630 0 1 {name=l215 lab=ncas}
C {lab_pin.sym} 340 -660 0 1 {name=l216 lab=vss}
T {ratio unit} 350 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -530 0 0 {name=M34 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -530 0 0 {name=l217 lab=ncas}
C {lab_pin.sym} 340 -560 0 1 {name=l218 lab=ncas}
C {lab_pin.sym} 340 -500 0 1 {name=l219 lab=n2}
C {lab_pin.sym} 340 -530 0 1 {name=l220 lab=vss}
T {ratio unit} 350 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -400 0 0 {name=M35 l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -400 0 0 {name=l221 lab=n2}
C {lab_pin.sym} 340 -430 0 1 {name=l222 lab=n2}
C {lab_pin.sym} 340 -370 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 340 -400 0 1 {name=l224 lab=vss}
T {ratio unit} 350 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -660 0 0 {name=M36 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -660 0 0 {name=l225 lab=ncas2}
C {lab_pin.sym} 500 -690 0 1 {name=l226 lab=ncas2}
C {lab_pin.sym} 500 -630 0 1 {name=l227 lab=ncas}
C {lab_pin.sym} 500 -660 0 1 {name=l228 lab=vss}
T {ratio unit} 510 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -530 0 0 {name=M37 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -530 0 0 {name=l229 lab=ncas}
C {lab_pin.sym} 500 -560 0 1 {name=l230 lab=ncas}
C {lab_pin.sym} 500 -500 0 1 {name=l231 lab=n2}
C {lab_pin.sym} 500 -530 0 1 {name=l232 lab=vss}
T {ratio unit} 510 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -400 0 0 {name=M38 l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -400 0 0 {name=l233 lab=n2}
C {lab_pin.sym} 500 -430 0 1 {name=l234 lab=n2}
C {lab_pin.sym} 500 -370 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 500 -400 0 1 {name=l236 lab=vss}
T {ratio unit} 510 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -660 0 0 {name=M39 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -660 0 0 {name=l237 lab=ncas2}
C {lab_pin.sym} 660 -690 0 1 {name=l238 lab=ncas2}
C {lab_pin.sym} 660 -630 0 1 {name=l239 lab=ncas}
C {lab_pin.sym} 660 -660 0 1 {name=l240 lab=vss}
T {ratio unit} 670 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -530 0 0 {name=M40 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l241 lab=ncas}
C {lab_pin.sym} 660 -560 0 1 {name=l242 lab=ncas}
C {lab_pin.sym} 660 -500 0 1 {name=l243 lab=n2}
C {lab_pin.sym} 660 -530 0 1 {name=l244 lab=vss}
T {ratio unit} 670 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -400 0 0 {name=M41 l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -400 0 0 {name=l245 lab=n2}
C {lab_pin.sym} 660 -430 0 1 {name=l246 lab=n2}
C {lab_pin.sym} 660 -370 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 660 -400 0 1 {name=l248 lab=vss}
T {ratio unit} 670 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -660 0 0 {name=M42 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -660 0 0 {name=l249 lab=ncas2}
C {lab_pin.sym} 820 -690 0 1 {name=l250 lab=ncas2}
C {lab_pin.sym} 820 -630 0 1 {name=l251 lab=ncas}
C {lab_pin.sym} 820 -660 0 1 {name=l252 lab=vss}
T {ratio unit} 830 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -530 0 0 {name=M43 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -530 0 0 {name=l253 lab=ncas}
C {lab_pin.sym} 820 -560 0 1 {name=l254 lab=ncas}
C {lab_pin.sym} 820 -500 0 1 {name=l255 lab=n2}
C {lab_pin.sym} 820 -530 0 1 {name=l256 lab=vss}
T {ratio unit} 830 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M44 l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l257 lab=n2}
C {lab_pin.sym} 820 -430 0 1 {name=l258 lab=n2}
C {lab_pin.sym} 820 -370 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l260 lab=vss}
T {ratio unit} 830 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -660 0 0 {name=M45 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -660 0 0 {name=l261 lab=ncas2}
C {lab_pin.sym} 980 -690 0 1 {name=l262 lab=ncas2}
C {lab_pin.sym} 980 -630 0 1 {name=l263 lab=ncas}
C {lab_pin.sym} 980 -660 0 1 {name=l264 lab=vss}
T {ratio unit} 990 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -530 0 0 {name=M46 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -530 0 0 {name=l265 lab=ncas}
C {lab_pin.sym} 980 -560 0 1 {name=l266 lab=ncas}
C {lab_pin.sym} 980 -500 0 1 {name=l267 lab=n2}
C {lab_pin.sym} 980 -530 0 1 {name=l268 lab=vss}
T {ratio unit} 990 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -400 0 0 {name=M47 l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -400 0 0 {name=l269 lab=n2}
C {lab_pin.sym} 980 -430 0 1 {name=l270 lab=n2}
C {lab_pin.sym} 980 -370 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 980 -400 0 1 {name=l272 lab=vss}
T {ratio unit} 990 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -660 0 0 {name=M48 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -660 0 0 {name=l273 lab=ncas2}
C {lab_pin.sym} 1140 -690 0 1 {name=l274 lab=ncas2}
C {lab_pin.sym} 1140 -630 0 1 {name=l275 lab=ncas}
C {lab_pin.sym} 1140 -660 0 1 {name=l276 lab=vss}
T {ratio unit} 1150 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -530 0 0 {name=M49 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -530 0 0 {name=l277 lab=ncas}
C {lab_pin.sym} 1140 -560 0 1 {name=l278 lab=ncas}
C {lab_pin.sym} 1140 -500 0 1 {name=l279 lab=n2}
C {lab_pin.sym} 1140 -530 0 1 {name=l280 lab=vss}
T {ratio unit} 1150 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -400 0 0 {name=M50 l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -400 0 0 {name=l281 lab=n2}
C {lab_pin.sym} 1140 -430 0 1 {name=l282 lab=n2}
C {lab_pin.sym} 1140 -370 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1140 -400 0 1 {name=l284 lab=vss}
T {ratio unit} 1150 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -660 0 0 {name=M51 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -660 0 0 {name=l285 lab=ncas2}
C {lab_pin.sym} 1300 -690 0 1 {name=l286 lab=ncas2}
C {lab_pin.sym} 1300 -630 0 1 {name=l287 lab=ncas}
C {lab_pin.sym} 1300 -660 0 1 {name=l288 lab=vss}
T {ratio unit} 1310 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -530 0 0 {name=M52 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -530 0 0 {name=l289 lab=ncas}
C {lab_pin.sym} 1300 -560 0 1 {name=l290 lab=ncas}
C {lab_pin.sym} 1300 -500 0 1 {name=l291 lab=n2}
C {lab_pin.sym} 1300 -530 0 1 {name=l292 lab=vss}
T {ratio unit} 1310 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -400 0 0 {name=M53 l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -400 0 0 {name=l293 lab=n2}
C {lab_pin.sym} 1300 -430 0 1 {name=l294 lab=n2}
C {lab_pin.sym} 1300 -370 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1300 -400 0 1 {name=l296 lab=vss}
T {ratio unit} 1310 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -660 0 0 {name=M54 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -660 0 0 {name=l297 lab=ncas2}
C {lab_pin.sym} 1460 -690 0 1 {name=l298 lab=ncas2}
C {lab_pin.sym} 1460 -630 0 1 {name=l299 lab=ncas}
C {lab_pin.sym} 1460 -660 0 1 {name=l300 lab=vss}
T {ratio unit} 1470 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -530 0 0 {name=M55 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=l301 lab=ncas}
C {lab_pin.sym} 1460 -560 0 1 {name=l302 lab=ncas}
C {lab_pin.sym} 1460 -500 0 1 {name=l303 lab=n2}
C {lab_pin.sym} 1460 -530 0 1 {name=l304 lab=vss}
T {ratio unit} 1470 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -400 0 0 {name=M56 l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -400 0 0 {name=l305 lab=n2}
C {lab_pin.sym} 1460 -430 0 1 {name=l306 lab=n2}
C {lab_pin.sym} 1460 -370 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1460 -400 0 1 {name=l308 lab=vss}
T {ratio unit} 1470 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -660 0 0 {name=M57 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -660 0 0 {name=l309 lab=ncas2}
C {lab_pin.sym} 1620 -690 0 1 {name=l310 lab=ct}
C {lab_pin.sym} 1620 -630 0 1 {name=l311 lab=nb}
C {lab_pin.sym} 1620 -660 0 1 {name=l312 lab=vss}
T {output cascode} 1630 -615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -530 0 0 {name=M58 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -530 0 0 {name=l313 lab=ncas}
C {lab_pin.sym} 1620 -560 0 1 {name=l314 lab=nb}
C {lab_pin.sym} 1620 -500 0 1 {name=l315 lab=na}
C {lab_pin.sym} 1620 -530 0 1 {name=l316 lab=vss}
T {output cascode} 1630 -485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=M59A l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l455 lab=n2}
C {lab_pin.sym} 1620 -430 0 1 {name=l456 lab=na}
C {lab_pin.sym} 1620 -370 0 1 {name=l457 lab=nm}
C {lab_pin.sym} 1620 -400 0 1 {name=l458 lab=vss}
T {out, upper} 1610 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -400 0 0 {name=M59B l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -400 0 0 {name=l459 lab=n2}
C {lab_pin.sym} 1780 -430 0 1 {name=l460 lab=na}
C {lab_pin.sym} 1780 -370 0 1 {name=l461 lab=nm}
C {lab_pin.sym} 1780 -400 0 1 {name=l462 lab=vss}
T {out, upper} 1770 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -400 0 0 {name=M59C l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -400 0 0 {name=l463 lab=n2}
C {lab_pin.sym} 1940 -430 0 1 {name=l464 lab=nm}
C {lab_pin.sym} 1940 -370 0 1 {name=l465 lab=vss}
C {lab_pin.sym} 1940 -400 0 1 {name=l466 lab=vss}
T {out, lower} 1930 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -400 0 0 {name=M59D l=64u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -400 0 0 {name=l467 lab=n2}
C {lab_pin.sym} 2100 -430 0 1 {name=l468 lab=nm}
C {lab_pin.sym} 2100 -370 0 1 {name=l469 lab=vss}
C {lab_pin.sym} 2100 -400 0 1 {name=l470 lab=vss}
T {out, lower} 2090 -355 0 0 0.15 0.15 {}
T {I_dis = I_R/240} 1630 -330 0 0 0.15 0.15 {}
T {stage 2: 10 to one, about 1 nA out} 1900 -680 0 0 0.15 0.15 {}
T {lower 1u/64u: 64 um2 for 0.5 mV sigma(Vt)} 1900 -660 0 0 0.15 0.15 {}
T {out of four units, two in series twice, for 0.25 mV: n2 carries 14 gates, 27 % over 11} 2140 -600 0 0 0.15 0.15 {}
T {n2's gates recharge from vss on I_R/23 after standby, so the diode side keeps its size} 2140 -580 0 0 0.15 0.15 {}
T {the readout waits 1920 clocks (96 us) for them: at ss_cold n2 is then within 1 mV} 2140 -560 0 0 0.15 0.15 {}
T {no 2u/128u device: at n2's V_GS it draws 1.9 times a 1u/64u unit's current at ss_cold (narrow-width shift)} 2140 -540 0 0 0.15 0.15 {}
T {cascodes 0.15u/40u: at 1 nA the diodes sit near 2 Ut at ff 70 C} 1900 -640 0 0 0.15 0.15 {}
T {the second level matches the first one's V_DS, so na follows n2} 1900 -620 0 0 0.15 0.15 {}
T {PRECHARGE} -20 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -130 0 0 {name=C1 model=cap_cmim w=50.3e-6 l=50.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -160 0 1 {name=l321 lab=ct}
C {lab_pin.sym} 0 -100 0 1 {name=l322 lab=vdd}
T {C_t: 50.3 um square, 3.8 pF, returned to vdd like V_th} 30 -140 0 0 0.2 0.2 {}
T {sets T to 0.96 ms at tt on the drawn timer, between 0.78 at ff_hot and 1.16 at ss_cold} 30 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -130 0 0 {name=M60 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -130 0 0 {name=l323 lab=tstartb}
C {lab_pin.sym} 520 -160 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l325 lab=mid}
C {lab_pin.sym} 520 -130 0 1 {name=l326 lab=vdd}
T {S1: 3.5 k, its leakage goes to vth} 580 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M61 l=4u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l327 lab=tstartb}
C {lab_pin.sym} 520 -30 0 1 {name=l328 lab=mid}
C {lab_pin.sym} 520 30 0 1 {name=l329 lab=ct}
C {lab_pin.sym} 520 0 0 1 {name=l330 lab=vdd}
T {S2: 50 k for 1 mV within 1.2 us at ss_cold} 580 -10 0 0 0.15 0.15 {}
T {off it sees V_SG <= 0: 5 pA mean at 70 C} 580 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M62 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l331 lab=kgate}
C {lab_pin.sym} 1120 -30 0 1 {name=l332 lab=mid}
C {lab_pin.sym} 1120 30 0 1 {name=l333 lab=vth}
C {lab_pin.sym} 1120 0 0 1 {name=l334 lab=vdd}
T {K: holds mid at vth while off} 1180 -10 0 0 0.15 0.15 {}
T {its gate follows tstartb, so it closes only after S1 and S2 open} 1180 10 0 0 0.15 0.15 {}
T {COMPARATOR} -20 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 270 0 0 {name=M63 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 270 0 0 {name=l335 lab=ld}
C {lab_pin.sym} 20 240 0 1 {name=l336 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l337 lab=ld}
C {lab_pin.sym} 20 270 0 1 {name=l338 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 270 0 0 {name=M64 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 270 0 0 {name=l339 lab=ld}
C {lab_pin.sym} 320 240 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l341 lab=oa}
C {lab_pin.sym} 320 270 0 1 {name=l342 lab=vdd}
T {loads 8u/4u: 32 um2 for 0.39 mV sigma(Vt), and low V_SG} 60 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M65 l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l343 lab=ct}
C {lab_pin.sym} 20 370 0 1 {name=l344 lab=ld}
C {lab_pin.sym} 20 430 0 1 {name=l345 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M66 l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l347 lab=vth}
C {lab_pin.sym} 320 370 0 1 {name=l348 lab=oa}
C {lab_pin.sym} 320 430 0 1 {name=l349 lab=tail}
C {lab_pin.sym} 320 400 0 1 {name=l350 lab=vss}
T {pair 3u/6u: 18 um2, sigma(Vos) 1.3 mV, 0.6 % of V_th at ss_cold} 360 390 0 0 0.15 0.15 {}
T {W/L 1/2 keeps V_GS high: with the loads' low V_SG, ld sits 0.13 V over tail at ss_cold} 360 410 0 0 0.15 0.15 {}
T {8 pA mean gate current on ct at ff_hot, 0.6 % of I_dis} 360 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 530 0 0 {name=M67 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 530 0 0 {name=l351 lab=nbias}
C {lab_pin.sym} 170 500 0 1 {name=l352 lab=tail}
C {lab_pin.sym} 170 560 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 170 530 0 1 {name=l354 lab=vss}
T {tail: nbias unit, 100 nA} 210 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 270 0 0 {name=M68 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 270 0 0 {name=l355 lab=oa}
C {lab_pin.sym} 820 240 0 1 {name=l356 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l357 lab=s2}
C {lab_pin.sym} 820 270 0 1 {name=l358 lab=vdd}
T {matched to the load} 880 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M69 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l359 lab=nbias}
C {lab_pin.sym} 820 370 0 1 {name=l360 lab=s2}
C {lab_pin.sym} 820 430 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l362 lab=vss}
T {sink: nbias unit, draws only after expiry} 880 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 270 0 0 {name=M70 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l363 lab=qn}
C {lab_pin.sym} 1320 240 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} 1320 300 0 1 {name=l365 lab=s2}
C {lab_pin.sym} 1320 270 0 1 {name=l366 lab=vdd}
T {pulls s2 to vdd once the latch is set, so the latch} 1380 260 0 0 0.15 0.15 {}
T {never sees a halfway s2 at the restart} 1380 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 270 0 0 {name=MOA l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 270 0 0 {name=l431 lab=tstartb}
C {lab_pin.sym} 2020 240 0 1 {name=l432 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l433 lab=oa}
C {lab_pin.sym} 2020 270 0 1 {name=l434 lab=vdd}
T {holds oa high while tstart, where the comparator leaves it} 2080 260 0 0 0.15 0.15 {}
T {0.3u/0.5u as K: a small drain beside M68's gate on oa} 2080 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l435 lab=tstart}
C {lab_pin.sym} 2020 370 0 1 {name=l436 lab=s2}
C {lab_pin.sym} 2020 430 0 1 {name=l437 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l438 lab=vss}
T {holds s2 low while tstart, as M69 is off when nbias is at vss} 2080 390 0 0 0.15 0.15 {}
T {0.3u/0.5u: off, it leaks the way M69 pulls} 2080 410 0 0 0.15 0.15 {}
T {LOGIC} -20 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M71 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l367 lab=tstart}
C {lab_pin.sym} 20 770 0 1 {name=l368 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l369 lab=tstartb}
C {lab_pin.sym} 20 800 0 1 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 930 0 0 {name=M72 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 930 0 0 {name=l371 lab=tstart}
C {lab_pin.sym} 20 900 0 1 {name=l372 lab=tstartb}
C {lab_pin.sym} 20 960 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l374 lab=vss}
T {switch drive, 50 fF of gates} -20 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=M73 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l375 lab=tstartb}
C {lab_pin.sym} 2020 770 0 1 {name=l376 lab=vdd}
C {lab_pin.sym} 2020 830 0 1 {name=l377 lab=kgate}
C {lab_pin.sym} 2020 800 0 1 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 930 0 0 {name=M74 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 930 0 0 {name=l379 lab=tstartb}
C {lab_pin.sym} 2020 900 0 1 {name=l380 lab=kgate}
C {lab_pin.sym} 2020 960 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 2020 930 0 1 {name=l382 lab=vss}
T {K drive, after tstartb} 1980 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M75 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l383 lab=tstart}
C {lab_pin.sym} 420 770 0 1 {name=l384 lab=vdd}
C {lab_pin.sym} 420 830 0 1 {name=l385 lab=q_s}
C {lab_pin.sym} 420 800 0 1 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 930 0 0 {name=M76 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 0 {name=l387 lab=qb}
C {lab_pin.sym} 420 900 0 1 {name=l388 lab=q_s}
C {lab_pin.sym} 420 960 0 1 {name=l389 lab=q}
C {lab_pin.sym} 420 930 0 1 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1060 0 0 {name=M77 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1060 0 0 {name=l391 lab=tstart}
C {lab_pin.sym} 420 1030 0 1 {name=l392 lab=q}
C {lab_pin.sym} 420 1090 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 420 1060 0 1 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1060 0 0 {name=M78 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1060 0 0 {name=l395 lab=qb}
C {lab_pin.sym} 620 1030 0 1 {name=l396 lab=q}
C {lab_pin.sym} 620 1090 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 620 1060 0 1 {name=l398 lab=vss}
T {latch reset by tstart} 380 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M79 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l399 lab=s2}
C {lab_pin.sym} 920 770 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} 920 830 0 1 {name=l401 lab=qb_s}
C {lab_pin.sym} 920 800 0 1 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 930 0 0 {name=M80 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 930 0 0 {name=l403 lab=q}
C {lab_pin.sym} 920 900 0 1 {name=l404 lab=qb_s}
C {lab_pin.sym} 920 960 0 1 {name=l405 lab=qb}
C {lab_pin.sym} 920 930 0 1 {name=l406 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1060 0 0 {name=M81 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1060 0 0 {name=l407 lab=s2}
C {lab_pin.sym} 920 1030 0 1 {name=l408 lab=qb}
C {lab_pin.sym} 920 1090 0 1 {name=l409 lab=vss}
C {lab_pin.sym} 920 1060 0 1 {name=l410 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1060 0 0 {name=M82 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1060 0 0 {name=l411 lab=q}
C {lab_pin.sym} 1120 1030 0 1 {name=l412 lab=qb}
C {lab_pin.sym} 1120 1090 0 1 {name=l413 lab=vss}
C {lab_pin.sym} 1120 1060 0 1 {name=l414 lab=vss}
T {latch set by the comparator} 880 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M83 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 800 0 0 {name=l415 lab=q}
C {lab_pin.sym} 1420 770 0 1 {name=l416 lab=vdd}
C {lab_pin.sym} 1420 830 0 1 {name=l417 lab=qn}
C {lab_pin.sym} 1420 800 0 1 {name=l418 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 930 0 0 {name=M84 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 930 0 0 {name=l419 lab=q}
C {lab_pin.sym} 1420 900 0 1 {name=l420 lab=qn}
C {lab_pin.sym} 1420 960 0 1 {name=l421 lab=vss}
C {lab_pin.sym} 1420 930 0 1 {name=l422 lab=vss}
T {l 0.5u for low leakage} 1380 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=M85 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 800 0 0 {name=l423 lab=qn}
C {lab_pin.sym} 1720 770 0 1 {name=l424 lab=vdd}
C {lab_pin.sym} 1720 830 0 1 {name=l425 lab=tmo}
C {lab_pin.sym} 1720 800 0 1 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 930 0 0 {name=M86 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 930 0 0 {name=l427 lab=qn}
C {lab_pin.sym} 1720 900 0 1 {name=l428 lab=tmo}
C {lab_pin.sym} 1720 960 0 1 {name=l429 lab=vss}
C {lab_pin.sym} 1720 930 0 1 {name=l430 lab=vss}
T {tmo driver} 1680 980 0 0 0.15 0.15 {}
