det_capture: drawn detector, META valid after the DLY edge

.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* DLY through a kit buffer, rising at 20, 82.5 and 145 ns
vdl dl0 0 pulse(0 {vddd} 20n 100p 100p 31.15n 62.5n)
rdl dl0 dl1 50
xdlbuf dly dl1 vddd 0 sg13g2_buf_1

* comparator outputs: decided, then undecided (both low), then decided the other way
vop op0 0 pwl(0 0 5n 0 5.2n {vdd} 50n {vdd} 50.2n 0)
von on0 0 pwl(0 0 110n 0 110.2n {vdd})
rop op0 op 1k
ron on0 on 1k
vpd pd 0 0

xdet op on dly pd meta vdd 0 tamis_det

* the controller's input on META
xbm mo meta vddd 0 sg13g2_buf_1

.control
save v(dly) v(meta)
tran 5p 170n
meas tran vtop max v(dly)
let half = vtop / 2
meas tran tdly2 when v(dly)=$&half rise=2
meas tran tdly3 when v(dly)=$&half rise=3
meas tran tmr when v(meta)=$&half rise=1 td=80n
meas tran tmf when v(meta)=$&half fall=1 td=140n
meas tran vbefore find v(meta) at=80n
let rise = (tmr - tdly2) * 1e9
let fall = (tmf - tdly3) * 1e9
let worst = max(rise, fall)
let low = vbefore / vtop
echo "tcap_rise_ns = $&rise"
echo "tcap_fall_ns = $&fall"
echo "meta_low_before = $&low"
echo "tcap_ns = $&worst"
.endc
.end
