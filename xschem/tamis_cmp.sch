v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tamis_cmp: PMOS-input StrongARM and SR latch} -200 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -240 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -210 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -200 -150 0 0 {name=p4 lab=q}
C {devices/opin.sym} -200 -120 0 0 {name=p5 lab=qb}
C {devices/opin.sym} -200 -90 0 0 {name=p6 lab=op}
C {devices/opin.sym} -200 -60 0 0 {name=p7 lab=on}
C {devices/iopin.sym} -200 -30 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 0 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MCKp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {clock inverter, drives tail and resets} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MCKn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {clock inverter, drives tail and resets} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MT l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {sets integration current: noise against speed at ss} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M1 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l15 lab=xn}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l16 lab=vdd}
T {L=0.3u: lowest Vth, most current at 0.5 V cm (DR2)} 1140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M2 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l19 lab=xp}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l20 lab=vdd}
T {as M1; W*L sets the input C (about 6 fF)} 1440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=op}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l23 lab=on}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 lab=vdd}
T {cross-coupled PMOS} 1740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l25 lab=xp}
C {devices/lab_pin.sym} 180 260 0 0 {name=l26 lab=on}
C {devices/lab_pin.sym} 220 290 0 0 {name=l27 lab=op}
C {devices/lab_pin.sym} 220 260 0 0 {name=l28 lab=vdd}
T {cross-coupled PMOS} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 0 {name=l29 lab=on}
C {devices/lab_pin.sym} 480 260 0 0 {name=l30 lab=op}
C {devices/lab_pin.sym} 520 290 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 260 0 0 {name=l32 lab=vss}
T {cross-coupled NMOS} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l33 lab=op}
C {devices/lab_pin.sym} 780 260 0 0 {name=l34 lab=on}
C {devices/lab_pin.sym} 820 290 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 260 0 0 {name=l36 lab=vss}
T {cross-coupled NMOS} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l37 lab=xn}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l38 lab=clkb}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l40 lab=vss}
T {reset to ground while clk is low} 1140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l41 lab=xp}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l42 lab=clkb}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l44 lab=vss}
T {reset to ground while clk is low} 1440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l45 lab=on}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l46 lab=clkb}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1720 260 0 0 {name=l48 lab=vss}
T {reset to ground while clk is low} 1740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l49 lab=op}
C {devices/lab_pin.sym} 180 520 0 0 {name=l50 lab=clkb}
C {devices/lab_pin.sym} 220 550 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 520 0 0 {name=l52 lab=vss}
T {reset to ground while clk is low} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 520 0 0 {name=C1 model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 490 0 0 {name=l53 lab=xn}
C {devices/lab_pin.sym} 500 550 0 0 {name=l54 lab=vss}
T {about 65 fF: longer integration, less noise} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 520 0 0 {name=C2 model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 0 {name=l55 lab=xp}
C {devices/lab_pin.sym} 800 550 0 0 {name=l56 lab=vss}
T {as C1} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=MBPp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l58 lab=op}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l59 lab=opb}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l60 lab=vdd}
T {buffer: keeps latch kick off op} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MBPn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l61 lab=opb}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l62 lab=op}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l64 lab=vss}
T {buffer: keeps latch kick off op} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 520 0 0 {name=MBNp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l66 lab=on}
C {devices/lab_pin.sym} 1720 550 0 0 {name=l67 lab=onb}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l68 lab=vdd}
T {buffer: keeps latch kick off on} 1740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MBNn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l69 lab=onb}
C {devices/lab_pin.sym} 180 780 0 0 {name=l70 lab=on}
C {devices/lab_pin.sym} 220 810 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 220 780 0 0 {name=l72 lab=vss}
T {buffer: keeps latch kick off on} 240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 780 0 0 {name=MQpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 750 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 480 780 0 0 {name=l74 lab=opb}
C {devices/lab_pin.sym} 520 810 0 0 {name=l75 lab=q}
C {devices/lab_pin.sym} 520 780 0 0 {name=l76 lab=vdd}
T {SR latch, holds q while clk is low} 540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MQpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 780 780 0 0 {name=l78 lab=qb}
C {devices/lab_pin.sym} 820 810 0 0 {name=l79 lab=q}
C {devices/lab_pin.sym} 820 780 0 0 {name=l80 lab=vdd}
T {SR latch, holds q while clk is low} 840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=MQna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 1080 780 0 0 {name=l82 lab=opb}
C {devices/lab_pin.sym} 1120 810 0 0 {name=l83 lab=mq_mid}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l84 lab=vss}
T {SR latch, holds q while clk is low} 1140 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=MQnb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l85 lab=mq_mid}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l88 lab=vss}
T {SR latch, holds q while clk is low} 1440 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 780 0 0 {name=MQBpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l90 lab=onb}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l91 lab=qb}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l92 lab=vdd}
T {SR latch} 1740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=MQBpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l95 lab=qb}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l96 lab=vdd}
T {SR latch} 240 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1040 0 0 {name=MQBna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l97 lab=qb}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l98 lab=onb}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l99 lab=mqb_mid}
C {devices/lab_pin.sym} 520 1040 0 0 {name=l100 lab=vss}
T {SR latch} 540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MQBnb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l101 lab=mqb_mid}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l104 lab=vss}
T {SR latch} 840 970 0 0 0.2 0.2 {}
