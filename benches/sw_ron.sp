Sampling switch on-resistance, hold load and leakage
* The midpoint between the two gates must resolve far below the 1 mV across the switch, hence
* the tight tolerances.
.option reltol=1e-6 vntol=1e-9 method=gear

* supplies, midpoint level and enables from kit buffers on vddd
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vcm vcm 0 0.5
venoff enin_off 0 0
xbufoff en_off enin_off vddd 0 sg13g2_buf_1

* open for 100 ns to charge the boot capacitors, then tracking
venon enin_on 0 pwl(0 0 100n 0 101n {vddd})
renon enin_on enr_on 1k
xbufon en_on enr_on vddd 0 sg13g2_buf_1

* closed switches, 1 mV across, one an input level
xon0 a0 b0 en_on vcm vdd 0 tamis_sw
va0 a0 0 0.06
vb0 b0 a0 1m
xon1 a1 b1 en_on vcm vdd 0 tamis_sw
va1 a1 0 0.17
vb1 b1 a1 1m
xon2 a2 b2 en_on vcm vdd 0 tamis_sw
va2 a2 0 0.28
vb2 b2 a2 1m
xon3 a3 b3 en_on vcm vdd 0 tamis_sw
va3 a3 0 0.39
vb3 b3 a3 1m
xon4 a4 b4 en_on vcm vdd 0 tamis_sw
va4 a4 0 0.5
vb4 b4 a4 1m
xon5 a5 b5 en_on vcm vdd 0 tamis_sw
va5 a5 0 0.61
vb5 b5 a5 1m
xon6 a6 b6 en_on vcm vdd 0 tamis_sw
va6 a6 0 0.72
vb6 b6 a6 1m
xon7 a7 b7 en_on vcm vdd 0 tamis_sw
va7 a7 0 0.83
vb7 b7 a7 1m
xon8 a8 b8 en_on vcm vdd 0 tamis_sw
va8 a8 0 0.94
vb8 b8 a8 1m

* open switch, b ramped for its load
xload a_load b_load en_off vcm vdd 0 tamis_sw
vaload a_load 0 dc 0.5
vbload b_load 0 pwl(0 0.4 100n 0.6)

* open switch, 0.9 V across for leakage
xleak a_leak b_leak en_off vcm vdd 0 tamis_sw
valeak a_leak 0 dc 0.95
vbleak b_leak 0 dc 0.05
xleakr a_leakr b_leakr en_off vcm vdd 0 tamis_sw
valeakr a_leakr 0 dc 0.05
vbleakr b_leakr 0 dc 0.95

.control
* Ron and the gate's boost over its input near the end of 150 ns of tracking
tran 0.2n 252n
let ron_max = 0
let ron_min = 1e9
meas tran ib0 avg i(vb0) from=248n to=250n
meas tran g0 avg v(xon0.g) from=248n to=250n
let ron_060 = 1e-3 / abs(ib0) / 1e3
let boost_060 = g0 - 0.06
echo "ron_060_kohm = $&ron_060"
echo "boost_060_v = $&boost_060"
if ron_060 > ron_max
  let ron_max = ron_060
end
if ron_060 < ron_min
  let ron_min = ron_060
end
meas tran ib1 avg i(vb1) from=248n to=250n
meas tran g1 avg v(xon1.g) from=248n to=250n
let ron_170 = 1e-3 / abs(ib1) / 1e3
let boost_170 = g1 - 0.17
echo "ron_170_kohm = $&ron_170"
echo "boost_170_v = $&boost_170"
if ron_170 > ron_max
  let ron_max = ron_170
end
if ron_170 < ron_min
  let ron_min = ron_170
end
meas tran ib2 avg i(vb2) from=248n to=250n
meas tran g2 avg v(xon2.g) from=248n to=250n
let ron_280 = 1e-3 / abs(ib2) / 1e3
let boost_280 = g2 - 0.28
echo "ron_280_kohm = $&ron_280"
echo "boost_280_v = $&boost_280"
if ron_280 > ron_max
  let ron_max = ron_280
end
if ron_280 < ron_min
  let ron_min = ron_280
end
meas tran ib3 avg i(vb3) from=248n to=250n
meas tran g3 avg v(xon3.g) from=248n to=250n
let ron_390 = 1e-3 / abs(ib3) / 1e3
let boost_390 = g3 - 0.39
echo "ron_390_kohm = $&ron_390"
echo "boost_390_v = $&boost_390"
if ron_390 > ron_max
  let ron_max = ron_390
end
if ron_390 < ron_min
  let ron_min = ron_390
end
meas tran ib4 avg i(vb4) from=248n to=250n
meas tran g4 avg v(xon4.g) from=248n to=250n
let ron_500 = 1e-3 / abs(ib4) / 1e3
let boost_500 = g4 - 0.5
echo "ron_500_kohm = $&ron_500"
echo "boost_500_v = $&boost_500"
if ron_500 > ron_max
  let ron_max = ron_500
end
if ron_500 < ron_min
  let ron_min = ron_500
end
meas tran ib5 avg i(vb5) from=248n to=250n
meas tran g5 avg v(xon5.g) from=248n to=250n
let ron_610 = 1e-3 / abs(ib5) / 1e3
let boost_610 = g5 - 0.61
echo "ron_610_kohm = $&ron_610"
echo "boost_610_v = $&boost_610"
if ron_610 > ron_max
  let ron_max = ron_610
end
if ron_610 < ron_min
  let ron_min = ron_610
end
meas tran ib6 avg i(vb6) from=248n to=250n
meas tran g6 avg v(xon6.g) from=248n to=250n
let ron_720 = 1e-3 / abs(ib6) / 1e3
let boost_720 = g6 - 0.72
echo "ron_720_kohm = $&ron_720"
echo "boost_720_v = $&boost_720"
if ron_720 > ron_max
  let ron_max = ron_720
end
if ron_720 < ron_min
  let ron_min = ron_720
end
meas tran ib7 avg i(vb7) from=248n to=250n
meas tran g7 avg v(xon7.g) from=248n to=250n
let ron_830 = 1e-3 / abs(ib7) / 1e3
let boost_830 = g7 - 0.83
echo "ron_830_kohm = $&ron_830"
echo "boost_830_v = $&boost_830"
if ron_830 > ron_max
  let ron_max = ron_830
end
if ron_830 < ron_min
  let ron_min = ron_830
end
meas tran ib8 avg i(vb8) from=248n to=250n
meas tran g8 avg v(xon8.g) from=248n to=250n
let ron_940 = 1e-3 / abs(ib8) / 1e3
let boost_940 = g8 - 0.94
echo "ron_940_kohm = $&ron_940"
echo "boost_940_v = $&boost_940"
if ron_940 > ron_max
  let ron_max = ron_940
end
if ron_940 < ron_min
  let ron_min = ron_940
end
let ron_var = ron_max - ron_min
echo "ron_var_kohm = $&ron_var"
echo "ron_max_kohm = $&ron_max"

* load seen from b while open
tran 0.5n 100n
meas tran iload avg i(vbload) from=40n to=60n
let cload = abs(iload) / (0.2 / 100n) * 1e15
echo "cload_ff = $&cload"

* leakage at 85 C whatever the corner
option temp=85
tran 1n 100n
let ileak_fwd = abs(i(vbleak)[length(i(vbleak)) - 1]) * 1e12
let ileak_rev = abs(i(vbleakr)[length(i(vbleakr)) - 1]) * 1e12
let ileak = ileak_fwd
if ileak_rev > ileak_fwd
  let ileak = ileak_rev
end

echo "ileak_pa = $&ileak"
.endc
.end
