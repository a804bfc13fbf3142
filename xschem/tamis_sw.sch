v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampling and reset switch, en high closes} -300 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -330 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -300 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -270 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {short of 0.2 um: the lv NMOS leaks more as L grows} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
T {upper half of the range, where the NMOS is off at ss} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 lab=enb}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=vdd}
T {local inverter for the PMOS gate} 440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=enb}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 420 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vss}
T {kept small because b also loads x when the cell resets it, and x takes only 0.5 Cu} -300 300 0 0 0.2 0.2 {}
