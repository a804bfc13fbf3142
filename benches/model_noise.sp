model_noise: comparator input-referred noise at the last decisions, .noise estimate

* ngspice has no periodic noise analysis, so this is an estimate. The pair is
* biased as in its integration phase (clk high, integration nodes held at vhold,
* op and on held at ground) and .noise gives its input-referred density. That
* density is weighted by sinc^2(pi f T) and integrated, which is the variance of a
* boxcar integration over T. T runs from clk rising to the output common mode
* reaching a quarter of vdd, where regeneration takes over, and is measured in a
* transient at the same common mode with the holds open.

.param cm=0.056 vhold=0.3 rhold=1e12
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* clock starts high, so the .noise bias point is the evaluation state
vck ck0 0 pulse({vddd} 0 5n 100p 100p 31.15n 62.5n)
rck ck0 ck1 50
xckbuf clk ck1 vddd 0 sg13g2_buf_4

* inputs, 1 mV apart for the transient; source resistors kept silent
vip vip 0 dc {cm+0.5m} ac 1
vin vin 0 dc {cm-0.5m}
rip vip inp 1k noisy=0
rin vin inn 1k noisy=0

* about one side's array on each input
xcap inp 0 cap_cmim w=7u l=7u m=1
xcan inn 0 cap_cmim w=7u l=7u m=1
vsense inp inps 0

xcmp inps inn clk q qb op on vdd 0 tamis_cmp
xbq qo q vddd 0 sg13g2_buf_1
xbqb qbo qb vddd 0 sg13g2_buf_1
vdly dly 0 0
vpd pd 0 0
xdet op on dly pd meta vdd 0 tamis_det

* integration-state holds, open (1e12) in the transient
vhxp hxp 0 {vhold}
vhxn hxn 0 {vhold}
rhxp hxp xcmp.xp {rhold} noisy=0
rhxn hxn xcmp.xn {rhold} noisy=0
rhop op 0 {rhold} noisy=0
rhon on 0 {rhold} noisy=0

* differential current into the held nodes, as a voltage
hxp sxp 0 vhxp 1e6
hxn sxn 0 vhxn 1e6

.control
set worst = 0
foreach level 0.079 0.056
  alterparam cm = $level
  alterparam rhold = 1e12
  reset

  * integration time from the transient
  tran 20p 45n
  meas tran vtop max v(vdd)
  let quarter = vtop / 4
  let half = vtop / 2
  let outcm = (v(op) + v(on)) / 2
  meas tran tclk when v(clk)=$&half rise=1
  meas tran tend when outcm=$&quarter rise=1 td=30n
  let tint = tend - tclk
  set tint = $&tint

  * input-referred density in the held state
  alterparam rhold = 1m
  reset
  noise v(sxp,sxn) vip dec 20 1k 100g
  setplot previous
  let f = frequency
  let density = inoise_spectrum
  let n = length(f)
  let x = pi * f * $tint
  let weighted = density * density * (sin(x) / x) * (sin(x) / x)
  let df = f[1,n-1] - f[0,n-2]
  let area = mean((weighted[1,n-1] + weighted[0,n-2]) / 2 * df) * (n - 1)
  let vn = sqrt(area) * 1e3
  let tint_ns = $tint * 1e9
  set vn = $&vn
  set tint_ns = $&tint_ns
  if vn > $worst
    set worst = $&vn
  end

  * input capacitance of inp in the same state
  ac lin 1 10meg 10meg
  let cin = imag(i(vsense) / v(inps)) / (2 * pi * 10e6) * 1e15

  if $level = 0.079
    echo "vn79_mv = $vn"
    echo "tint79_ns = $tint_ns"
  else
    echo "vn56_mv = $vn"
    echo "tint56_ns = $tint_ns"
    echo "cin56_ff = $&cin"
  end
end
echo "vn_mv = $worst"

* input capacitance at the first decision's common mode
alterparam cm = 0.5
alterparam rhold = 1m
reset
ac lin 1 10meg 10meg
let cin = imag(i(vsense) / v(inps)) / (2 * pi * 10e6) * 1e15
echo "cin500_ff = $&cin"
.endc
.end
