v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bottom-plate driver, PMOS source at vref} -300 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -330 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -300 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -270 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {bulk at vdd, off while in is at vddd} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {sized for settling, 16 Cu plus wiring to 0.15 mV well inside 20 ns at ss} -300 250 0 0 0.2 0.2 {}
