dly_core: drawn delay alone, shortest and longest Td at IBIAS 1 uA

.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* CLKC through a kit buffer, rising at 20, 82.5 and 145 ns
vck ck0 0 pulse(0 {vddd} 20n 100p 100p 31.15n 62.5n)
rck ck0 ck1 50
xckbuf clkc ck1 vddd 0 sg13g2_buf_4
iib vdd ibias 1u
vpd pd 0 0

* Every bit starts high, so that no capacitor plate floats at the operating
* point. Shortest: every fine unit on and no coarse capacitor (code 15) from the
* falling edge before the second rising edge. Longest: the base units alone with
* both capacitors (code 48) from the falling edge before the third.
vfine sf 0 pwl(0 {vddd} 113.75n {vddd} 113.85n 0)
vcoarse sc 0 pwl(0 {vddd} 51.25n {vddd} 51.35n 0 113.75n 0 113.85n {vddd})
xsb0 sel0 sf vddd 0 sg13g2_buf_1
xsb1 sel1 sf vddd 0 sg13g2_buf_1
xsb2 sel2 sf vddd 0 sg13g2_buf_1
xsb3 sel3 sf vddd 0 sg13g2_buf_1
xsb4 sel4 sc vddd 0 sg13g2_buf_1
xsb5 sel5 sc vddd 0 sg13g2_buf_1

xdly clkc dly ibias sel0 sel1 sel2 sel3 sel4 sel5 pd vdd 0 tamis_dly

* the detector on DLY, and the controller's input on META
vop opd 0 0
von ond 0 0
xdet opd ond dly pd meta vdd 0 tamis_det
xbm mo meta vddd 0 sg13g2_buf_1

.control
save v(clkc) v(dly)
tran 20p 190n
meas tran vtop max v(clkc)
let half = vtop / 2
meas tran tin2 when v(clkc)=$&half rise=2
meas tran tin3 when v(clkc)=$&half rise=3
let tout2 = -1
let tout3 = -1
meas tran tout2 when v(dly)=$&half rise=1 td=$&tin2
meas tran tout3 when v(dly)=$&half rise=1 td=$&tin3
let shortest = (tout2 - tin2) * 1e9
let longest = (tout3 - tin3) * 1e9
echo "td_min_ns = $&shortest"
echo "td_max_ns = $&longest"
.endc
.end
