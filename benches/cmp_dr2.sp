cmp_dr2: 19 mV decision at 0.5 V common mode against d0's Td

* d0's Td code for ss_1v08_m20: code 55 gives 15.9 ns on the drawn delay, 0.7 e-folds before
* d0's 1 mV decision time of 16.4 ns (an e-fold is 0.63 ns), so the window is near 1.4 LSB
* (bench dly_td, ss_1v08_m20, extracted).
.param cm=0.5 vstep=19m d0code=55
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* CLKC through a kit buffer to the comparator and the delay, as in the assembly
vck ck0 0 pulse(0 {vddd} 20n 100p 100p 31.15n 62.5n)
rck ck0 ck1 50
xckbuf clkc ck1 vddd 0 sg13g2_buf_4

* inputs: -19 mV in the first cycle, +19 mV in the second
vip vip 0 pwl(0 {cm-vstep/2} 60n {cm-vstep/2} 61n {cm+vstep/2})
vin vin 0 pwl(0 {cm+vstep/2} 60n {cm+vstep/2} 61n {cm-vstep/2})
rip vip inp 1k
rin vin inn 1k

* about one side's array on each input
xcap inp 0 cap_cmim w=7u l=7u m=1
xcan inn 0 cap_cmim w=7u l=7u m=1

xcmp inp inn clkc q qb op on vdd 0 tamis_cmp
xbq qo q vddd 0 sg13g2_buf_1
xbqb qbo qb vddd 0 sg13g2_buf_1

* delay at d0's code, detector as in the assembly
iib vdd ibias 1u
.func tdbit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
vs0 sel0 0 {vddd * tdbit(d0code, 1)}
vs1 sel1 0 {vddd * tdbit(d0code, 2)}
vs2 sel2 0 {vddd * tdbit(d0code, 4)}
vs3 sel3 0 {vddd * tdbit(d0code, 8)}
vs4 sel4 0 {vddd * tdbit(d0code, 16)}
vs5 sel5 0 {vddd * tdbit(d0code, 32)}
vpd pd 0 0
xdly clkc dly ibias sel0 sel1 sel2 sel3 sel4 sel5 pd vdd 0 tamis_dly
xdet op on dly pd meta vdd 0 tamis_det
xbm mo meta vddd 0 sg13g2_buf_1

.control
save v(clkc) v(q) v(dly) v(meta) v(vdd)
tran 5p 115n
meas tran vtop max v(vdd)
let half = vtop / 2
meas tran tclk when v(clkc)=$&half rise=2
meas tran tq when v(q)=$&half rise=1 td=75n
meas tran tdly when v(dly)=$&half rise=2
let td19 = (tq - tclk) * 1e9
let td0 = (tdly - tclk) * 1e9
let tcheck = tdly + 3n
meas tran vmeta find v(meta) at=$&tcheck
let meta = vmeta / vtop
let margin = td0 - td19
echo "td19_ns = $&td19"
echo "td0_ns = $&td0"
echo "meta19 = $&meta"
echo "margin_ns = $&margin"
.endc
.end
