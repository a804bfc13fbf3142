v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -440 20 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 640 -40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -100 -40 0 1 {name=p3 lab=vcm}
C {devices/iopin.sym} -440 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -440 340 0 0 {name=p5 lab=vss}
T {dummy driver, vcm or ground} -440 -460 0 0 0.35 0.35 {}
N -440 -340 -280 -340 {}
N -280 -340 -250 -340 {}
N -250 -340 640 -340 {}
N -440 340 -280 340 {}
N -280 340 -250 340 {}
N -250 340 300 340 {}
N 300 340 330 340 {}
N 330 340 640 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 -90 -280 -340 {}
N -280 -60 -250 -60 {}
N -250 -60 -250 -340 {}
N -280 130 -280 340 {}
N -280 100 -250 100 {}
N -250 100 -250 340 {}
N -320 -60 -340 -60 {}
N -340 -60 -340 20 {}
N -340 20 -340 100 {}
N -340 100 -320 100 {}
N -440 20 -340 20 {}
N -280 -30 -280 20 {}
N -280 20 -280 70 {}
N -280 20 -160 20 {}
N -160 20 -160 -260 {}
N -160 -260 100 -260 {}
N 100 -260 100 -220 {}
C {devices/lab_wire.sym} -160 -120 0 0 {name=l1 lab=inb}
T {local inverter
for the pass gate} -440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 3 1 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 140 3 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 -180 100 -110 {}
C {devices/lab_pin.sym} 100 -110 3 0 {name=l2 lab=vss}
N 100 120 100 50 {}
C {devices/lab_pin.sym} 100 50 1 0 {name=l3 lab=vdd}
N 100 160 100 200 {}
C {devices/lab_pin.sym} 100 200 3 0 {name=l4 lab=in}
N 0 -180 0 -40 {}
N 0 -40 0 120 {}
N 0 -180 70 -180 {}
N 0 120 70 120 {}
N -100 -40 0 -40 {}
N 200 -180 200 -40 {}
N 200 -40 200 120 {}
N 130 -180 200 -180 {}
N 130 120 200 120 {}
N 200 -40 300 -40 {}
N 300 -40 640 -40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 240 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -40 300 210 {}
N 300 270 300 340 {}
N 300 240 330 240 {}
N 330 240 330 340 {}
N 260 240 220 240 {}
C {devices/lab_pin.sym} 220 240 0 0 {name=l5 lab=in}
T {M1 0.3/0.13: pass from vcm,
gate drive only vdd - 0.5 V} 160 -300 0 0 0.2 0.2 {}
T {M2 0.6/0.13: helps M1 at ss,
where both are weak at 0.5 V} 160 170 0 0 0.2 0.2 {}
T {M3 0.3/0.13: pull-down,
the conversion edge} 410 200 0 0 0.2 0.2 {}
T {no static path: the pass gate and the
pull-down are never on together once in settles} -200 280 0 0 0.2 0.2 {}
