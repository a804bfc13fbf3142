model_cmp: comparator threshold at each decision's common mode and decision time at the armed ones

* One evaluation a run, from 10 ns, with the SR latch and the detector started as after a
* low decision. The threshold is bisected to 8 uV, in 11 steps over 16 mV about zero at 0.5 V
* and in 8 steps over 2 mV about the last one found below that, because it moves by well
* under 1 mV between neighbouring common modes. A threshold at the edge of its range fails
* the run. At the five armed common modes the decision time follows at 10, 1 and 0.1 mV above
* the threshold.

.param cm=0.5 vd=0
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* clock through a kit buffer, as in the assembly
vck ck0 0 pulse(0 {vddd} 10n 100p 100p 31.15n 62.5n)
rck ck0 ck1 50
xckbuf clk ck1 vddd 0 sg13g2_buf_4

* trial input
vip vip 0 {cm + vd / 2}
vin vin 0 {cm - vd / 2}
rip vip inp 1k
rin vin inn 1k

* about one side's array on each input
xcap inp 0 cap_cmim w=7u l=7u m=1
xcan inn 0 cap_cmim w=7u l=7u m=1

* comparator with its loads: logic on q and qb, the detector on op and on
xcmp inp inn clk q qb op on vdd 0 tamis_cmp
xbq qo q vddd 0 sg13g2_buf_1
xbqb qbo qb vddd 0 sg13g2_buf_1
vdly dly 0 0
vpd pd 0 0
xdet op on dly pd meta vdd 0 tamis_det

.ic v(q)=0 v(meta)=0

.control
save v(clk) v(q) v(op) v(on)
set centre = 0
set span = 8m
set steps = 11
foreach level 500 280 170 120 92 79 56
  let common = $level / 1000
  alterparam cm = $&common

  * bisect the threshold; plots change with every run, so the bounds are variables
  let bound = $centre - $span
  set low = $&bound
  set first_low = $&bound
  let bound = $centre + $span
  set high = $&bound
  set first_high = $&bound
  repeat $steps
    let middle = ($low + $high) / 2
    set middle = $&middle
    alterparam vd = $middle
    reset
    tran 100p 26n
    meas tran vop find v(op) at=25n
    meas tran von find v(on) at=25n
    if vop > von
      set high = $middle
    else
      set low = $middle
    end
  end
  let vt = ($low + $high) / 2
  set centre = $&vt
  set span = 1m
  set steps = 8
  if vt - $first_low < 0.05m
    echo "error: threshold below the search range at $level mV common mode"
  end
  if $first_high - vt < 0.05m
    echo "error: threshold above the search range at $level mV common mode"
  end
  let vt_mv = vt * 1e3
  echo "vth_cm{$level}_mv = $&vt_mv"

  * decision time above the threshold at the armed common modes
  if $level >= 92
    foreach over 10 1 0.1
      let trial = $centre + $over * 1m
      alterparam vd = $&trial
      reset
      tran 50p 45n
      meas tran vtop max v(clk)
      let half = vtop / 2
      let tclk = -1
      let tq = -1
      meas tran tclk when v(clk)=$&half rise=1
      meas tran tq when v(q)=$&half rise=1
      let tdec = (tq - tclk) * 1e9
      if tq < 0
        echo "error: no decision at $over mV above the threshold at $level mV common mode"
      end
      if $over = 10
        echo "tdec_cm{$level}_od10_ns = $&tdec"
      end
      if $over = 1
        echo "tdec_cm{$level}_od1_ns = $&tdec"
      end
      if $over = 0.1
        echo "tdec_cm{$level}_od01_ns = $&tdec"
      end
    end
  end
end
.endc
.end
