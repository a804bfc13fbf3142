dly_td: Td over the codes against the comparator's regeneration at the armed decisions

.param cmprun=1 dlyrun=0 tclock=20n
.param vt0=0 vt1=0 vt2=0 vt3=0 vt4=0 scm=0.5 svd=-10m
* The fine DAC's legs rest at 0 V while their SEL bits are low, held only by their units in
* deep triode, and at ss_1v08_m20 the operating point fails without a shunt on every node.
.option method=gear reltol=1e-4 rshunt=1e12

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* comparator with its loads, as in cmp_tdec
vckc ckc0 0 pulse(0 {vddd * cmprun} {tclock} 100p 100p 31.15n 62.5n)
rckc ckc0 ckc1 50
xckcbuf clk ckc1 vddd 0 sg13g2_buf_4

* each case resets at -5 mV, then decides at +1 mV or +0.1 mV: d0 to d4 in turn. The
* levels are taken from the comparator's own threshold at each common mode, because a
* drawn core's offset of a few mV would otherwise swamp the 1 mV and 0.1 mV inputs and
* make regeneration look several times faster than it is.
vip vip 0 pwl(0 {scm+svd/2} 60n {scm+svd/2} 61n {0.5+vt0/2+1m/2} 122.5n {0.5+vt0/2+1m/2} 123.5n {0.5+vt0/2-5m} 185n {0.5+vt0/2-5m}
+ 186n {0.5+vt0/2+0.1m/2} 247.5n {0.5+vt0/2+0.1m/2} 248.5n {0.28+vt1/2-5m} 310n {0.28+vt1/2-5m} 311n {0.28+vt1/2+1m/2}
+ 372.5n {0.28+vt1/2+1m/2} 373.5n {0.28+vt1/2-5m} 435n {0.28+vt1/2-5m} 436n {0.28+vt1/2+0.1m/2} 497.5n {0.28+vt1/2+0.1m/2}
+ 498.5n {0.17+vt2/2-5m} 560n {0.17+vt2/2-5m} 561n {0.17+vt2/2+1m/2} 622.5n {0.17+vt2/2+1m/2} 623.5n {0.17+vt2/2-5m}
+ 685n {0.17+vt2/2-5m} 686n {0.17+vt2/2+0.1m/2} 747.5n {0.17+vt2/2+0.1m/2} 748.5n {0.12+vt3/2-5m} 810n {0.12+vt3/2-5m}
+ 811n {0.12+vt3/2+1m/2} 872.5n {0.12+vt3/2+1m/2} 873.5n {0.12+vt3/2-5m} 935n {0.12+vt3/2-5m} 936n {0.12+vt3/2+0.1m/2}
+ 997.5n {0.12+vt3/2+0.1m/2} 998.5n {0.092+vt4/2-5m} 1060n {0.092+vt4/2-5m} 1061n {0.092+vt4/2+1m/2}
+ 1122.5n {0.092+vt4/2+1m/2} 1123.5n {0.092+vt4/2-5m} 1185n {0.092+vt4/2-5m} 1186n {0.092+vt4/2+0.1m/2})
vin vin 0 pwl(0 {scm-svd/2} 60n {scm-svd/2} 61n {0.5-vt0/2-1m/2} 122.5n {0.5-vt0/2-1m/2} 123.5n {0.5-vt0/2+5m} 185n {0.5-vt0/2+5m}
+ 186n {0.5-vt0/2-0.1m/2} 247.5n {0.5-vt0/2-0.1m/2} 248.5n {0.28-vt1/2+5m} 310n {0.28-vt1/2+5m} 311n {0.28-vt1/2-1m/2}
+ 372.5n {0.28-vt1/2-1m/2} 373.5n {0.28-vt1/2+5m} 435n {0.28-vt1/2+5m} 436n {0.28-vt1/2-0.1m/2} 497.5n {0.28-vt1/2-0.1m/2}
+ 498.5n {0.17-vt2/2+5m} 560n {0.17-vt2/2+5m} 561n {0.17-vt2/2-1m/2} 622.5n {0.17-vt2/2-1m/2} 623.5n {0.17-vt2/2+5m}
+ 685n {0.17-vt2/2+5m} 686n {0.17-vt2/2-0.1m/2} 747.5n {0.17-vt2/2-0.1m/2} 748.5n {0.12-vt3/2+5m} 810n {0.12-vt3/2+5m}
+ 811n {0.12-vt3/2-1m/2} 872.5n {0.12-vt3/2-1m/2} 873.5n {0.12-vt3/2+5m} 935n {0.12-vt3/2+5m} 936n {0.12-vt3/2-0.1m/2}
+ 997.5n {0.12-vt3/2-0.1m/2} 998.5n {0.092-vt4/2+5m} 1060n {0.092-vt4/2+5m} 1061n {0.092-vt4/2-1m/2}
+ 1122.5n {0.092-vt4/2-1m/2} 1123.5n {0.092-vt4/2+5m} 1185n {0.092-vt4/2+5m} 1186n {0.092-vt4/2-0.1m/2})
rip vip inp 1k
rin vin inn 1k
xcap inp 0 cap_cmim w=7u l=7u m=1
xcan inn 0 cap_cmim w=7u l=7u m=1
xcmp inp inn clk q qb op on vdd 0 tamis_cmp
xbq qo q vddd 0 sg13g2_buf_1
xbqb qbo qb vddd 0 sg13g2_buf_1
vdlyc dlyc 0 0
vdet vdet 0 {vdd}
xdetc op on dlyc pd metac vdet 0 tamis_det

