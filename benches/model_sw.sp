model_sw: sampling switch Ron over its input

* Ron is taken with 1 mV across each closed switch near the end of 150 ns of tracking, after a
* 100 ns hold that charges its boot capacitor, because the boot capacitor floats at DC. The
* open switches' leakage is deck model_leak's, since a DC sweep here would also solve these
* closed switches, whose boosted gates float at DC.
.option reltol=1e-6 vntol=1e-9 method=gear

* supplies, midpoint level and the enable from a kit buffer on vddd
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vcm vcm 0 0.5
venon enin_on 0 pwl(0 0 100n 0 101n {vddd})
renon enin_on enr_on 1k
xbufon en_on enr_on vddd 0 sg13g2_buf_1

* closed switches, 1 mV across, at 0.02 to 0.98 V
xon0 a0 b0 en_on vcm vdd 0 tamis_sw
va0 a0 0 0.02
vb0 b0 a0 1m
xon1 a1 b1 en_on vcm vdd 0 tamis_sw
va1 a1 0 0.04
vb1 b1 a1 1m
xon2 a2 b2 en_on vcm vdd 0 tamis_sw
va2 a2 0 0.06
vb2 b2 a2 1m
xon3 a3 b3 en_on vcm vdd 0 tamis_sw
va3 a3 0 0.08
vb3 b3 a3 1m
xon4 a4 b4 en_on vcm vdd 0 tamis_sw
va4 a4 0 0.1
vb4 b4 a4 1m
xon5 a5 b5 en_on vcm vdd 0 tamis_sw
va5 a5 0 0.12
vb5 b5 a5 1m
xon6 a6 b6 en_on vcm vdd 0 tamis_sw
va6 a6 0 0.14
vb6 b6 a6 1m
xon7 a7 b7 en_on vcm vdd 0 tamis_sw
va7 a7 0 0.16
vb7 b7 a7 1m
xon8 a8 b8 en_on vcm vdd 0 tamis_sw
va8 a8 0 0.18
vb8 b8 a8 1m
xon9 a9 b9 en_on vcm vdd 0 tamis_sw
va9 a9 0 0.2
vb9 b9 a9 1m
xon10 a10 b10 en_on vcm vdd 0 tamis_sw
va10 a10 0 0.22
vb10 b10 a10 1m
xon11 a11 b11 en_on vcm vdd 0 tamis_sw
va11 a11 0 0.24
vb11 b11 a11 1m
xon12 a12 b12 en_on vcm vdd 0 tamis_sw
va12 a12 0 0.26
vb12 b12 a12 1m
xon13 a13 b13 en_on vcm vdd 0 tamis_sw
va13 a13 0 0.28
vb13 b13 a13 1m
xon14 a14 b14 en_on vcm vdd 0 tamis_sw
va14 a14 0 0.3
vb14 b14 a14 1m
xon15 a15 b15 en_on vcm vdd 0 tamis_sw
va15 a15 0 0.32
vb15 b15 a15 1m
xon16 a16 b16 en_on vcm vdd 0 tamis_sw
va16 a16 0 0.34
vb16 b16 a16 1m
xon17 a17 b17 en_on vcm vdd 0 tamis_sw
va17 a17 0 0.36
vb17 b17 a17 1m
xon18 a18 b18 en_on vcm vdd 0 tamis_sw
va18 a18 0 0.38
vb18 b18 a18 1m
xon19 a19 b19 en_on vcm vdd 0 tamis_sw
va19 a19 0 0.4
vb19 b19 a19 1m
xon20 a20 b20 en_on vcm vdd 0 tamis_sw
va20 a20 0 0.42
vb20 b20 a20 1m
xon21 a21 b21 en_on vcm vdd 0 tamis_sw
va21 a21 0 0.44
vb21 b21 a21 1m
xon22 a22 b22 en_on vcm vdd 0 tamis_sw
va22 a22 0 0.46
vb22 b22 a22 1m
xon23 a23 b23 en_on vcm vdd 0 tamis_sw
va23 a23 0 0.48
vb23 b23 a23 1m
xon24 a24 b24 en_on vcm vdd 0 tamis_sw
va24 a24 0 0.5
vb24 b24 a24 1m
xon25 a25 b25 en_on vcm vdd 0 tamis_sw
va25 a25 0 0.52
vb25 b25 a25 1m
xon26 a26 b26 en_on vcm vdd 0 tamis_sw
va26 a26 0 0.54
vb26 b26 a26 1m
xon27 a27 b27 en_on vcm vdd 0 tamis_sw
va27 a27 0 0.56
vb27 b27 a27 1m
xon28 a28 b28 en_on vcm vdd 0 tamis_sw
va28 a28 0 0.58
vb28 b28 a28 1m
xon29 a29 b29 en_on vcm vdd 0 tamis_sw
va29 a29 0 0.6
vb29 b29 a29 1m
xon30 a30 b30 en_on vcm vdd 0 tamis_sw
va30 a30 0 0.62
vb30 b30 a30 1m
xon31 a31 b31 en_on vcm vdd 0 tamis_sw
va31 a31 0 0.64
vb31 b31 a31 1m
xon32 a32 b32 en_on vcm vdd 0 tamis_sw
va32 a32 0 0.66
vb32 b32 a32 1m
xon33 a33 b33 en_on vcm vdd 0 tamis_sw
va33 a33 0 0.68
vb33 b33 a33 1m
xon34 a34 b34 en_on vcm vdd 0 tamis_sw
va34 a34 0 0.7
vb34 b34 a34 1m
xon35 a35 b35 en_on vcm vdd 0 tamis_sw
va35 a35 0 0.72
vb35 b35 a35 1m
xon36 a36 b36 en_on vcm vdd 0 tamis_sw
va36 a36 0 0.74
vb36 b36 a36 1m
xon37 a37 b37 en_on vcm vdd 0 tamis_sw
va37 a37 0 0.76
vb37 b37 a37 1m
xon38 a38 b38 en_on vcm vdd 0 tamis_sw
va38 a38 0 0.78
vb38 b38 a38 1m
xon39 a39 b39 en_on vcm vdd 0 tamis_sw
va39 a39 0 0.8
vb39 b39 a39 1m
xon40 a40 b40 en_on vcm vdd 0 tamis_sw
va40 a40 0 0.82
vb40 b40 a40 1m
xon41 a41 b41 en_on vcm vdd 0 tamis_sw
va41 a41 0 0.84
vb41 b41 a41 1m
xon42 a42 b42 en_on vcm vdd 0 tamis_sw
va42 a42 0 0.86
vb42 b42 a42 1m
xon43 a43 b43 en_on vcm vdd 0 tamis_sw
va43 a43 0 0.88
vb43 b43 a43 1m
xon44 a44 b44 en_on vcm vdd 0 tamis_sw
va44 a44 0 0.9
vb44 b44 a44 1m
xon45 a45 b45 en_on vcm vdd 0 tamis_sw
va45 a45 0 0.92
vb45 b45 a45 1m
xon46 a46 b46 en_on vcm vdd 0 tamis_sw
va46 a46 0 0.94
vb46 b46 a46 1m
xon47 a47 b47 en_on vcm vdd 0 tamis_sw
va47 a47 0 0.96
vb47 b47 a47 1m
xon48 a48 b48 en_on vcm vdd 0 tamis_sw
va48 a48 0 0.98
vb48 b48 a48 1m

