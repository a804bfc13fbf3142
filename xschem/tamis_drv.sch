v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 240 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -240 -180 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -240 -260 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -240 260 0 0 {name=p5 lab=vss}
T {bottom-plate driver, PMOS source at vref} -240 -380 0 0 0.35 0.35 {}
N -240 -260 60 -260 {}
N -240 260 20 260 {}
N 20 260 60 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -240 -180 20 -180 {}
N 20 -180 20 -110 {}
N 20 -80 60 -80 {}
N 60 -80 60 -260 {}
N 20 110 20 260 {}
N 20 80 60 80 {}
N 60 80 60 260 {}
N -20 -80 -40 -80 {}
N -40 -80 -40 0 {}
N -40 0 -40 80 {}
N -40 80 -20 80 {}
N -240 0 -40 0 {}
N 20 -50 20 0 {}
N 20 0 20 50 {}
N 20 0 240 0 {}
T {0.6/0.13: bulk at vdd, so it is off
while in is at vddd} 80 -140 0 0 0.2 0.2 {}
T {0.3/0.13: sized for settling,
16 Cu and wiring to 0.15 mV
well inside 20 ns at ss} 80 40 0 0 0.2 0.2 {}
