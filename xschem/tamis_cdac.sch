v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -240 0 1 {name=p1 lab=top}
C {devices/iopin.sym} 7800 40 0 0 {name=p2 lab=x}
C {devices/iopin.sym} 1040 -10 1 0 {name=p3 lab=b0}
C {devices/iopin.sym} 2730 -10 1 0 {name=p4 lab=b1}
C {devices/iopin.sym} 3640 -10 1 0 {name=p5 lab=b2}
C {devices/iopin.sym} 4160 -10 1 0 {name=p6 lab=b3}
C {devices/iopin.sym} 4420 -10 1 0 {name=p7 lab=b4}
C {devices/iopin.sym} 5590 270 1 0 {name=p8 lab=b5}
C {devices/iopin.sym} 6500 270 1 0 {name=p9 lab=b6}
C {devices/iopin.sym} 7020 270 1 0 {name=p10 lab=b7}
C {devices/iopin.sym} 7280 270 1 0 {name=p11 lab=b8}
C {devices/iopin.sym} 7540 270 1 0 {name=p12 lab=b9}
C {devices/iopin.sym} 7670 330 1 0 {name=p13 lab=bd}
C {devices/iopin.sym} 7760 200 0 0 {name=p14 lab=bm}
T {one side of the split array, unit cap_cmim 1.145 um square (2.15 fF)} -200 -420 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 -140 0 0 {name=Cb0_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 0 -240 0 -170 {}
N 0 -110 0 -60 {}
C {sg13g2_pr/cap_cmim.sym} 130 -140 0 0 {name=Cb0_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 130 -240 130 -170 {}
N 130 -110 130 -60 {}
C {sg13g2_pr/cap_cmim.sym} 260 -140 0 0 {name=Cb0_2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 260 -240 260 -170 {}
N 260 -110 260 -60 {}
C {sg13g2_pr/cap_cmim.sym} 390 -140 0 0 {name=Cb0_3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 390 -240 390 -170 {}
N 390 -110 390 -60 {}
C {sg13g2_pr/cap_cmim.sym} 520 -140 0 0 {name=Cb0_4 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 520 -240 520 -170 {}
N 520 -110 520 -60 {}
C {sg13g2_pr/cap_cmim.sym} 650 -140 0 0 {name=Cb0_5 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 650 -240 650 -170 {}
N 650 -110 650 -60 {}
C {sg13g2_pr/cap_cmim.sym} 780 -140 0 0 {name=Cb0_6 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 780 -240 780 -170 {}
N 780 -110 780 -60 {}
C {sg13g2_pr/cap_cmim.sym} 910 -140 0 0 {name=Cb0_7 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 910 -240 910 -170 {}
N 910 -110 910 -60 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -140 0 0 {name=Cb0_8 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 1040 -240 1040 -170 {}
N 1040 -110 1040 -60 {}
C {sg13g2_pr/cap_cmim.sym} 1170 -140 0 0 {name=Cb0_9 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 1170 -240 1170 -170 {}
N 1170 -110 1170 -60 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -140 0 0 {name=Cb0_10 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 1300 -240 1300 -170 {}
N 1300 -110 1300 -60 {}
C {sg13g2_pr/cap_cmim.sym} 1430 -140 0 0 {name=Cb0_11 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 1430 -240 1430 -170 {}
N 1430 -110 1430 -60 {}
C {sg13g2_pr/cap_cmim.sym} 1560 -140 0 0 {name=Cb0_12 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 1560 -240 1560 -170 {}
N 1560 -110 1560 -60 {}
C {sg13g2_pr/cap_cmim.sym} 1690 -140 0 0 {name=Cb0_13 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 1690 -240 1690 -170 {}
N 1690 -110 1690 -60 {}
C {sg13g2_pr/cap_cmim.sym} 1820 -140 0 0 {name=Cb0_14 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 1820 -240 1820 -170 {}
N 1820 -110 1820 -60 {}
C {sg13g2_pr/cap_cmim.sym} 1950 -140 0 0 {name=Cb0_15 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 1950 -240 1950 -170 {}
N 1950 -110 1950 -60 {}
N 0 -60 130 -60 {}
N 130 -60 260 -60 {}
N 260 -60 390 -60 {}
N 390 -60 520 -60 {}
N 520 -60 650 -60 {}
N 650 -60 780 -60 {}
N 780 -60 910 -60 {}
N 910 -60 1040 -60 {}
N 1040 -60 1170 -60 {}
N 1170 -60 1300 -60 {}
N 1300 -60 1430 -60 {}
N 1430 -60 1560 -60 {}
N 1560 -60 1690 -60 {}
N 1690 -60 1820 -60 {}
N 1820 -60 1950 -60 {}
N 1040 -60 1040 -10 {}
C {sg13g2_pr/cap_cmim.sym} 2210 -140 0 0 {name=Cb1_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 2210 -240 2210 -170 {}
N 2210 -110 2210 -60 {}
C {sg13g2_pr/cap_cmim.sym} 2340 -140 0 0 {name=Cb1_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 2340 -240 2340 -170 {}
N 2340 -110 2340 -60 {}
C {sg13g2_pr/cap_cmim.sym} 2470 -140 0 0 {name=Cb1_2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 2470 -240 2470 -170 {}
N 2470 -110 2470 -60 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -140 0 0 {name=Cb1_3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 2600 -240 2600 -170 {}
N 2600 -110 2600 -60 {}
C {sg13g2_pr/cap_cmim.sym} 2730 -140 0 0 {name=Cb1_4 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 2730 -240 2730 -170 {}
N 2730 -110 2730 -60 {}
C {sg13g2_pr/cap_cmim.sym} 2860 -140 0 0 {name=Cb1_5 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 2860 -240 2860 -170 {}
N 2860 -110 2860 -60 {}
C {sg13g2_pr/cap_cmim.sym} 2990 -140 0 0 {name=Cb1_6 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 2990 -240 2990 -170 {}
N 2990 -110 2990 -60 {}
C {sg13g2_pr/cap_cmim.sym} 3120 -140 0 0 {name=Cb1_7 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 3120 -240 3120 -170 {}
N 3120 -110 3120 -60 {}
N 2210 -60 2340 -60 {}
N 2340 -60 2470 -60 {}
N 2470 -60 2600 -60 {}
N 2600 -60 2730 -60 {}
N 2730 -60 2860 -60 {}
N 2860 -60 2990 -60 {}
N 2990 -60 3120 -60 {}
N 2730 -60 2730 -10 {}
C {sg13g2_pr/cap_cmim.sym} 3380 -140 0 0 {name=Cb2_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 3380 -240 3380 -170 {}
N 3380 -110 3380 -60 {}
C {sg13g2_pr/cap_cmim.sym} 3510 -140 0 0 {name=Cb2_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 3510 -240 3510 -170 {}
N 3510 -110 3510 -60 {}
C {sg13g2_pr/cap_cmim.sym} 3640 -140 0 0 {name=Cb2_2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 3640 -240 3640 -170 {}
N 3640 -110 3640 -60 {}
C {sg13g2_pr/cap_cmim.sym} 3770 -140 0 0 {name=Cb2_3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 3770 -240 3770 -170 {}
N 3770 -110 3770 -60 {}
N 3380 -60 3510 -60 {}
N 3510 -60 3640 -60 {}
N 3640 -60 3770 -60 {}
N 3640 -60 3640 -10 {}
C {sg13g2_pr/cap_cmim.sym} 4030 -140 0 0 {name=Cb3_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 4030 -240 4030 -170 {}
N 4030 -110 4030 -60 {}
C {sg13g2_pr/cap_cmim.sym} 4160 -140 0 0 {name=Cb3_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 4160 -240 4160 -170 {}
N 4160 -110 4160 -60 {}
N 4030 -60 4160 -60 {}
N 4160 -60 4160 -10 {}
C {sg13g2_pr/cap_cmim.sym} 4420 -140 0 0 {name=Cb4_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 4420 -240 4420 -170 {}
N 4420 -110 4420 -60 {}
N 4420 -60 4420 -10 {}
T {MSB array on top: b0 to b4 drive 16, 8, 4, 2 and 1 Cu} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4680 -140 0 0 {name=Cbr_0 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
N 4680 -240 4680 -170 {}
N 4680 -110 4680 40 {}
C {sg13g2_pr/cap_cmim.sym} 4810 -140 0 0 {name=Cbr_1 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
N 4810 -240 4810 -170 {}
N 4810 -110 4810 40 {}
T {bridge, two 1.2 um squares (2.19 Cu): the MSB weights fall to 35 LSB
against 63 below them, for 14 LSB of redundancy at d0 to d4} 4660 -300 0 0 0.2 0.2 {}
N -200 -240 0 -240 {}
N 0 -240 130 -240 {}
N 130 -240 260 -240 {}
N 260 -240 390 -240 {}
N 390 -240 520 -240 {}
N 520 -240 650 -240 {}
N 650 -240 780 -240 {}
N 780 -240 910 -240 {}
N 910 -240 1040 -240 {}
N 1040 -240 1170 -240 {}
N 1170 -240 1300 -240 {}
N 1300 -240 1430 -240 {}
N 1430 -240 1560 -240 {}
N 1560 -240 1690 -240 {}
N 1690 -240 1820 -240 {}
N 1820 -240 1950 -240 {}
N 1950 -240 2210 -240 {}
N 2210 -240 2340 -240 {}
N 2340 -240 2470 -240 {}
N 2470 -240 2600 -240 {}
N 2600 -240 2730 -240 {}
N 2730 -240 2860 -240 {}
N 2860 -240 2990 -240 {}
N 2990 -240 3120 -240 {}
N 3120 -240 3380 -240 {}
N 3380 -240 3510 -240 {}
N 3510 -240 3640 -240 {}
N 3640 -240 3770 -240 {}
N 3770 -240 4030 -240 {}
N 4030 -240 4160 -240 {}
N 4160 -240 4420 -240 {}
N 4420 -240 4680 -240 {}
N 4680 -240 4810 -240 {}
C {sg13g2_pr/cap_cmim.sym} 5070 140 0 0 {name=Cb5_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 5070 40 5070 110 {}
N 5070 170 5070 220 {}
C {sg13g2_pr/cap_cmim.sym} 5200 140 0 0 {name=Cb5_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 5200 40 5200 110 {}
N 5200 170 5200 220 {}
C {sg13g2_pr/cap_cmim.sym} 5330 140 0 0 {name=Cb5_2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 5330 40 5330 110 {}
N 5330 170 5330 220 {}
C {sg13g2_pr/cap_cmim.sym} 5460 140 0 0 {name=Cb5_3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 5460 40 5460 110 {}
N 5460 170 5460 220 {}
C {sg13g2_pr/cap_cmim.sym} 5590 140 0 0 {name=Cb5_4 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 5590 40 5590 110 {}
N 5590 170 5590 220 {}
C {sg13g2_pr/cap_cmim.sym} 5720 140 0 0 {name=Cb5_5 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 5720 40 5720 110 {}
N 5720 170 5720 220 {}
C {sg13g2_pr/cap_cmim.sym} 5850 140 0 0 {name=Cb5_6 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 5850 40 5850 110 {}
N 5850 170 5850 220 {}
C {sg13g2_pr/cap_cmim.sym} 5980 140 0 0 {name=Cb5_7 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 5980 40 5980 110 {}
N 5980 170 5980 220 {}
N 5070 220 5200 220 {}
N 5200 220 5330 220 {}
N 5330 220 5460 220 {}
N 5460 220 5590 220 {}
N 5590 220 5720 220 {}
N 5720 220 5850 220 {}
N 5850 220 5980 220 {}
N 5590 220 5590 270 {}
C {sg13g2_pr/cap_cmim.sym} 6240 140 0 0 {name=Cb6_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 6240 40 6240 110 {}
N 6240 170 6240 220 {}
C {sg13g2_pr/cap_cmim.sym} 6370 140 0 0 {name=Cb6_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 6370 40 6370 110 {}
N 6370 170 6370 220 {}
C {sg13g2_pr/cap_cmim.sym} 6500 140 0 0 {name=Cb6_2 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 6500 40 6500 110 {}
N 6500 170 6500 220 {}
C {sg13g2_pr/cap_cmim.sym} 6630 140 0 0 {name=Cb6_3 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 6630 40 6630 110 {}
N 6630 170 6630 220 {}
N 6240 220 6370 220 {}
N 6370 220 6500 220 {}
N 6500 220 6630 220 {}
N 6500 220 6500 270 {}
C {sg13g2_pr/cap_cmim.sym} 6890 140 0 0 {name=Cb7_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 6890 40 6890 110 {}
N 6890 170 6890 220 {}
C {sg13g2_pr/cap_cmim.sym} 7020 140 0 0 {name=Cb7_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 7020 40 7020 110 {}
N 7020 170 7020 220 {}
N 6890 220 7020 220 {}
N 7020 220 7020 270 {}
C {sg13g2_pr/cap_cmim.sym} 7280 140 0 0 {name=Cb8_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 7280 40 7280 110 {}
N 7280 170 7280 220 {}
N 7280 220 7280 270 {}
C {sg13g2_pr/cap_cmim.sym} 7540 140 0 0 {name=Cb9_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 7540 40 7540 110 {}
N 7540 170 7540 220 {}
N 7540 220 7540 270 {}
C {sg13g2_pr/cap_cmim.sym} 7670 140 0 0 {name=Cbd_0 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 7670 40 7670 110 {}
N 7670 170 7670 200 {}
N 7670 200 7760 200 {}
C {sg13g2_pr/cap_cmim.sym} 7670 230 0 0 {name=Cbd_1 model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
N 7670 260 7670 330 {}
N 4680 40 4810 40 {}
N 4810 40 5070 40 {}
N 5070 40 5200 40 {}
N 5200 40 5330 40 {}
N 5330 40 5460 40 {}
N 5460 40 5590 40 {}
N 5590 40 5720 40 {}
N 5720 40 5850 40 {}
N 5850 40 5980 40 {}
N 5980 40 6240 40 {}
N 6240 40 6370 40 {}
N 6370 40 6500 40 {}
N 6500 40 6630 40 {}
N 6630 40 6890 40 {}
N 6890 40 7020 40 {}
N 7020 40 7280 40 {}
N 7280 40 7540 40 {}
N 7540 40 7670 40 {}
N 7670 40 7800 40 {}
T {LSB array on x: b5 to b8 drive 8, 4, 2 and 1 Cu; b9 drives the 1 Cu dummy; bd drives the dither unit, two units in series (0.5 Cu on x) swung from VCM for 0.5 LSB, whose middle bm is reset with x} 5070 330 0 0 0.2 0.2 {}
T {Each unit is its own instance, never m>1, so every unit draws its own mismatch.
w = l = 1.145 um keeps the unit above the 1.30 um2 of rule MIM.f.} -200 420 0 0 0.2 0.2 {}
