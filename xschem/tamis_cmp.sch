v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tamis_cmp: PMOS-input StrongARM, output inverters and NAND SR latch} -760 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 400 -300 2 0 {name=p2 lab=inn}
C {devices/ipin.sym} 480 -340 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 680 110 0 0 {name=p4 lab=q}
C {devices/opin.sym} -680 110 2 0 {name=p5 lab=qb}
C {devices/opin.sym} 520 -145 0 0 {name=p6 lab=op}
C {devices/opin.sym} -520 -145 2 0 {name=p7 lab=on}
N 420 -145 520 -145 {}
N -420 -145 -520 -145 {}
C {devices/iopin.sym} -760 -440 2 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -760 440 2 0 {name=p9 lab=vss}
N -760 -440 760 -440 {}
N -760 440 760 440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -380 0 0 {name=MT l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MT: tail current, noise against speed at ss} 60 -345 0 0 0.2 0.2 {}
N 0 -440 0 -410 {}
C {devices/lab_pin.sym} -40 -380 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 0 -380 2 1 {name=l2 sig_type=std_logic lab=vdd}
N 0 -350 0 -330 {}
N -120 -330 120 -330 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -300 0 0 {name=M1 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1: L=0.3u, most current at 0.5 V cm (DR2)} -400 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 1 {name=M2 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M2 as M1: input C about 6 fF} 170 -290 0 0 0.2 0.2 {}
N -400 -300 -160 -300 {}
N 400 -300 160 -300 {}
C {devices/lab_pin.sym} -120 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -210 0 0 {name=M3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -210 0 1 {name=M4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -110 0 0 {name=M5 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -110 0 1 {name=M6 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3-M6: cross-coupled regeneration, long L: less offset shift over common mode} -110 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 -210 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -210 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -110 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -110 0 0 {name=l8 sig_type=std_logic lab=vss}
N -120 -270 -120 -240 {}
N 120 -270 120 -240 {}
N -120 -180 -120 -140 {}
N 120 -180 120 -140 {}
N -160 -210 -160 -110 {}
N 160 -210 160 -110 {}
N -160 -170 120 -170 {}
N -120 -160 160 -160 {}
N -120 -80 -120 -50 {}
N 120 -80 120 -50 {}
N -700 -50 700 -50 {}
N -700 -50 -700 440 {}
N 700 -50 700 440 {}
N -120 -255 -340 -255 {}
N 120 -255 340 -255 {}
C {devices/lab_wire.sym} -180 -255 0 0 {name=l9 sig_type=std_logic lab=xn}
C {devices/lab_wire.sym} 180 -255 0 0 {name=l10 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -225 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MR1-MR4: reset to ground while clk is low} -560 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -225 0 1 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -340 -225 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {} -320 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 -225 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {} 360 -235 0 0 0.2 0.2 {}
T {C1, C2: 40 fF, with about 25 fF of wiring in the layout: longer integration, less noise} 200 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -225 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 280 -225 0 1 {name=l12 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -240 -225 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -225 0 0 {name=l14 sig_type=std_logic lab=vss}
N -240 -195 -240 -50 {}
N 240 -195 240 -50 {}
N -340 -195 -340 -50 {}
N 340 -195 340 -50 {}
N -120 -145 -420 -145 {}
N 120 -145 420 -145 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -115 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -115 0 1 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -460 -115 0 0 {name=l15 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 460 -115 0 1 {name=l16 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -420 -115 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -115 0 0 {name=l18 sig_type=std_logic lab=vss}
N -420 -85 -420 -50 {}
N 420 -85 420 -50 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -380 0 0 {name=MCKp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the tail and resets} 600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=MCKn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -440 580 -410 {}
N 580 -350 580 -330 {}
N 580 -270 580 -50 {}
N 540 -380 540 -300 {}
N 480 -340 540 -340 {}
N 580 -340 640 -340 {}
C {devices/lab_pin.sym} 640 -340 2 0 {name=l19 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 580 -380 2 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
N -660 20 660 20 {}
C {devices/lab_pin.sym} -660 20 0 0 {name=l22 sig_type=std_logic lab=vdd}
N -200 -145 -200 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 80 0 1 {name=MBNp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 170 0 1 {name=MBNn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 80 -200 170 {}
N -240 20 -240 50 {}
N -240 110 -240 140 {}
N -240 200 -240 440 {}
C {devices/lab_pin.sym} -240 80 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 170 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 80 0 1 {name=MQBpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 80 0 1 {name=MQBpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 170 0 1 {name=MQBna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 260 0 1 {name=MQBnb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -340 80 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -440 80 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -340 170 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 260 0 0 {name=l28 sig_type=std_logic lab=vss}
N -340 20 -340 50 {}
N -440 20 -440 50 {}
N -300 80 -300 170 {}
N -240 125 -300 125 {}
N -340 110 -340 140 {}
N -340 200 -340 230 {}
N -340 290 -340 440 {}
N -440 110 -340 110 {}
N -680 110 -440 110 {}
N -400 80 -400 340 {}
N -300 260 -300 340 {}
N -500 110 -500 360 {}
N 200 -145 200 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 80 0 0 {name=MBPp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 170 0 0 {name=MBPn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 80 200 170 {}
N 240 20 240 50 {}
N 240 110 240 140 {}
N 240 200 240 440 {}
C {devices/lab_pin.sym} 240 80 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 170 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 80 0 0 {name=MQpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 80 0 0 {name=MQpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 170 0 0 {name=MQna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MQnb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 80 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 80 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 170 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 260 0 1 {name=l34 sig_type=std_logic lab=vss}
N 340 20 340 50 {}
N 440 20 440 50 {}
N 300 80 300 170 {}
N 240 125 300 125 {}
N 340 110 340 140 {}
N 340 200 340 230 {}
N 340 290 340 440 {}
N 440 110 340 110 {}
N 680 110 440 110 {}
N 400 80 400 360 {}
N 300 260 300 360 {}
N 500 110 500 340 {}
N -500 360 400 360 {}
N 500 340 -400 340 {}
T {inverters: light load on op and on; NAND latch holds q while clk is low} -460 380 0 0 0.2 0.2 {}
