v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tamis_dly: current-starved delay, legs picked by SEL} -200 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -240 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -210 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -180 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -200 -150 0 0 {name=p4 lab=sel0}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=sel1}
C {devices/ipin.sym} -200 -90 0 0 {name=p6 lab=sel2}
C {devices/ipin.sym} -200 -60 0 0 {name=p7 lab=pd}
C {devices/iopin.sym} -200 -30 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 0 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPDp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=pdb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {power-down inverter} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MPDn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {power-down inverter} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {IBIAS diode, long L for 0.2 uA} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l16 lab=vss}
T {pd: cuts the mirror, ibias defined while IBIAS is off} 1140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l19 lab=ramp}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l20 lab=vdd}
T {prompt reset when in falls} 1440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MHOLD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=pdb}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l23 lab=ramp}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 lab=vdd}
T {pd: ramp high, out low} 1740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l25 lab=ramp}
C {devices/lab_pin.sym} 180 260 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 220 290 0 0 {name=l27 lab=leg}
C {devices/lab_pin.sym} 220 260 0 0 {name=l28 lab=vss}
T {starts the ramp} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MU l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 0 {name=l29 lab=leg}
C {devices/lab_pin.sym} 480 260 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 520 290 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 260 0 0 {name=l32 lab=vss}
T {unit leg, always on} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l33 lab=leg}
C {devices/lab_pin.sym} 780 260 0 0 {name=l34 lab=sel0}
C {devices/lab_pin.sym} 820 290 0 0 {name=l35 lab=leg0}
C {devices/lab_pin.sym} 820 260 0 0 {name=l36 lab=vss}
T {SEL0 switch} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=MM0a l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l37 lab=leg0}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l40 lab=vss}
T {SEL0 mirror, unit} 1140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l41 lab=leg}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l42 lab=sel1}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l43 lab=leg1}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l44 lab=vss}
T {SEL1 switch} 1440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MM1a l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l45 lab=leg1}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1720 260 0 0 {name=l48 lab=vss}
T {SEL1 mirror, unit} 1740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MM1b l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l49 lab=leg1}
C {devices/lab_pin.sym} 180 520 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 220 550 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 520 0 0 {name=l52 lab=vss}
T {SEL1 mirror, unit} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 0 {name=l53 lab=leg}
C {devices/lab_pin.sym} 480 520 0 0 {name=l54 lab=sel2}
C {devices/lab_pin.sym} 520 550 0 0 {name=l55 lab=leg2}
C {devices/lab_pin.sym} 520 520 0 0 {name=l56 lab=vss}
T {SEL2 switch} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MM2a l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l57 lab=leg2}
C {devices/lab_pin.sym} 780 520 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 820 550 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 520 0 0 {name=l60 lab=vss}
T {SEL2 mirror, unit} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MM2b l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l61 lab=leg2}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l62 lab=ibias}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l64 lab=vss}
T {SEL2 mirror, unit} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MM2c l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l65 lab=leg2}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l66 lab=ibias}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l68 lab=vss}
T {SEL2 mirror, unit} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=MM2d l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l69 lab=leg2}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l70 lab=ibias}
C {devices/lab_pin.sym} 1720 550 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l72 lab=vss}
T {SEL2 mirror, unit} 1740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=C1 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 750 0 0 {name=l73 lab=ramp}
C {devices/lab_pin.sym} 200 810 0 0 {name=l74 lab=vss}
T {ramp C, about 30 fF: Td = C dV / I} 240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 780 0 0 {name=MB1p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 750 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 480 780 0 0 {name=l76 lab=ramp}
C {devices/lab_pin.sym} 520 810 0 0 {name=l77 lab=b1}
C {devices/lab_pin.sym} 520 780 0 0 {name=l78 lab=vdd}
T {long L: less crowbar on the slow ramp} 540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MB1n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l79 lab=b1}
C {devices/lab_pin.sym} 780 780 0 0 {name=l80 lab=ramp}
C {devices/lab_pin.sym} 820 810 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 820 780 0 0 {name=l82 lab=vss}
T {long L: less crowbar on the slow ramp} 840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=MB2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1080 780 0 0 {name=l84 lab=b1}
C {devices/lab_pin.sym} 1120 810 0 0 {name=l85 lab=b2}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l86 lab=vdd}
T {squares the edge} 1140 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=MB2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l87 lab=b2}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l88 lab=b1}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l90 lab=vss}
T {squares the edge} 1440 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 780 0 0 {name=MB3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l92 lab=b2}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l94 lab=vdd}
T {drives the detector clock} 1740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=MB3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l95 lab=out}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l96 lab=b2}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l98 lab=vss}
T {drives the detector clock} 240 970 0 0 0.2 0.2 {}
