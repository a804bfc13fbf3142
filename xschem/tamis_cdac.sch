v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one side of the split array, unit cap_cmim 1.145 um square} -300 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -330 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -300 -300 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -300 -270 0 0 {name=p3 lab=b0}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=b1}
C {devices/iopin.sym} -300 -210 0 0 {name=p5 lab=b2}
C {devices/iopin.sym} -300 -180 0 0 {name=p6 lab=b3}
C {devices/iopin.sym} -300 -150 0 0 {name=p7 lab=b4}
C {devices/iopin.sym} -300 -120 0 0 {name=p8 lab=b5}
C {devices/iopin.sym} -300 -90 0 0 {name=p9 lab=b6}
C {devices/iopin.sym} -300 -60 0 0 {name=p10 lab=b7}
C {devices/iopin.sym} -300 -30 0 0 {name=p11 lab=b8}
C {devices/iopin.sym} -300 0 0 0 {name=p12 lab=b9}
T {MSB array on the top plate: b0 to b4 drive 16, 8, 4, 2, 1 Cu} 0 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=Cb0_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 lab=top}
C {devices/lab_pin.sym} 0 130 0 0 {name=l2 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=Cb0_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 0 {name=l3 lab=top}
C {devices/lab_pin.sym} 100 130 0 0 {name=l4 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=Cb0_2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 200 130 0 0 {name=l6 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=Cb0_3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l7 lab=top}
C {devices/lab_pin.sym} 300 130 0 0 {name=l8 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=Cb0_4 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l9 lab=top}
C {devices/lab_pin.sym} 400 130 0 0 {name=l10 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=Cb0_5 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l11 lab=top}
C {devices/lab_pin.sym} 500 130 0 0 {name=l12 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=Cb0_6 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 600 130 0 0 {name=l14 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=Cb0_7 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 0 {name=l15 lab=top}
C {devices/lab_pin.sym} 700 130 0 0 {name=l16 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=Cb0_8 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l17 lab=top}
C {devices/lab_pin.sym} 0 250 0 0 {name=l18 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=Cb0_9 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 190 0 0 {name=l19 lab=top}
C {devices/lab_pin.sym} 100 250 0 0 {name=l20 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 200 220 0 0 {name=Cb0_10 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 190 0 0 {name=l21 lab=top}
C {devices/lab_pin.sym} 200 250 0 0 {name=l22 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 300 220 0 0 {name=Cb0_11 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 190 0 0 {name=l23 lab=top}
C {devices/lab_pin.sym} 300 250 0 0 {name=l24 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 400 220 0 0 {name=Cb0_12 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 190 0 0 {name=l25 lab=top}
C {devices/lab_pin.sym} 400 250 0 0 {name=l26 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 500 220 0 0 {name=Cb0_13 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 190 0 0 {name=l27 lab=top}
C {devices/lab_pin.sym} 500 250 0 0 {name=l28 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=Cb0_14 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 190 0 0 {name=l29 lab=top}
C {devices/lab_pin.sym} 600 250 0 0 {name=l30 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 700 220 0 0 {name=Cb0_15 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 190 0 0 {name=l31 lab=top}
C {devices/lab_pin.sym} 700 250 0 0 {name=l32 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 0 380 0 0 {name=Cb1_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 350 0 0 {name=l33 lab=top}
C {devices/lab_pin.sym} 0 410 0 0 {name=l34 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 100 380 0 0 {name=Cb1_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 350 0 0 {name=l35 lab=top}
C {devices/lab_pin.sym} 100 410 0 0 {name=l36 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 200 380 0 0 {name=Cb1_2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 350 0 0 {name=l37 lab=top}
C {devices/lab_pin.sym} 200 410 0 0 {name=l38 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 300 380 0 0 {name=Cb1_3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 350 0 0 {name=l39 lab=top}
C {devices/lab_pin.sym} 300 410 0 0 {name=l40 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 400 380 0 0 {name=Cb1_4 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 350 0 0 {name=l41 lab=top}
C {devices/lab_pin.sym} 400 410 0 0 {name=l42 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 500 380 0 0 {name=Cb1_5 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 350 0 0 {name=l43 lab=top}
C {devices/lab_pin.sym} 500 410 0 0 {name=l44 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 600 380 0 0 {name=Cb1_6 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 350 0 0 {name=l45 lab=top}
C {devices/lab_pin.sym} 600 410 0 0 {name=l46 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 700 380 0 0 {name=Cb1_7 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 350 0 0 {name=l47 lab=top}
C {devices/lab_pin.sym} 700 410 0 0 {name=l48 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=Cb2_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 510 0 0 {name=l49 lab=top}
C {devices/lab_pin.sym} 0 570 0 0 {name=l50 lab=b2}
C {sg13g2_pr/cap_cmim.sym} 100 540 0 0 {name=Cb2_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 510 0 0 {name=l51 lab=top}
C {devices/lab_pin.sym} 100 570 0 0 {name=l52 lab=b2}
C {sg13g2_pr/cap_cmim.sym} 200 540 0 0 {name=Cb2_2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 510 0 0 {name=l53 lab=top}
C {devices/lab_pin.sym} 200 570 0 0 {name=l54 lab=b2}
C {sg13g2_pr/cap_cmim.sym} 300 540 0 0 {name=Cb2_3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 510 0 0 {name=l55 lab=top}
C {devices/lab_pin.sym} 300 570 0 0 {name=l56 lab=b2}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=Cb3_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l57 lab=top}
C {devices/lab_pin.sym} 0 730 0 0 {name=l58 lab=b3}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=Cb3_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 670 0 0 {name=l59 lab=top}
C {devices/lab_pin.sym} 100 730 0 0 {name=l60 lab=b3}
C {sg13g2_pr/cap_cmim.sym} 0 860 0 0 {name=Cb4_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 830 0 0 {name=l61 lab=top}
C {devices/lab_pin.sym} 0 890 0 0 {name=l62 lab=b4}
T {bridge, 2 Cu: an MSB unit weighs 37/32 of the 8 Cu LSB group, and the excess is the room for decision errors} 0 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1060 0 0 {name=Cbr_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l63 lab=top}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l64 lab=x}
C {sg13g2_pr/cap_cmim.sym} 100 1060 0 0 {name=Cbr_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l65 lab=top}
C {devices/lab_pin.sym} 100 1090 0 0 {name=l66 lab=x}
T {LSB array on x: b5 to b8 drive 8, 4, 2, 1 Cu} 0 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1260 0 0 {name=Cb5_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l67 lab=x}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l68 lab=b5}
C {sg13g2_pr/cap_cmim.sym} 100 1260 0 0 {name=Cb5_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l69 lab=x}
C {devices/lab_pin.sym} 100 1290 0 0 {name=l70 lab=b5}
C {sg13g2_pr/cap_cmim.sym} 200 1260 0 0 {name=Cb5_2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l71 lab=x}
C {devices/lab_pin.sym} 200 1290 0 0 {name=l72 lab=b5}
C {sg13g2_pr/cap_cmim.sym} 300 1260 0 0 {name=Cb5_3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l73 lab=x}
C {devices/lab_pin.sym} 300 1290 0 0 {name=l74 lab=b5}
C {sg13g2_pr/cap_cmim.sym} 400 1260 0 0 {name=Cb5_4 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l75 lab=x}
C {devices/lab_pin.sym} 400 1290 0 0 {name=l76 lab=b5}
C {sg13g2_pr/cap_cmim.sym} 500 1260 0 0 {name=Cb5_5 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l77 lab=x}
C {devices/lab_pin.sym} 500 1290 0 0 {name=l78 lab=b5}
C {sg13g2_pr/cap_cmim.sym} 600 1260 0 0 {name=Cb5_6 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l79 lab=x}
C {devices/lab_pin.sym} 600 1290 0 0 {name=l80 lab=b5}
C {sg13g2_pr/cap_cmim.sym} 700 1260 0 0 {name=Cb5_7 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l81 lab=x}
C {devices/lab_pin.sym} 700 1290 0 0 {name=l82 lab=b5}
C {sg13g2_pr/cap_cmim.sym} 0 1420 0 0 {name=Cb6_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} 0 1450 0 0 {name=l84 lab=b6}
C {sg13g2_pr/cap_cmim.sym} 100 1420 0 0 {name=Cb6_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1390 0 0 {name=l85 lab=x}
C {devices/lab_pin.sym} 100 1450 0 0 {name=l86 lab=b6}
C {sg13g2_pr/cap_cmim.sym} 200 1420 0 0 {name=Cb6_2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1390 0 0 {name=l87 lab=x}
C {devices/lab_pin.sym} 200 1450 0 0 {name=l88 lab=b6}
C {sg13g2_pr/cap_cmim.sym} 300 1420 0 0 {name=Cb6_3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1390 0 0 {name=l89 lab=x}
C {devices/lab_pin.sym} 300 1450 0 0 {name=l90 lab=b6}
C {sg13g2_pr/cap_cmim.sym} 0 1580 0 0 {name=Cb7_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1550 0 0 {name=l91 lab=x}
C {devices/lab_pin.sym} 0 1610 0 0 {name=l92 lab=b7}
C {sg13g2_pr/cap_cmim.sym} 100 1580 0 0 {name=Cb7_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1550 0 0 {name=l93 lab=x}
C {devices/lab_pin.sym} 100 1610 0 0 {name=l94 lab=b7}
C {sg13g2_pr/cap_cmim.sym} 0 1740 0 0 {name=Cb8_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l95 lab=x}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l96 lab=b8}
T {dummy, driven from vcm for the last half step} 0 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1940 0 0 {name=Cb9_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1910 0 0 {name=l97 lab=x}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l98 lab=b9}
T {every unit is its own instance, so each draws its own mismatch} 900 0 0 0 0.2 0.2 {}
T {bridge top plate (c0) on top, so its bottom-plate parasitic lands on x} 900 40 0 0 0.2 0.2 {}
