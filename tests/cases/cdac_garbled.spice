** deliberate test input: netlist cut short
.subckt tamis_cdac top x b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bd
*.PININFO top:B x:B b0:B b1:B b2:B b3:B b4:B b5:B b6:B b7:B b8:B b9:B bd:B
XCb0_0 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_1 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_2 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_3 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_4 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_5 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_6 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_7 top b0 cap_cmim w=1.145e-6 l=1.145e-6 m=1
XCb0_8 top b0 cap_cmim w=1.145e-6 l=1XCb1_0 top b1 cap_cmim w=1.145e-6 l=