.control
set wr_vecnames
set wr_singlescale

* Ron and the gate's boost over its input, kept as control variables across plots; the run
* starts from zero (uic), because at ff_1v32_85 the operating point of the 49 open switches found
* the matrix singular at their gates, and the opening hold charges every boot capacitor
tran 0.2n 252n uic
let boost_min = 10
let boost_max = -10
meas tran ib0 avg i(vb0) from=248n to=250n
meas tran g0 avg v(xon0.g) from=248n to=250n
let ron0 = 1e-3 / abs(ib0) / 1e3
set ron0 = "$&ron0"
let boost = g0 - 0.02
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib1 avg i(vb1) from=248n to=250n
meas tran g1 avg v(xon1.g) from=248n to=250n
let ron1 = 1e-3 / abs(ib1) / 1e3
set ron1 = "$&ron1"
let boost = g1 - 0.04
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib2 avg i(vb2) from=248n to=250n
meas tran g2 avg v(xon2.g) from=248n to=250n
let ron2 = 1e-3 / abs(ib2) / 1e3
set ron2 = "$&ron2"
let boost = g2 - 0.06
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib3 avg i(vb3) from=248n to=250n
meas tran g3 avg v(xon3.g) from=248n to=250n
let ron3 = 1e-3 / abs(ib3) / 1e3
set ron3 = "$&ron3"
let boost = g3 - 0.08
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib4 avg i(vb4) from=248n to=250n
meas tran g4 avg v(xon4.g) from=248n to=250n
let ron4 = 1e-3 / abs(ib4) / 1e3
set ron4 = "$&ron4"
let boost = g4 - 0.1
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib5 avg i(vb5) from=248n to=250n
meas tran g5 avg v(xon5.g) from=248n to=250n
let ron5 = 1e-3 / abs(ib5) / 1e3
set ron5 = "$&ron5"
let boost = g5 - 0.12
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib6 avg i(vb6) from=248n to=250n
meas tran g6 avg v(xon6.g) from=248n to=250n
let ron6 = 1e-3 / abs(ib6) / 1e3
set ron6 = "$&ron6"
let boost = g6 - 0.14
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib7 avg i(vb7) from=248n to=250n
meas tran g7 avg v(xon7.g) from=248n to=250n
let ron7 = 1e-3 / abs(ib7) / 1e3
set ron7 = "$&ron7"
let boost = g7 - 0.16
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib8 avg i(vb8) from=248n to=250n
meas tran g8 avg v(xon8.g) from=248n to=250n
let ron8 = 1e-3 / abs(ib8) / 1e3
set ron8 = "$&ron8"
let boost = g8 - 0.18
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib9 avg i(vb9) from=248n to=250n
meas tran g9 avg v(xon9.g) from=248n to=250n
let ron9 = 1e-3 / abs(ib9) / 1e3
set ron9 = "$&ron9"
let boost = g9 - 0.2
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib10 avg i(vb10) from=248n to=250n
meas tran g10 avg v(xon10.g) from=248n to=250n
let ron10 = 1e-3 / abs(ib10) / 1e3
set ron10 = "$&ron10"
let boost = g10 - 0.22
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib11 avg i(vb11) from=248n to=250n
meas tran g11 avg v(xon11.g) from=248n to=250n
let ron11 = 1e-3 / abs(ib11) / 1e3
set ron11 = "$&ron11"
let boost = g11 - 0.24
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib12 avg i(vb12) from=248n to=250n
meas tran g12 avg v(xon12.g) from=248n to=250n
let ron12 = 1e-3 / abs(ib12) / 1e3
set ron12 = "$&ron12"
let boost = g12 - 0.26
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib13 avg i(vb13) from=248n to=250n
meas tran g13 avg v(xon13.g) from=248n to=250n
let ron13 = 1e-3 / abs(ib13) / 1e3
set ron13 = "$&ron13"
let boost = g13 - 0.28
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib14 avg i(vb14) from=248n to=250n
meas tran g14 avg v(xon14.g) from=248n to=250n
let ron14 = 1e-3 / abs(ib14) / 1e3
set ron14 = "$&ron14"
let boost = g14 - 0.3
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib15 avg i(vb15) from=248n to=250n
meas tran g15 avg v(xon15.g) from=248n to=250n
let ron15 = 1e-3 / abs(ib15) / 1e3
set ron15 = "$&ron15"
let boost = g15 - 0.32
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib16 avg i(vb16) from=248n to=250n
meas tran g16 avg v(xon16.g) from=248n to=250n
let ron16 = 1e-3 / abs(ib16) / 1e3
set ron16 = "$&ron16"
let boost = g16 - 0.34
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib17 avg i(vb17) from=248n to=250n
meas tran g17 avg v(xon17.g) from=248n to=250n
let ron17 = 1e-3 / abs(ib17) / 1e3
set ron17 = "$&ron17"
let boost = g17 - 0.36
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib18 avg i(vb18) from=248n to=250n
meas tran g18 avg v(xon18.g) from=248n to=250n
let ron18 = 1e-3 / abs(ib18) / 1e3
set ron18 = "$&ron18"
let boost = g18 - 0.38
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib19 avg i(vb19) from=248n to=250n
meas tran g19 avg v(xon19.g) from=248n to=250n
let ron19 = 1e-3 / abs(ib19) / 1e3
set ron19 = "$&ron19"
let boost = g19 - 0.4
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib20 avg i(vb20) from=248n to=250n
meas tran g20 avg v(xon20.g) from=248n to=250n
let ron20 = 1e-3 / abs(ib20) / 1e3
set ron20 = "$&ron20"
let boost = g20 - 0.42
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib21 avg i(vb21) from=248n to=250n
meas tran g21 avg v(xon21.g) from=248n to=250n
let ron21 = 1e-3 / abs(ib21) / 1e3
set ron21 = "$&ron21"
let boost = g21 - 0.44
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib22 avg i(vb22) from=248n to=250n
meas tran g22 avg v(xon22.g) from=248n to=250n
let ron22 = 1e-3 / abs(ib22) / 1e3
set ron22 = "$&ron22"
let boost = g22 - 0.46
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib23 avg i(vb23) from=248n to=250n
meas tran g23 avg v(xon23.g) from=248n to=250n
let ron23 = 1e-3 / abs(ib23) / 1e3
set ron23 = "$&ron23"
let boost = g23 - 0.48
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib24 avg i(vb24) from=248n to=250n
meas tran g24 avg v(xon24.g) from=248n to=250n
let ron24 = 1e-3 / abs(ib24) / 1e3
set ron24 = "$&ron24"
let boost = g24 - 0.5
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib25 avg i(vb25) from=248n to=250n
meas tran g25 avg v(xon25.g) from=248n to=250n
let ron25 = 1e-3 / abs(ib25) / 1e3
set ron25 = "$&ron25"
let boost = g25 - 0.52
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib26 avg i(vb26) from=248n to=250n
meas tran g26 avg v(xon26.g) from=248n to=250n
let ron26 = 1e-3 / abs(ib26) / 1e3
set ron26 = "$&ron26"
let boost = g26 - 0.54
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib27 avg i(vb27) from=248n to=250n
meas tran g27 avg v(xon27.g) from=248n to=250n
let ron27 = 1e-3 / abs(ib27) / 1e3
set ron27 = "$&ron27"
let boost = g27 - 0.56
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib28 avg i(vb28) from=248n to=250n
meas tran g28 avg v(xon28.g) from=248n to=250n
let ron28 = 1e-3 / abs(ib28) / 1e3
set ron28 = "$&ron28"
let boost = g28 - 0.58
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib29 avg i(vb29) from=248n to=250n
meas tran g29 avg v(xon29.g) from=248n to=250n
let ron29 = 1e-3 / abs(ib29) / 1e3
set ron29 = "$&ron29"
let boost = g29 - 0.6
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib30 avg i(vb30) from=248n to=250n
meas tran g30 avg v(xon30.g) from=248n to=250n
let ron30 = 1e-3 / abs(ib30) / 1e3
set ron30 = "$&ron30"
let boost = g30 - 0.62
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib31 avg i(vb31) from=248n to=250n
meas tran g31 avg v(xon31.g) from=248n to=250n
let ron31 = 1e-3 / abs(ib31) / 1e3
set ron31 = "$&ron31"
let boost = g31 - 0.64
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib32 avg i(vb32) from=248n to=250n
meas tran g32 avg v(xon32.g) from=248n to=250n
let ron32 = 1e-3 / abs(ib32) / 1e3
set ron32 = "$&ron32"
let boost = g32 - 0.66
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib33 avg i(vb33) from=248n to=250n
meas tran g33 avg v(xon33.g) from=248n to=250n
let ron33 = 1e-3 / abs(ib33) / 1e3
set ron33 = "$&ron33"
let boost = g33 - 0.68
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib34 avg i(vb34) from=248n to=250n
meas tran g34 avg v(xon34.g) from=248n to=250n
let ron34 = 1e-3 / abs(ib34) / 1e3
set ron34 = "$&ron34"
let boost = g34 - 0.7
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib35 avg i(vb35) from=248n to=250n
meas tran g35 avg v(xon35.g) from=248n to=250n
let ron35 = 1e-3 / abs(ib35) / 1e3
set ron35 = "$&ron35"
let boost = g35 - 0.72
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib36 avg i(vb36) from=248n to=250n
meas tran g36 avg v(xon36.g) from=248n to=250n
let ron36 = 1e-3 / abs(ib36) / 1e3
set ron36 = "$&ron36"
let boost = g36 - 0.74
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib37 avg i(vb37) from=248n to=250n
meas tran g37 avg v(xon37.g) from=248n to=250n
let ron37 = 1e-3 / abs(ib37) / 1e3
set ron37 = "$&ron37"
let boost = g37 - 0.76
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib38 avg i(vb38) from=248n to=250n
meas tran g38 avg v(xon38.g) from=248n to=250n
let ron38 = 1e-3 / abs(ib38) / 1e3
set ron38 = "$&ron38"
let boost = g38 - 0.78
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib39 avg i(vb39) from=248n to=250n
meas tran g39 avg v(xon39.g) from=248n to=250n
let ron39 = 1e-3 / abs(ib39) / 1e3
set ron39 = "$&ron39"
let boost = g39 - 0.8
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib40 avg i(vb40) from=248n to=250n
meas tran g40 avg v(xon40.g) from=248n to=250n
let ron40 = 1e-3 / abs(ib40) / 1e3
set ron40 = "$&ron40"
let boost = g40 - 0.82
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib41 avg i(vb41) from=248n to=250n
meas tran g41 avg v(xon41.g) from=248n to=250n
let ron41 = 1e-3 / abs(ib41) / 1e3
set ron41 = "$&ron41"
let boost = g41 - 0.84
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib42 avg i(vb42) from=248n to=250n
meas tran g42 avg v(xon42.g) from=248n to=250n
let ron42 = 1e-3 / abs(ib42) / 1e3
set ron42 = "$&ron42"
let boost = g42 - 0.86
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib43 avg i(vb43) from=248n to=250n
meas tran g43 avg v(xon43.g) from=248n to=250n
let ron43 = 1e-3 / abs(ib43) / 1e3
set ron43 = "$&ron43"
let boost = g43 - 0.88
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib44 avg i(vb44) from=248n to=250n
meas tran g44 avg v(xon44.g) from=248n to=250n
let ron44 = 1e-3 / abs(ib44) / 1e3
set ron44 = "$&ron44"
let boost = g44 - 0.9
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib45 avg i(vb45) from=248n to=250n
meas tran g45 avg v(xon45.g) from=248n to=250n
let ron45 = 1e-3 / abs(ib45) / 1e3
set ron45 = "$&ron45"
let boost = g45 - 0.92
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib46 avg i(vb46) from=248n to=250n
meas tran g46 avg v(xon46.g) from=248n to=250n
let ron46 = 1e-3 / abs(ib46) / 1e3
set ron46 = "$&ron46"
let boost = g46 - 0.94
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib47 avg i(vb47) from=248n to=250n
meas tran g47 avg v(xon47.g) from=248n to=250n
let ron47 = 1e-3 / abs(ib47) / 1e3
set ron47 = "$&ron47"
let boost = g47 - 0.96
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
meas tran ib48 avg i(vb48) from=248n to=250n
meas tran g48 avg v(xon48.g) from=248n to=250n
let ron48 = 1e-3 / abs(ib48) / 1e3
set ron48 = "$&ron48"
let boost = g48 - 0.98
if boost < boost_min
  let boost_min = boost
end
if boost > boost_max
  let boost_max = boost
end
echo "boost_min_v = $&boost_min"
echo "boost_max_v = $&boost_max"

* the table against its input levels, in a plot of its own, so that no DC sweep solves the
* closed switches
setplot new
let ron_v = vector(49) * 0.02 + 0.02
compose ron_kohm values $ron0 $ron1 $ron2 $ron3 $ron4 $ron5 $ron6 $ron7 $ron8 $ron9 $ron10 $ron11 $ron12 $ron13 $ron14 $ron15 $ron16 $ron17 $ron18 $ron19 $ron20 $ron21 $ron22 $ron23 $ron24 $ron25 $ron26 $ron27 $ron28 $ron29 $ron30 $ron31 $ron32 $ron33 $ron34 $ron35 $ron36 $ron37 $ron38 $ron39 $ron40 $ron41 $ron42 $ron43 $ron44 $ron45 $ron46 $ron47 $ron48
wrdata model_ron.txt ron_v ron_kohm

echo "tables = 1"
.endc
.end
