* tamis_cdac with its bridge at the unit's size, as it was before the 1.2 um bridge
.subckt tamis_cdac top x b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bd bm
*.PININFO top:B x:B b0:B b1:B b2:B b3:B b4:B b5:B b6:B b7:B b8:B b9:B bd:B bm:B
XCb0_0 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_1 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_2 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_3 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_4 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_5 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_6 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_7 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_8 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_9 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_10 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_11 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_12 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_13 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_14 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_15 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb1_0 top b1 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb1_1 top b1 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb1_2 top b1 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb1_3 top b1 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb1_4 top b1 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb1_5 top b1 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb1_6 top b1 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb1_7 top b1 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb2_0 top b2 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb2_1 top b2 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb2_2 top b2 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb2_3 top b2 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb3_0 top b3 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb3_1 top b3 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb4_0 top b4 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCbr_0 top x cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCbr_1 top x cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb5_0 x b5 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb5_1 x b5 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb5_2 x b5 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb5_3 x b5 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb5_4 x b5 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb5_5 x b5 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb5_6 x b5 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb5_7 x b5 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb6_0 x b6 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb6_1 x b6 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb6_2 x b6 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb6_3 x b6 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb7_0 x b7 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb7_1 x b7 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb8_0 x b8 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb9_0 x b9 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCbd_0 x bm cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCbd_1 bm bd cap_cmim w=1.145e-6 l=1.145e-6 m=1
.ends
