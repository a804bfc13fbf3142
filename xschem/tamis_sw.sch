v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 640 0 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -440 20 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -440 -420 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -440 420 0 0 {name=p5 lab=vss}
T {sampling switch, en high closes} -200 -410 0 0 0.35 0.35 {}
N -440 -420 -280 -420 {}
N -280 -420 -250 -420 {}
N -250 -420 640 -420 {}
N -440 420 -280 420 {}
N -280 420 -250 420 {}
N -250 420 640 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 -90 -280 -420 {}
N -280 -60 -250 -60 {}
N -250 -60 -250 -420 {}
N -280 130 -280 420 {}
N -280 100 -250 100 {}
N -250 100 -250 420 {}
N -320 -60 -340 -60 {}
N -340 -60 -340 20 {}
N -340 20 -340 100 {}
N -340 100 -320 100 {}
N -440 20 -340 20 {}
N -280 -30 -280 20 {}
N -280 20 -280 70 {}
N -280 20 -200 20 {}
N -200 20 -200 280 {}
N -200 280 100 280 {}
N 100 280 100 220 {}
C {devices/lab_wire.sym} -200 150 0 0 {name=l1 lab=enb}
T {local inverter for the PMOS gate} -440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 3 1 {name=M1 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 3 0 {name=M2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 -220 100 -260 {}
C {devices/lab_pin.sym} 100 -260 3 1 {name=l2 lab=en}
N 100 -180 100 -110 {}
C {devices/lab_pin.sym} 100 -110 3 0 {name=l3 lab=vss}
N 100 180 100 110 {}
C {devices/lab_pin.sym} 100 110 1 0 {name=l4 lab=vdd}
N 0 -180 0 0 {}
N 0 0 0 180 {}
N 0 -180 70 -180 {}
N 0 180 70 180 {}
N 200 -180 200 0 {}
N 200 0 200 180 {}
N 130 -180 200 -180 {}
N 130 180 200 180 {}
N -100 0 0 0 {}
N 200 0 640 0 {}
T {M1 0.5/0.18: small, because its channel charge and the
PMOS's are injected onto the top plate and act as gain;
L short of 0.2 um, since the lv NMOS leaks more as L grows} 200 -330 0 0 0.2 0.2 {}
T {M2 1/0.3: carries the upper half of the range;
L = 0.3 um gives the most current at |Vgs| = 0.5 V at ss} 200 250 0 0 0.2 0.2 {}
T {Its Ron varies by 57 kOhm at ss, -20 C. A switch with a flat Ron injects enough charge to put +0.8 V beyond the top code at ff.} -200 350 0 0 0.2 0.2 {}