* delay: CLKC through a kit buffer, the code counts up one a cycle
vck ck0 0 pulse(0 {vddd * dlyrun} 20n 100p 100p 31.15n 62.5n)
rck ck0 ck1 50
xckbuf clkc ck1 vddd 0 sg13g2_buf_4
iib vdd ibias 1u
vpd pd 0 0

* SEL bits change on the falling edge before their cycle, as the controller drives them
vs0 s0 0 pulse(0 {vddd} 51.25n 100p 100p 62.4n 125n)
xsb0 sel0 s0 vddd 0 sg13g2_buf_1
vs1 s1 0 pulse(0 {vddd} 113.75n 100p 100p 124.9n 250n)
xsb1 sel1 s1 vddd 0 sg13g2_buf_1
vs2 s2 0 pulse(0 {vddd} 238.75n 100p 100p 249.9n 500n)
xsb2 sel2 s2 vddd 0 sg13g2_buf_1
vs3 s3 0 pulse(0 {vddd} 488.75n 100p 100p 499.9n 1000n)
xsb3 sel3 s3 vddd 0 sg13g2_buf_1
vs4 s4 0 pulse(0 {vddd} 988.75n 100p 100p 999.9n 2000n)
xsb4 sel4 s4 vddd 0 sg13g2_buf_1
vs5 s5 0 pulse(0 {vddd} 1988.75n 100p 100p 1999.9n 4000n)
xsb5 sel5 s5 vddd 0 sg13g2_buf_1

xdly clkc dly ibias sel0 sel1 sel2 sel3 sel4 sel5 pd vdd 0 tamis_dly
vop opd 0 0
von ond 0 0
xdet opd ond dly pd meta vdd 0 tamis_det
xbm mo meta vddd 0 sg13g2_buf_1

* op and on alike, so every capture raises meta; start with meta low
.ic v(meta)=0

* Start the comparator's SR latch and its detector as after a low decision. Left free, the
* operating point can leave the latch at its metastable midpoint, and its later flip kicks
* op and on during the decision, so one search step in 13 could fall 5 mV off the threshold.
.ic v(q)=0 v(metac)=0

.control
save v(clk) v(q) v(op) v(on) v(clkc) v(dly) v(meta) v(vdd)

* find the threshold at each common mode in the first cycle
* The search clocks 2 ns after the operating point, which already holds the comparator in reset,
* and reads op and on 25 ns after the edge, as the cases below would.
* Its +-12.5 mV span is over three times the largest threshold of any corner (-3.6 mV), and 11
* halvings leave 12 uV.
set failed = 0
set found = ( )
alterparam tclock = 2n
foreach level 0.5 0.28 0.17 0.12 0.092
  alterparam scm = $level
  set low = -12.5m
  set high = 12.5m
  repeat 11
    let middle = ($low + $high) / 2
    alterparam svd = $&middle
    reset
    tran 20p 28n
    meas tran vop find v(op) at=27n
    meas tran von find v(on) at=27n
    if vop > von
      set high = $&middle
    else
      set low = $&middle
    end
  end
  let vt = ($low + $high) / 2
  if abs(vt) > 12.4m
    echo "threshold outside the search range at $level V common mode"
    set failed = 1
  end
  let vtmv = vt * 1e3
  echo "vth_{$level}_mv = $&vtmv"
  set found = ( $found $&vt )
end

* comparator: decision time at each case
alterparam vt0 = $found[1]
alterparam vt1 = $found[2]
alterparam vt2 = $found[3]
alterparam vt3 = $found[4]
alterparam vt4 = $found[5]
alterparam scm = 0.5
alterparam tclock = 20n
let first = $found[1] - 10m
alterparam svd = $&first
reset
tran 20p 1252.5n
meas tran vtop max v(vdd)
let half = vtop / 2
let case = 0
if $failed = 1
  echo "no decision times: a threshold was not found"
else
  foreach name d0 d0 d1 d1 d2 d2 d3 d3 d4 d4
    let cycle = 2 * case + 2
    let tq = -1
    meas tran tclk when v(clk)=$&half rise=$&cycle
    let after = tclk + 1n
    meas tran tq when v(q)=$&half rise=1 td=$&after
    let tdec = (tq - tclk) * 1e9
    if case - 2 * floor(case / 2) = 0
      echo "tdec_{$name}_ns = $&tdec"
    else
      echo "tdec01_{$name}_ns = $&tdec"
    end
    let case = case + 1
  end
end

* delay: Td of every code
* A step of at most 100 ps moves no code's Td by more than 9 ps from a run at 50 ps
* (tt_1v20_27), and takes an eighth less time.
alterparam cmprun = 0
alterparam dlyrun = 1
reset
tran 100p 3997.5n
meas tran vtop max v(vdd)
let half = vtop / 2
meas tran tfirst when v(dly)=$&half rise=1
meas tran tmeta when v(meta)=$&half rise=1
let tcap = (tmeta - tfirst) * 1e9
echo "tcap_ns = $&tcap"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let cycle = $code + 1
  let tout = -1
  meas tran tin when v(clkc)=$&half rise=$&cycle
  meas tran tout when v(dly)=$&half rise=1 td=$&tin
  let td = (tout - tin) * 1e9
  echo "td_code{$code}_ns = $&td"
end
.endc
.end
