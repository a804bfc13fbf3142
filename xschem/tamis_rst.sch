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
T {reset to vref, en high closes} -200 -410 0 0 0.35 0.35 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 3 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 180 100 110 {}
C {devices/lab_pin.sym} 100 110 1 0 {name=l4 lab=vdd}
N 0 0 0 180 {}
N 0 180 70 180 {}
N 200 0 200 180 {}
N 130 180 200 180 {}
N -100 0 0 0 {}
N 200 0 640 0 {}
T {M2 0.15/0.13, PMOS alone: vref sits within 0.1 V of vdd at ss, where an NMOS would be off;
at 40 fF on x it still settles in about 1 ns of the 187 ns sample} 200 250 0 0 0.2 0.2 {}
T {Smallest device: its b-side capacitance lands on x, where it costs the MSB decisions redundancy,
and on the dither unit middle, where it divides the dither step.} -200 350 0 0 0.2 0.2 {}
