v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tamis_det: XNOR of op and on, captured on the rising edge of dly, meta gated by pd} -1100 -440 0 0 0.35 0.35 {}
C {devices/ipin.sym} -1100 -40 0 0 {name=p1 lab=op}
C {devices/ipin.sym} -1100 200 0 0 {name=p2 lab=on}
C {devices/ipin.sym} -540 200 0 0 {name=p3 lab=dly}
C {devices/ipin.sym} 1000 200 2 0 {name=p4 lab=pd}
C {devices/opin.sym} 1000 -40 0 0 {name=p5 lab=meta}
C {devices/iopin.sym} -1100 -320 2 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -1100 320 2 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} 880 20 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l2 sig_type=std_logic lab=pd}
N 1000 200 960 200 {}
C {devices/lab_pin.sym} 960 200 0 1 {name=l3 sig_type=std_logic lab=pd}
N -1100 -320 1000 -320 {}
N -1100 320 1000 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -110 0 0 {name=MIPp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1000 -110 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 30 0 0 {name=MIPn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1000 30 0 1 {name=l5 sig_type=std_logic lab=vss}
N -1000 -320 -1000 -140 {}
N -1000 -80 -1000 0 {}
N -1000 60 -1000 320 {}
N -1040 -110 -1040 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -110 0 0 {name=MINp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -110 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 30 0 0 {name=MINn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 30 0 1 {name=l7 sig_type=std_logic lab=vss}
N -880 -320 -880 -140 {}
N -880 -80 -880 0 {}
N -880 60 -880 320 {}
N -920 -110 -920 30 {}
N -1100 -40 -1040 -40 {}
N -1100 200 -920 200 {}
N -920 200 -920 30 {}
N -1000 -40 -960 -40 {}
C {devices/lab_pin.sym} -960 -40 0 1 {name=l8 sig_type=std_logic lab=opb}
N -880 -40 -840 -40 {}
C {devices/lab_pin.sym} -840 -40 0 1 {name=l9 sig_type=std_logic lab=onb}
T {small: light load on op and on} -1040 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -230 0 0 {name=MXP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -720 -230 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -760 -230 0 0 {name=l11 sig_type=std_logic lab=op}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -230 0 0 {name=MXP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -230 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -640 -230 0 0 {name=l13 sig_type=std_logic lab=onb}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -130 0 0 {name=MXP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -720 -130 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -760 -130 0 0 {name=l15 sig_type=std_logic lab=opb}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -130 0 0 {name=MXP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -130 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -640 -130 0 0 {name=l17 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -20 0 0 {name=MXN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -720 -20 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -760 -20 0 0 {name=l19 sig_type=std_logic lab=op}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -20 0 0 {name=MXN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -20 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -640 -20 0 0 {name=l21 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 70 0 0 {name=MXN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -720 70 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -760 70 0 0 {name=l23 sig_type=std_logic lab=onb}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 70 0 0 {name=MXN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 70 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -640 70 0 0 {name=l25 sig_type=std_logic lab=opb}
N -720 -320 -720 -260 {}
N -720 -200 -720 -160 {}
N -720 -100 -720 -50 {}
N -720 10 -720 40 {}
N -720 100 -720 320 {}
N -600 -320 -600 -260 {}
N -600 -200 -600 -160 {}
N -600 -100 -600 -50 {}
N -600 10 -600 40 {}
N -600 100 -600 320 {}
N -720 -180 -600 -180 {}
N -720 -80 -600 -80 {}
T {XNOR, symmetric pull-down stacks: same delay for op and on} -760 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -110 0 0 {name=MCBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -460 -110 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 30 0 0 {name=MCBn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -460 30 0 1 {name=l27 sig_type=std_logic lab=vss}
N -460 -320 -460 -140 {}
N -460 -80 -460 0 {}
N -460 60 -460 320 {}
N -500 -110 -500 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -110 0 0 {name=MCKp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -340 -110 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 30 0 0 {name=MCKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -340 30 0 1 {name=l29 sig_type=std_logic lab=vss}
N -340 -320 -340 -140 {}
N -340 -80 -340 0 {}
N -340 60 -340 320 {}
N -380 -110 -380 30 {}
N -540 200 -500 200 {}
N -500 200 -500 30 {}
N -460 -40 -380 -40 {}
C {devices/lab_pin.sym} -380 -40 0 0 {name=l30 sig_type=std_logic lab=ckb}
N -340 -40 -300 -40 {}
C {devices/lab_pin.sym} -300 -40 0 1 {name=l31 sig_type=std_logic lab=ck}
T {dly buffered to ckb and ck} -500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 100 0 0 {name=MTA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -260 100 0 0 {name=l33 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 100 0 0 {name=MTAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 100 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -160 100 0 0 {name=l35 sig_type=std_logic lab=ck}
N -220 70 -120 70 {}
N -220 130 -120 130 {}
N -600 -80 -580 -80 {}
N -580 -80 -580 250 {}
N -580 250 -220 250 {}
N -220 250 -220 130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -110 0 0 {name=MMp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 30 0 0 {name=MMn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 1 {name=l37 sig_type=std_logic lab=vss}
N 0 -320 0 -140 {}
N 0 -80 0 0 {}
N 0 60 0 320 {}
N -40 -110 -40 30 {}
N -120 70 -40 70 {}
N -40 70 -40 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -220 0 0 {name=MFA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -130 0 0 {name=MFA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l40 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MFA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 20 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 20 0 0 {name=l42 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 110 0 0 {name=MFA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 110 0 1 {name=l43 sig_type=std_logic lab=vss}
N 120 -320 120 -250 {}
N 120 -190 120 -160 {}
N 120 -100 120 -10 {}
N 120 50 120 80 {}
N 120 140 120 320 {}
N 0 -40 60 -40 {}
N 60 -220 60 110 {}
N 60 -220 80 -220 {}
N 60 110 80 110 {}
N 120 -55 160 -55 {}
N 160 -55 160 230 {}
N 160 230 -80 230 {}
N -80 230 -80 70 {}
T {master, open while dly is low} -240 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MTB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l45 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 100 0 0 {name=MTBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 100 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 100 0 0 {name=l47 sig_type=std_logic lab=ckb}
N 260 70 360 70 {}
N 260 130 360 130 {}
N 60 110 60 160 {}
N 60 160 260 160 {}
N 260 160 260 130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -110 0 0 {name=MSp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -110 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 30 0 0 {name=MSn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l49 sig_type=std_logic lab=vss}
N 500 -320 500 -140 {}
N 500 -80 500 0 {}
N 500 60 500 320 {}
N 460 -110 460 30 {}
N 360 70 460 70 {}
N 460 70 460 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=MFB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -130 0 0 {name=MFB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l52 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MFB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 20 0 0 {name=l54 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 110 0 0 {name=MFB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 110 0 1 {name=l55 sig_type=std_logic lab=vss}
N 620 -320 620 -250 {}
N 620 -190 620 -160 {}
N 620 -100 620 -10 {}
N 620 50 620 80 {}
N 620 140 620 320 {}
N 500 -40 560 -40 {}
N 560 -220 560 110 {}
N 560 -220 580 -220 {}
N 560 110 580 110 {}
N 620 -55 660 -55 {}
N 660 -55 660 230 {}
N 660 230 420 230 {}
N 420 230 420 70 {}
T {slave, follows on the rising edge of dly} 260 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -220 0 0 {name=MOpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -130 0 0 {name=MOpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MOna l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 20 0 0 {name=MOnb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 1 {name=l59 sig_type=std_logic lab=vss}
N 820 -320 820 -250 {}
N 820 -190 820 -160 {}
N 820 -100 820 -10 {}
N 820 50 820 320 {}
N 920 50 920 320 {}
N 820 -40 920 -40 {}
N 920 -40 920 -10 {}
N 920 -40 1000 -40 {}
N 660 100 740 100 {}
N 740 -220 740 100 {}
N 740 -220 780 -220 {}
N 740 20 780 20 {}
T {NOR gate drives the logic; pd holds meta low} 760 -300 0 0 0.2 0.2 {}
