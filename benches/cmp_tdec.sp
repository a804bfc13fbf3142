cmp_tdec: comparator decision time at 1 mV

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

* loads: logic on q and qb, detector on op and on
xbq qo q vddd 0 sg13g2_buf_1
xbqb qbo qb vddd 0 sg13g2_buf_1
vdly dly 0 0
vpd pd 0 0
* the detector has its own supply, so edec_pj is the comparator's alone
vdet vdet 0 {vdd}
xdet op on dly pd meta vdet 0 tamis_det

.control
save v(clk) v(q) v(vdd) i(vdd)

* last bit, then the five armed decisions
foreach level 0.056 0.5 0.28 0.17 0.12 0.092
  alterparam cm = $level
  reset
  tran 5p 115n
  meas tran vtop max v(vdd)
  let half = vtop / 2
  meas tran tclk when v(clk)=$&half rise=2
  meas tran tq when v(q)=$&half rise=1 td=75n
  let td = (tq - tclk) * 1e9
  if $level = 0.056
    echo "tdec_ns = $&td"
    meas tran charge integ i(vdd) from=20n to=82.5n
    let energy = -charge * vtop * 1e12
    echo "edec_pj = $&energy"
  end
  if $level = 0.5
    echo "td_d0_ns = $&td"
  end
  if $level = 0.28
    echo "td_d1_ns = $&td"
  end
  if $level = 0.17
    echo "td_d2_ns = $&td"
  end
  if $level = 0.12
    echo "td_d3_ns = $&td"
  end
  if $level = 0.092
    echo "td_d4_ns = $&td"
  end
  destroy all
end
.endc
.end
