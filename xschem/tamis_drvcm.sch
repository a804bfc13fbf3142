v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummy driver, vcm or ground} -300 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -330 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -300 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -270 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vcm}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=inb}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {pass from vcm, gate drive only vdd - 0.5 V} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
T {helps M1 at ss, where both are weak at 0.5 V} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {pull-down, the conversion edge} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l15 lab=inb}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l17 lab=inb}
C {devices/lab_pin.sym} 380 100 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 420 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}
T {local inverter for the pass gate} 440 80 0 0 0.2 0.2 {}
T {no static path: the pass gate and the pull-down are never on together once in settles} -300 450 0 0 0.2 0.2 {}
