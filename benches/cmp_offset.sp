cmp_offset: comparator offset of one mismatch sample

* One clock cycle a trial: reset with the trial input applied, evaluate, and read
* op against on once the decision has settled. Reading op and on rather than q
* avoids the SR latch's start-up state. A bisection bounded to 13 steps over
* +-50 mV finds the input where the decision flips, to within 15 uV. The same
* sample is searched at the last bit's common mode and at d0's, and the shift
* between the two is spent out of the redundancy of every decision in between.
* A sample whose offset lies outside the search range prints no figure, so it
* fails. op and on are read 9 ns after the clock edge, well after the last step's 15 uV
* input has decided: a sample at tt_1v20_27 searched with trials of 30 ns gave the same
* offsets to the last digit.

.param cm=0.056 vd=0
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* one evaluation, 2 ns after the operating point, which already holds the comparator in reset
vck ck0 0 pulse(0 {vddd} 2n 100p 100p 31.15n 62.5n)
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

xcmp inp inn clk q qb op on vdd 0 tamis_cmp
xbq qo q vddd 0 sg13g2_buf_1
xbqb qbo qb vddd 0 sg13g2_buf_1
vdly dly 0 0
vpd pd 0 0
xdet op on dly pd meta vdd 0 tamis_det

* Start the SR latch and the detector as after a low decision. Left free, the operating point
* can leave the latch at its metastable midpoint, and its later flip kicks op and on during a
* trial.
.ic v(q)=0 v(meta)=0

.control
save v(op) v(on)
set failed = 0
foreach level 0.056 0.5
  alterparam cm = $level
  set low = -50m
  set high = 50m
  repeat 13
    let middle = ($low + $high) / 2
    alterparam vd = $&middle
    reset
    tran 20p 12n
    meas tran vop find v(op) at=11n
    meas tran von find v(on) at=11n
    if vop > von
      set high = $&middle
    else
      set low = $&middle
    end
  end
  let vos = ($low + $high) / 2 * 1e3
  if abs(vos) < 49.9
    if $level = 0.056
      set vos_last = $&vos
      echo "vos_mv = $&vos"
    else
      set vos_first = $&vos
      echo "vos_d0_mv = $&vos"
    end
  else
    echo "offset outside the search range at $level V common mode"
    set failed = 1
  end
end

* shift from the last bit to d0
if $failed = 0
  let shift = $vos_first - $vos_last
  echo "vos_shift_mv = $&shift"
end
.endc
.end
