cmp_core: drawn comparator, decision time at 1 mV and 56 mV common mode

.param cm=0.056 vstep=1m
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* clock through a kit buffer, as in the assembly
vck ck0 0 pulse(0 {vddd} 20n 100p 100p 31.15n 62.5n)
rck ck0 ck1 50
xckbuf clk ck1 vddd 0 sg13g2_buf_4

* inputs: -10 mV in the first cycle sets q low, the step in the second must flip it
vip vip 0 pwl(0 {cm-5m} 60n {cm-5m} 61n {cm+vstep/2})
vin vin 0 pwl(0 {cm+5m} 60n {cm+5m} 61n {cm-vstep/2})
rip vip inp 1k
rin vin inn 1k

* about one side's array on each input
xcap inp 0 cap_cmim w=7u l=7u m=1
xcan inn 0 cap_cmim w=7u l=7u m=1

xcmp inp inn clk q qb op on vdd 0 tamis_cmp

* loads: logic on q and qb, the detector on op and on
xbq qo q vddd 0 sg13g2_buf_1
xbqb qbo qb vddd 0 sg13g2_buf_1
vdly dly 0 0
vpd pd 0 0
xdet op on dly pd meta vdd 0 tamis_det

.control
save v(clk) v(q)
tran 5p 115n
meas tran vtop max v(clk)
let half = vtop / 2
meas tran tclk when v(clk)=$&half rise=2
meas tran tq when v(q)=$&half rise=1 td=75n
let td = (tq - tclk) * 1e9
echo "tdec_ns = $&td"
.endc
.end
