Bottom-plate driver settling
.option reltol=1e-5 vntol=1e-8 method=gear

* supplies and references
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vref vref 0 1.0
vcm vcm 0 0.5

* control through 1 kOhm and a kit buffer on vddd
vctl ctl 0 pulse(0 {vddd} 20n 1n 1n 200n 400n)
rctl0 ctl ctl0 1k
rctl9 ctl ctl9 1k
xbuf0 in0 ctl0 vddd 0 sg13g2_buf_1
xbuf9 in9 ctl9 vddd 0 sg13g2_buf_1

* drivers on their largest loads: 16 Cu on b0, the dummy on b9, top and x held at ground
xdrv0 in0 b0 vref vdd 0 tamis_drv
xdrv9 in9 b9 vcm vdd 0 tamis_drvcm
xarray 0 0 b0 vref vref vref vref vref vref vref vref b9 vcm tamis_cdac
cwire0 b0 0 3f
cwire9 b9 0 1f

.control
tran 5p 420n

* find the input edges
let half = {vddd} / 2
meas tran tin0_rise when v(in0)=half rise=1
meas tran tin0_fall when v(in0)=half fall=1
meas tran tin9_rise when v(in9)=half rise=1
meas tran tin9_fall when v(in9)=half fall=1

* settle to 0.15 mV of the final level
meas tran fin0_low avg v(b0) from=190n to=215n
meas tran fin0_high avg v(b0) from=400n to=420n
meas tran fin9_low avg v(b9) from=190n to=215n
meas tran fin9_high avg v(b9) from=400n to=420n
let err0_low = abs(v(b0) - fin0_low)
let err0_high = abs(v(b0) - fin0_high)
let err9_low = abs(v(b9) - fin9_low)
let err9_high = abs(v(b9) - fin9_high)
meas tran tend0_fall when err0_low=0.15m cross=last from=20n to=215n
meas tran tend0_rise when err0_high=0.15m cross=last from=220n to=420n
meas tran tend9_fall when err9_low=0.15m cross=last from=20n to=215n
meas tran tend9_rise when err9_high=0.15m cross=last from=220n to=420n
let tset_drv = (tend0_fall - tin0_rise) * 1e9
let tset_drv_rise = (tend0_rise - tin0_fall) * 1e9
let tset_drvcm = (tend9_fall - tin9_rise) * 1e9
let tset_drvcm_rise = (tend9_rise - tin9_fall) * 1e9

* reference currents once settled
meas tran ivcm_low avg i(vcm) from=190n to=215n
meas tran ivcm_high avg i(vcm) from=400n to=420n
let ivcm = abs(ivcm_low) * 1e9
if abs(ivcm_high) * 1e9 > ivcm
  let ivcm = abs(ivcm_high) * 1e9
end
let vb0_high = fin0_high * 1e3
let vb9_high = fin9_high * 1e3

echo "tset_drv_ns = $&tset_drv"
echo "tset_drv_rise_ns = $&tset_drv_rise"
echo "tset_drvcm_ns = $&tset_drvcm"
echo "tset_drvcm_rise_ns = $&tset_drvcm_rise"
echo "vb0_high_mv = $&vb0_high"
echo "vb9_high_mv = $&vb9_high"
echo "ivcm_idle_na = $&ivcm"
.endc
.end
