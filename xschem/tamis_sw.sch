v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 500 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 1000 500 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -1100 -350 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 500 680 1 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -1100 -700 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -1100 900 0 1 {name=p6 lab=vss}
T {bootstrapped T-switch, en high tracks} -1100 -820 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -450 0 0 {name=MI1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -250 0 0 {name=MI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -450 0 0 {name=MI2p l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -250 0 0 {name=MI2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -800 -350 3 0 {name=l1 lab=enb}
C {sg13g2_pr/cap_cmim.sym} -600 -150 0 0 {name=Cd model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -470 -450 0 0 {name=MI3p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -470 -250 0 0 {name=MI3n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 -450 0 0 {name=MI4p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -270 -250 0 0 {name=MI4n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -370 -350 3 0 {name=l2 lab=endb}
C {devices/lab_pin.sym} -150 -350 0 1 {name=l3 lab=end}
T {I2 PMOS 0.15/1 into Cd: the delayed enable rises a few ns
after en, so the gates reach VDD before the boost,
and falls within a gate delay of en} -900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 3 1 {name=M1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 3 0 {name=M1p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 390 3 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 300 610 1 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 760 1 1 {name=l6 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 3 1 {name=M2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 3 0 {name=M2p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 390 3 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 700 610 1 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 700 760 1 1 {name=l9 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=Mm l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 600 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 530 600 2 0 {name=l11 lab=vss}
T {M1n 0.5/0.13: input side, wider for Ron;
its leakage goes to the held midpoint} 130 820 0 0 0.2 0.2 {}
T {M2n 0.15/0.13: plate side, small for
leakage and charge injection; minimum L,
since a longer lv NMOS leaks more} 560 260 0 0 0.2 0.2 {}
T {M1p, M2p 0.15/0.13: the boosted NMOS carries
the range, so the PMOS stays small for
its input-dependent channel charge} 760 620 0 0 0.2 0.2 {}
T {Mm 0.15/0.13 holds the midpoint at VCM while open,
which leaks less than ground} 540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=Cb model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -500 0 0 {name=Mpt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l12 lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -250 0 1 {name=Mt l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -550 0 0 {name=Mpx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -550 0 0 {name=l13 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 -180 0 0 {name=Mnx l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -180 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 680 -180 2 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=Mnb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 60 3 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l17 lab=endb}
C {devices/lab_pin.sym} 330 0 2 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 3 1 {name=Mni l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 3 0 {name=Mpi l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -300 3 0 {name=l19 lab=end}
C {devices/lab_pin.sym} 100 -150 3 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 100 70 1 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 100 220 1 1 {name=l22 lab=endb}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 90 0 0 {name=Mnc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 830 90 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 930 90 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 180 0 0 {name=Mng l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 830 180 0 0 {name=l25 lab=enb}
C {devices/lab_pin.sym} 930 180 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 900 250 3 1 {name=l27 lab=vss}
C {devices/lab_wire.sym} 500 140 0 0 {name=l28 lab=g}
C {devices/lab_wire.sym} 400 -300 0 0 {name=l29 lab=t}
C {devices/lab_wire.sym} 600 -250 0 0 {name=l30 lab=x}
C {devices/lab_wire.sym} 450 -40 0 0 {name=l31 lab=bot}
C {devices/lab_wire.sym} 550 500 0 0 {name=l32 lab=mid}
C {devices/lab_wire.sym} -650 -350 0 0 {name=l33 lab=ds}
C {devices/lab_wire.sym} 900 135 0 0 {name=l34 lab=k}
T {Cb 6.0 um square: boost near VDD
against the gates and wells on g} 330 -170 0 0 0.2 0.2 {}
T {Mpt 0.3/0.13 recharges Cb while open;
its n-well is t, the highest node} 340 -620 0 0 0.2 0.2 {}
T {Mt 0.5/0.13 joins t to g while tracking;
x follows the bottom plate, so its
gate never sees more than VDD or so} 700 -330 0 0 0.2 0.2 {}
T {Mnc, Mng 0.3/0.13: g is pulled down through
a cascode gated by VDD, because g reaches
the input plus VDD} 950 0 0 0 0.2 0.2 {}
T {Mni, Mpi 0.3/0.13 join the bottom plate to the
input on the delayed enable; Mnb 0.3/0.13
grounds it until then} -500 60 0 0 0.2 0.2 {}
N -1100 -700 -900 -700 {}
N -900 -700 -870 -700 {}
N -870 -700 -700 -700 {}
N -700 -700 -670 -700 {}
N -670 -700 -450 -700 {}
N -450 -700 -420 -700 {}
N -420 -700 -250 -700 {}
N -250 -700 -220 -700 {}
N -220 -700 300 -700 {}
N 300 -700 650 -700 {}
N 650 -700 680 -700 {}
N 680 -700 1100 -700 {}
N -1100 900 -900 900 {}
N -900 900 -870 900 {}
N -870 900 -700 900 {}
N -700 900 -670 900 {}
N -670 900 -600 900 {}
N -600 900 -450 900 {}
N -450 900 -420 900 {}
N -420 900 -250 900 {}
N -250 900 -220 900 {}
N -220 900 1100 900 {}
N -900 -700 -900 -480 {}
N -900 -420 -900 -350 {}
N -900 -350 -900 -280 {}
N -900 -220 -900 900 {}
N -900 -450 -870 -450 {}
N -870 -700 -870 -450 {}
N -900 -250 -870 -250 {}
N -870 -250 -870 900 {}
N -940 -450 -940 -350 {}
N -940 -350 -940 -250 {}
N -1100 -350 -940 -350 {}
N -700 -700 -700 -480 {}
N -700 -420 -700 -350 {}
N -700 -350 -700 -280 {}
N -700 -220 -700 900 {}
N -700 -450 -670 -450 {}
N -670 -700 -670 -450 {}
N -700 -250 -670 -250 {}
N -670 -250 -670 900 {}
N -740 -450 -740 -350 {}
N -740 -350 -740 -250 {}
N -900 -350 -740 -350 {}
N -700 -350 -650 -350 {}
N -650 -350 -600 -350 {}
N -600 -350 -600 -180 {}
N -600 -120 -600 900 {}
N -450 -700 -450 -480 {}
N -450 -420 -450 -350 {}
N -450 -350 -450 -280 {}
N -450 -220 -450 900 {}
N -450 -450 -420 -450 {}
N -420 -700 -420 -450 {}
N -450 -250 -420 -250 {}
N -420 -250 -420 900 {}
N -490 -450 -490 -350 {}
N -490 -350 -490 -250 {}
N -600 -350 -490 -350 {}
N -250 -700 -250 -480 {}
N -250 -420 -250 -350 {}
N -250 -350 -250 -280 {}
N -250 -220 -250 900 {}
N -250 -450 -220 -450 {}
N -220 -700 -220 -450 {}
N -250 -250 -220 -250 {}
N -220 -250 -220 900 {}
N -290 -450 -290 -350 {}
N -290 -350 -290 -250 {}
N -450 -350 -290 -350 {}
N -250 -350 -150 -350 {}
N -100 500 0 500 {}
N 0 500 200 500 {}
N 200 320 270 320 {}
N 330 320 400 320 {}
N 200 680 270 680 {}
N 330 680 400 680 {}
N 200 320 200 500 {}
N 200 500 200 680 {}
N 400 320 400 500 {}
N 400 500 400 680 {}
N 300 320 300 390 {}
N 300 610 300 680 {}
N 300 720 300 760 {}
N 600 320 670 320 {}
N 730 320 800 320 {}
N 600 680 670 680 {}
N 730 680 800 680 {}
N 600 320 600 500 {}
N 600 500 600 680 {}
N 800 320 800 500 {}
N 800 500 800 680 {}
N 700 320 700 390 {}
N 700 610 700 680 {}
N 700 720 700 760 {}
N 400 500 500 500 {}
N 500 500 550 500 {}
N 550 500 600 500 {}
N 800 500 1000 500 {}
N 300 240 300 280 {}
N 300 240 500 240 {}
N 500 240 700 240 {}
N 700 240 700 280 {}
N 500 500 500 570 {}
N 500 630 500 680 {}
N 420 600 460 600 {}
N 500 600 530 600 {}
N 300 -700 300 -530 {}
N 300 -470 300 -400 {}
N 300 -400 300 -300 {}
N 300 -300 300 -130 {}
N 300 -500 330 -500 {}
N 330 -500 330 -400 {}
N 300 -400 330 -400 {}
N 220 -500 260 -500 {}
N 300 -300 400 -300 {}
N 400 -300 470 -300 {}
N 470 -300 500 -300 {}
N 500 -300 500 -280 {}
N 470 -250 500 -250 {}
N 470 -300 470 -250 {}
N 500 -220 500 60 {}
N 500 60 500 140 {}
N 500 140 500 240 {}
N 540 -250 600 -250 {}
N 600 -250 650 -250 {}
N 650 -700 650 -580 {}
N 650 -520 650 -250 {}
N 650 -250 650 -210 {}
N 650 -550 680 -550 {}
N 680 -700 680 -550 {}
N 570 -550 610 -550 {}
N 570 -180 610 -180 {}
N 650 -180 680 -180 {}
N 650 -150 650 -40 {}
N 300 -70 300 -40 {}
N 300 -40 300 -30 {}
N 300 30 300 60 {}
N 220 0 260 0 {}
N 300 0 330 0 {}
N 200 -40 300 -40 {}
N 300 -40 450 -40 {}
N 450 -40 650 -40 {}
N 0 -220 70 -220 {}
N 130 -220 200 -220 {}
N 0 140 70 140 {}
N 130 140 200 140 {}
N 0 -220 0 140 {}
N 0 140 0 500 {}
N 200 -220 200 -40 {}
N 200 -40 200 140 {}
N 100 -300 100 -260 {}
N 100 -220 100 -150 {}
N 100 70 100 140 {}
N 100 180 100 220 {}
N 500 60 900 60 {}
N 830 90 860 90 {}
N 900 90 930 90 {}
N 900 120 900 135 {}
N 900 135 900 150 {}
N 830 180 860 180 {}
N 900 180 930 180 {}
N 900 210 900 250 {}
