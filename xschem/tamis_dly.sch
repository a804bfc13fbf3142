v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 2860 -460 0 0 {name=p1 lab=in}
C {devices/opin.sym} 5160 -300 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -560 260 0 1 {name=p3 lab=ibias}
C {devices/ipin.sym} 1510 130 0 0 {name=p4 lab=sel0}
C {devices/ipin.sym} 1710 130 0 0 {name=p5 lab=sel1}
C {devices/ipin.sym} 2030 130 0 0 {name=p6 lab=sel2}
C {devices/ipin.sym} 2590 130 0 0 {name=p7 lab=sel3}
C {devices/ipin.sym} 2260 -320 0 0 {name=p8 lab=sel4}
C {devices/ipin.sym} 2600 -320 0 0 {name=p9 lab=sel5}
C {devices/ipin.sym} -400 340 0 0 {name=p10 lab=pd}
C {devices/iopin.sym} -560 -560 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -560 560 0 1 {name=p12 lab=vss}
T {tamis_dly: CLKC starts a ramp, a steered current DAC discharges it, a PMOS threshold ends it} -560 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 340 0 0 {name=MOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD cuts the mirror
0.3/0.13 um} -470 400 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MR0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 340 0 0 {name=MR1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IBIAS diode: two units,
so a unit leg carries IBIAS/2} -110 450 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=MB0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=MB1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 340 0 0 {name=MB2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 340 0 0 {name=MB3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 340 0 0 {name=MB4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=MB5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 340 0 0 {name=MB6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 340 0 0 {name=MB7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 340 0 0 {name=MB8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 340 0 0 {name=MB9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 340 0 0 {name=MU0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 340 0 0 {name=MU1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 340 0 0 {name=MU2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 340 0 0 {name=MU3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 340 0 0 {name=MU4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 340 0 0 {name=MU5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 340 0 0 {name=MU6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 340 0 0 {name=MU7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 340 0 0 {name=MU8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 340 0 0 {name=MU9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 340 0 0 {name=MU10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 340 0 0 {name=MU11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 340 0 0 {name=MU12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 340 0 0 {name=MU13 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 340 0 0 {name=MU14 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 base units, always on: one fine step is at most a tenth of the current,
so at most a tenth of the ramp time. Units 0.5/2 um: equal legs, long L to match} 280 450 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 130 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 130 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 130 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 130 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fine DAC: 1, 2, 4 and 8 units on SEL0 to SEL3} 1540 450 0 0 0.22 0.22 {}
T {switches 0.5/0.13 um in the drains:
the units stay biased while off} 1700 20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -400 0 0 {name=MI4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -240 0 0 {name=MI4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -180 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 2440 -320 0 1 {name=l2 lab=sel4_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=MI5p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -240 0 0 {name=MI5n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -180 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 2780 -320 0 1 {name=l4 lab=sel5_n}
T {SEL4, SEL5 inverters
0.5/0.3 um} 2300 -120 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -400 0 0 {name=MIVp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -240 0 0 {name=MIVn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 -180 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 0 0 0 {name=MDUMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MDUMP, MIN 1/0.13 um steer the DAC current: the sum node
holds its level, so no charge is shared with the ramp at the edge} 3100 100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -400 0 0 {name=MPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPRE 1/0.13 um
precharges the ramp} 3450 -470 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3620 -60 0 0 {name=C0 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3620 20 0 1 {name=l6 lab=vss}
T {C0 3x3 um, with the node's
own capacitance the ramp's
smallest capacitance} 3590 40 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3800 -220 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -380 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3730 -380 0 0 {name=l7 lab=sel4_n}
C {sg13g2_pr/cap_cmim.sym} 4100 -220 0 0 {name=C2 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 -380 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4030 -380 0 0 {name=l8 lab=sel5_n}
T {coarse: C1 5x5 um (SEL4), C2 8.2x8.2 um (SEL5)
MC1, MC2 1/0.13 um tie a plate to VDD. A plate left
floating follows the ramp below VDD, so its PMOS stays off} 3760 -100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 -400 0 0 {name=MDp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 -100 0 0 {name=MK l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4560 -40 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 4480 -100 0 0 {name=l10 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -100 0 0 {name=MDr l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 -40 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 4660 -100 0 0 {name=l12 lab=pd}
T {MDp 0.5/0.13 um against one unit (MK):
the trip sits near VDD less the PMOS
threshold, which tracks the comparator's
PMOS pair over the corners. MDr holds b1
low in power-down} 4480 0 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -400 0 0 {name=MO1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -200 0 0 {name=MO1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 -140 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5080 -400 0 0 {name=MO2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 -200 0 0 {name=MO2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5100 -140 0 1 {name=l14 lab=vss}
T {two inverters square the edge
and drive the detector's clock} 4850 -120 0 0 0.22 0.22 {}
N -560 -560 5200 -560 {}
N -560 560 5200 560 {}
N -560 260 140 260 {}
N -280 340 -264 340 {}
N -264 340 -264 560 {}
N -280 310 -280 260 {}
N -280 370 -280 560 {}
N -400 340 -320 340 {}
N 20 340 36 340 {}
N 36 340 36 560 {}
N 20 310 20 260 {}
N 20 370 20 560 {}
N -20 340 -20 420 {}
N 140 340 156 340 {}
N 156 340 156 560 {}
N 140 310 140 260 {}
N 140 370 140 560 {}
N 100 340 100 420 {}
N -80 260 -80 420 {}
N -80 420 100 420 {}
N 320 340 336 340 {}
N 336 340 336 560 {}
N 320 370 320 560 {}
N 280 340 280 420 {}
N 440 340 456 340 {}
N 456 340 456 560 {}
N 440 370 440 560 {}
N 400 340 400 420 {}
N 560 340 576 340 {}
N 576 340 576 560 {}
N 560 370 560 560 {}
N 520 340 520 420 {}
N 680 340 696 340 {}
N 696 340 696 560 {}
N 680 370 680 560 {}
N 640 340 640 420 {}
N 800 340 816 340 {}
N 816 340 816 560 {}
N 800 370 800 560 {}
N 760 340 760 420 {}
N 920 340 936 340 {}
N 936 340 936 560 {}
N 920 370 920 560 {}
N 880 340 880 420 {}
N 1040 340 1056 340 {}
N 1056 340 1056 560 {}
N 1040 370 1040 560 {}
N 1000 340 1000 420 {}
N 1160 340 1176 340 {}
N 1176 340 1176 560 {}
N 1160 370 1160 560 {}
N 1120 340 1120 420 {}
N 1280 340 1296 340 {}
N 1296 340 1296 560 {}
N 1280 370 1280 560 {}
N 1240 340 1240 420 {}
N 1400 340 1416 340 {}
N 1416 340 1416 560 {}
N 1400 370 1400 560 {}
N 1360 340 1360 420 {}
N 1600 340 1616 340 {}
N 1616 340 1616 560 {}
N 1600 370 1600 560 {}
N 1560 340 1560 420 {}
N 1800 340 1816 340 {}
N 1816 340 1816 560 {}
N 1800 370 1800 560 {}
N 1760 340 1760 420 {}
N 1920 340 1936 340 {}
N 1936 340 1936 560 {}
N 1920 370 1920 560 {}
N 1880 340 1880 420 {}
N 2120 340 2136 340 {}
N 2136 340 2136 560 {}
N 2120 370 2120 560 {}
N 2080 340 2080 420 {}
N 2240 340 2256 340 {}
N 2256 340 2256 560 {}
N 2240 370 2240 560 {}
N 2200 340 2200 420 {}
N 2360 340 2376 340 {}
N 2376 340 2376 560 {}
N 2360 370 2360 560 {}
N 2320 340 2320 420 {}
N 2480 340 2496 340 {}
N 2496 340 2496 560 {}
N 2480 370 2480 560 {}
N 2440 340 2440 420 {}
N 2680 340 2696 340 {}
N 2696 340 2696 560 {}
N 2680 370 2680 560 {}
N 2640 340 2640 420 {}
N 2800 340 2816 340 {}
N 2816 340 2816 560 {}
N 2800 370 2800 560 {}
N 2760 340 2760 420 {}
N 2920 340 2936 340 {}
N 2936 340 2936 560 {}
N 2920 370 2920 560 {}
N 2880 340 2880 420 {}
N 3040 340 3056 340 {}
N 3056 340 3056 560 {}
N 3040 370 3040 560 {}
N 3000 340 3000 420 {}
N 3160 340 3176 340 {}
N 3176 340 3176 560 {}
N 3160 370 3160 560 {}
N 3120 340 3120 420 {}
N 3280 340 3296 340 {}
N 3296 340 3296 560 {}
N 3280 370 3280 560 {}
N 3240 340 3240 420 {}
N 3400 340 3416 340 {}
N 3416 340 3416 560 {}
N 3400 370 3400 560 {}
N 3360 340 3360 420 {}
N 3520 340 3536 340 {}
N 3536 340 3536 560 {}
N 3520 370 3520 560 {}
N 3480 340 3480 420 {}
N 100 420 3480 420 {}
N 320 310 320 60 {}
N 440 310 440 60 {}
N 560 310 560 60 {}
N 680 310 680 60 {}
N 800 310 800 60 {}
N 920 310 920 60 {}
N 1040 310 1040 60 {}
N 1160 310 1160 60 {}
N 1280 310 1280 60 {}
N 1400 310 1400 60 {}
N 1600 310 1600 200 {}
N 1600 130 1616 130 {}
N 1616 130 1616 560 {}
N 1600 160 1600 200 {}
N 1600 100 1600 60 {}
N 1510 130 1560 130 {}
N 1800 310 1800 200 {}
N 1920 310 1920 200 {}
N 1800 200 1920 200 {}
N 1800 130 1816 130 {}
N 1816 130 1816 560 {}
N 1800 160 1800 200 {}
N 1800 100 1800 60 {}
N 1710 130 1760 130 {}
N 2120 310 2120 200 {}
N 2240 310 2240 200 {}
N 2360 310 2360 200 {}
N 2480 310 2480 200 {}
N 2120 200 2480 200 {}
N 2120 130 2136 130 {}
N 2136 130 2136 560 {}
N 2120 160 2120 200 {}
N 2120 100 2120 60 {}
N 2030 130 2080 130 {}
N 2680 310 2680 200 {}
N 2800 310 2800 200 {}
N 2920 310 2920 200 {}
N 3040 310 3040 200 {}
N 3160 310 3160 200 {}
N 3280 310 3280 200 {}
N 3400 310 3400 200 {}
N 3520 310 3520 200 {}
N 2680 200 3520 200 {}
N 2680 130 2696 130 {}
N 2696 130 2696 560 {}
N 2680 160 2680 200 {}
N 2680 100 2680 60 {}
N 2590 130 2640 130 {}
N 2380 -400 2396 -400 {}
N 2396 -400 2396 -560 {}
N 2380 -240 2396 -240 {}
N 2396 -240 2396 -210 {}
N 2396 -210 2380 -210 {}
N 2380 -430 2380 -560 {}
N 2380 -370 2380 -270 {}
N 2380 -210 2380 -180 {}
N 2340 -400 2320 -400 {}
N 2320 -400 2320 -240 {}
N 2320 -240 2340 -240 {}
N 2260 -320 2320 -320 {}
N 2380 -320 2440 -320 {}
N 2720 -400 2736 -400 {}
N 2736 -400 2736 -560 {}
N 2720 -240 2736 -240 {}
N 2736 -240 2736 -210 {}
N 2736 -210 2720 -210 {}
N 2720 -430 2720 -560 {}
N 2720 -370 2720 -270 {}
N 2720 -210 2720 -180 {}
N 2680 -400 2660 -400 {}
N 2660 -400 2660 -240 {}
N 2660 -240 2680 -240 {}
N 2600 -320 2660 -320 {}
N 2720 -320 2780 -320 {}
N 3000 -400 3016 -400 {}
N 3016 -400 3016 -560 {}
N 3000 -240 3016 -240 {}
N 3016 -240 3016 -210 {}
N 3016 -210 3000 -210 {}
N 3000 -430 3000 -560 {}
N 3000 -370 3000 -270 {}
N 3000 -210 3000 -180 {}
N 2960 -400 2940 -400 {}
N 2940 -400 2940 -240 {}
N 2940 -240 2960 -240 {}
N 2860 -460 2940 -460 {}
N 2940 -460 2940 -400 {}
N 3200 0 3216 0 {}
N 3216 0 3216 560 {}
N 3200 -30 3200 -560 {}
N 3200 30 3200 60 {}
N 3000 -320 3120 -320 {}
N 3120 -320 3120 0 {}
N 3120 0 3160 0 {}
N 3420 0 3436 0 {}
N 3436 0 3436 560 {}
N 3420 30 3420 60 {}
N 320 60 3420 60 {}
N 3420 -400 3436 -400 {}
N 3436 -400 3436 -560 {}
N 3420 -430 3420 -560 {}
N 3420 -370 3420 -150 {}
N 3420 -30 3420 -150 {}
N 2940 -460 3340 -460 {}
N 3340 -460 3340 -400 {}
N 3340 -400 3380 -400 {}
N 3340 -400 3340 0 {}
N 3340 0 3380 0 {}
N 3420 -150 4460 -150 {}
N 3620 -90 3620 -150 {}
N 3620 -30 3620 20 {}
N 3800 -190 3800 -150 {}
N 3800 -380 3816 -380 {}
N 3816 -380 3816 -560 {}
N 3800 -410 3800 -560 {}
N 3800 -350 3800 -250 {}
N 3760 -380 3730 -380 {}
N 4100 -190 4100 -150 {}
N 4100 -380 4116 -380 {}
N 4116 -380 4116 -560 {}
N 4100 -410 4100 -560 {}
N 4100 -350 4100 -250 {}
N 4060 -380 4030 -380 {}
N 4560 -400 4576 -400 {}
N 4576 -400 4576 -560 {}
N 4560 -430 4560 -560 {}
N 4460 -150 4500 -150 {}
N 4500 -150 4500 -400 {}
N 4500 -400 4520 -400 {}
N 4560 -370 4560 -130 {}
N 4560 -100 4576 -100 {}
N 4576 -100 4576 -70 {}
N 4576 -70 4560 -70 {}
N 4560 -70 4560 -40 {}
N 4520 -100 4480 -100 {}
N 4720 -100 4736 -100 {}
N 4736 -100 4736 -70 {}
N 4736 -70 4720 -70 {}
N 4560 -300 4720 -300 {}
N 4720 -300 4720 -130 {}
N 4720 -70 4720 -40 {}
N 4680 -100 4660 -100 {}
N 4920 -400 4936 -400 {}
N 4936 -400 4936 -560 {}
N 4920 -200 4936 -200 {}
N 4936 -200 4936 -170 {}
N 4936 -170 4920 -170 {}
N 4920 -430 4920 -560 {}
N 4920 -370 4920 -230 {}
N 4920 -170 4920 -140 {}
N 4880 -400 4860 -400 {}
N 4860 -400 4860 -200 {}
N 4860 -200 4880 -200 {}
N 4720 -300 4860 -300 {}
N 5100 -400 5116 -400 {}
N 5116 -400 5116 -560 {}
N 5100 -200 5116 -200 {}
N 5116 -200 5116 -170 {}
N 5116 -170 5100 -170 {}
N 5100 -430 5100 -560 {}
N 5100 -370 5100 -230 {}
N 5100 -170 5100 -140 {}
N 5060 -400 5040 -400 {}
N 5040 -400 5040 -200 {}
N 5040 -200 5060 -200 {}
N 4920 -300 5040 -300 {}
N 5100 -300 5160 -300 {}
