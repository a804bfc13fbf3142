model_sw: sampling switch Ron and the hold leakage into the floating plates

* Ron is taken with 1 mV across the closed switch. Leakage is the static current that the
* open sampling switch drives into its top-plate side over a grid of input and plate
* voltages, and that the open reset switch drives from VREF into the bridge node.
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

* open sampling switch: input on a, top plate on b
xoff a b en_off vdd 0 tamis_sw
va a 0 dc 0.5
vb b 0 dc 0.5

* open reset switch: VREF on a, bridge node on b
xrst vrefr x en_off vdd 0 tamis_rst
vrefr vrefr 0 dc 1.0
vx x 0 dc 0.5

.control
set wr_vecnames
set wr_singlescale

* Ron over the input range and a little beyond
dc vaon 0.02 0.98 0.02
let ron_kohm = 1e-3 / abs(i(vbon)) / 1e3
wrdata model_ron.txt v(a_on) ron_kohm

* current into each floating plate
dc va 0.02 0.98 0.04 vb 0 1.0 0.05
let into_top = i(vb)
wrdata model_leak_top.txt v(a) v(b) into_top
dc vx 0 1.0 0.05
let into_x = i(vx)
wrdata model_leak_x.txt v(x) into_x
echo "tables = 3"
.endc
.end
