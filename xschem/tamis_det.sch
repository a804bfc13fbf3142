v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tamis_det: XNOR of op and on, captured on dly} -200 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -240 0 0 {name=p1 lab=op}
C {devices/ipin.sym} -200 -210 0 0 {name=p2 lab=on}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=dly}
C {devices/ipin.sym} -200 -150 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -200 -120 0 0 {name=p5 lab=meta}
C {devices/iopin.sym} -200 -90 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MIPp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=op}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=opb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {small: light load on op} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MIPn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=opb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=op}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {small: light load on op} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MINp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=on}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=onb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {small: light load on on} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MINn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l13 lab=onb}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l14 lab=on}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l16 lab=vss}
T {small: light load on on} 1140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MXN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l17 lab=alike}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l18 lab=op}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l19 lab=xs1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l20 lab=vss}
T {XNOR pull-down} 1440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MXN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l21 lab=xs1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=onb}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 lab=vss}
T {XNOR pull-down} 1740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MXN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l25 lab=alike}
C {devices/lab_pin.sym} 180 260 0 0 {name=l26 lab=on}
C {devices/lab_pin.sym} 220 290 0 0 {name=l27 lab=xs2}
C {devices/lab_pin.sym} 220 260 0 0 {name=l28 lab=vss}
T {XNOR pull-down, mirrors MXN1} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MXN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 0 {name=l29 lab=xs2}
C {devices/lab_pin.sym} 480 260 0 0 {name=l30 lab=opb}
C {devices/lab_pin.sym} 520 290 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 260 0 0 {name=l32 lab=vss}
T {XNOR pull-down} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MXP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 260 0 0 {name=l34 lab=op}
C {devices/lab_pin.sym} 820 290 0 0 {name=l35 lab=xm}
C {devices/lab_pin.sym} 820 260 0 0 {name=l36 lab=vdd}
T {XNOR pull-up} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=MXP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l38 lab=onb}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l39 lab=xm}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l40 lab=vdd}
T {XNOR pull-up} 1140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MXP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l41 lab=xm}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l42 lab=opb}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l43 lab=alike}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l44 lab=vdd}
T {XNOR pull-up} 1440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=MXP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l45 lab=xm}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l46 lab=on}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l47 lab=alike}
C {devices/lab_pin.sym} 1720 260 0 0 {name=l48 lab=vdd}
T {XNOR pull-up} 1740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MCBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 520 0 0 {name=l50 lab=dly}
C {devices/lab_pin.sym} 220 550 0 0 {name=l51 lab=ckb}
C {devices/lab_pin.sym} 220 520 0 0 {name=l52 lab=vdd}
T {flop clock} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MCBn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 0 {name=l53 lab=ckb}
C {devices/lab_pin.sym} 480 520 0 0 {name=l54 lab=dly}
C {devices/lab_pin.sym} 520 550 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 520 520 0 0 {name=l56 lab=vss}
T {flop clock} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MCKp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 520 0 0 {name=l58 lab=ckb}
C {devices/lab_pin.sym} 820 550 0 0 {name=l59 lab=ck}
C {devices/lab_pin.sym} 820 520 0 0 {name=l60 lab=vdd}
T {flop clock} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MCKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l61 lab=ck}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l62 lab=ckb}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l64 lab=vss}
T {flop clock} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MTA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l65 lab=m1}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l66 lab=ckb}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l67 lab=alike}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l68 lab=vss}
T {master gate} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 520 0 0 {name=MTAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l69 lab=m1}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l70 lab=ck}
C {devices/lab_pin.sym} 1720 550 0 0 {name=l71 lab=alike}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l72 lab=vdd}
T {master gate} 1740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=MMp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 180 780 0 0 {name=l74 lab=m1}
C {devices/lab_pin.sym} 220 810 0 0 {name=l75 lab=m2}
C {devices/lab_pin.sym} 220 780 0 0 {name=l76 lab=vdd}
T {master} 240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 780 0 0 {name=MMn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 750 0 0 {name=l77 lab=m2}
C {devices/lab_pin.sym} 480 780 0 0 {name=l78 lab=m1}
C {devices/lab_pin.sym} 520 810 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 520 780 0 0 {name=l80 lab=vss}
T {master} 540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MFA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 780 0 0 {name=l82 lab=m2}
C {devices/lab_pin.sym} 820 810 0 0 {name=l83 lab=fa}
C {devices/lab_pin.sym} 820 780 0 0 {name=l84 lab=vdd}
T {master keeper} 840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=MFA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l85 lab=fa}
C {devices/lab_pin.sym} 1080 780 0 0 {name=l86 lab=ckb}
C {devices/lab_pin.sym} 1120 810 0 0 {name=l87 lab=m1}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l88 lab=vdd}
T {master keeper, on while dly high} 1140 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=MFA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l89 lab=m1}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l90 lab=ck}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l91 lab=fb}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l92 lab=vss}
T {master keeper, on while dly high} 1440 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 780 0 0 {name=MFA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l93 lab=fb}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l94 lab=m2}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l96 lab=vss}
T {master keeper} 1740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=MTB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l97 lab=s1}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l98 lab=ck}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l99 lab=m2}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l100 lab=vss}
T {slave gate} 240 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1040 0 0 {name=MTBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l101 lab=s1}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l102 lab=ckb}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l103 lab=m2}
C {devices/lab_pin.sym} 520 1040 0 0 {name=l104 lab=vdd}
T {slave gate} 540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=MSp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l106 lab=s1}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l107 lab=s2}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l108 lab=vdd}
T {slave} 840 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1040 0 0 {name=MSn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1010 0 0 {name=l109 lab=s2}
C {devices/lab_pin.sym} 1080 1040 0 0 {name=l110 lab=s1}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l112 lab=vss}
T {slave} 1140 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=MFB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l114 lab=s2}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l115 lab=fc}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l116 lab=vdd}
T {slave keeper} 1440 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1040 0 0 {name=MFB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l117 lab=fc}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l118 lab=ck}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l119 lab=s1}
C {devices/lab_pin.sym} 1720 1040 0 0 {name=l120 lab=vdd}
T {slave keeper, on while dly low} 1740 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MFB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l121 lab=s1}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l122 lab=ckb}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l123 lab=fd}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l124 lab=vss}
T {slave keeper, on while dly low} 240 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=MFB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l125 lab=fd}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l126 lab=s2}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l128 lab=vss}
T {slave keeper} 540 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MOpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l130 lab=s1}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l131 lab=mo_mid}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l132 lab=vdd}
T {meta = captured and not pd} 840 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MOpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l133 lab=mo_mid}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l134 lab=pd}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l135 lab=meta}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l136 lab=vdd}
T {meta = captured and not pd} 1140 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MOna l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l137 lab=meta}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l138 lab=s1}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l140 lab=vss}
T {meta = captured and not pd} 1440 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1300 0 0 {name=MOnb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l141 lab=meta}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l142 lab=pd}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l144 lab=vss}
T {meta = captured and not pd} 1740 1230 0 0 0.2 0.2 {}
