Sampling switch on-resistance, hold load and leakage
.option reltol=1e-5

* supplies and enables from kit buffers on vddd
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
venon enin_on 0 {vddd}
venoff enin_off 0 0
xbufon en_on enin_on vddd 0 sg13g2_buf_1
xbufoff en_off enin_off vddd 0 sg13g2_buf_1

* closed switch, 1 mV across
xon a_on b_on en_on vdd 0 tamis_sw
vaon a_on 0 dc 0.5
vbon b_on a_on dc 1m

* open switch, b ramped for its load
xload a_load b_load en_off vdd 0 tamis_sw
vaload a_load 0 dc 0.5
vbload b_load 0 pwl(0 0.4 100n 0.6)

* open switch, 0.9 V across for leakage
xleak a_leak b_leak en_off vdd 0 tamis_sw
valeak a_leak 0 dc 0.95
vbleak b_leak 0 dc 0.05
xleakr a_leakr b_leakr en_off vdd 0 tamis_sw
valeakr a_leakr 0 dc 0.05
vbleakr b_leakr 0 dc 0.95

.control
* Ron over the input range
dc vaon 0.06 0.94 0.005
let ron = 1e-3 / abs(i(vbon)) / 1e3
meas dc ron_060 find ron at=0.06
meas dc ron_250 find ron at=0.25
meas dc ron_500 find ron at=0.5
meas dc ron_750 find ron at=0.75
meas dc ron_940 find ron at=0.94
let ron_var = vecmax(ron) - vecmin(ron)
echo "ron_060_kohm = $&ron_060"
echo "ron_250_kohm = $&ron_250"
echo "ron_500_kohm = $&ron_500"
echo "ron_750_kohm = $&ron_750"
echo "ron_940_kohm = $&ron_940"
echo "ron_var_kohm = $&ron_var"

* worst Ron over the wider range
dc vaon 0.05 0.95 0.005
let ronw = 1e-3 / abs(i(vbon)) / 1e3
let ron_max = vecmax(ronw)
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
