model_leak: hold leakage of the open switches into the floating plates

* The static current that the open sampling switch drives into its top-plate side over a grid
* of input and plate voltages, and that the open reset switch drives from VREF into the bridge
* node. Every node of an open switch is driven or held by its own devices, so DC sweeps serve.
* The tolerances are tight because the currents of the tables reach below 1 pA.
.option reltol=1e-6 vntol=1e-9 method=gear

* supplies, midpoint level and the enable from a kit buffer on vddd
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vcm vcm 0 0.5
venoff enin_off 0 0
xbufoff en_off enin_off vddd 0 sg13g2_buf_1

* open sampling switch: input on a, top plate on b
xoff a b en_off vcm vdd 0 tamis_sw
va a 0 dc 0.5
vb b 0 dc 0.5

* the open switch's delayed-enable node starts at VDD, where its PMOS holds it: from ngspice's
* own first guess the operating point at ff_1v32_85 found the matrix singular there
.nodeset v(xoff.x)={vdd}

* open reset switch: VREF on a, bridge node on b
xrst vrefr x en_off vdd 0 tamis_rst
vrefr vrefr 0 dc 1.0
vx x 0 dc 0.5

.control
set wr_vecnames
set wr_singlescale

* current into each floating plate
dc va 0.02 0.98 0.04 vb 0 1.0 0.05
let into_top = i(vb)
wrdata model_leak_top.txt v(a) v(b) into_top
dc vx 0 1.0 0.05
let into_x = i(vx)
wrdata model_leak_x.txt v(x) into_x
echo "tables = 2"
.endc
.end
