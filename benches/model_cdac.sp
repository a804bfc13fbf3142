model_cdac: both split arrays with the comparator between them, steps and sampled levels

* Both sides sample 0.5 V, and then capacitors fall one at a time as in a conversion of an
* input just above zero (P's b0, then N's b1 to b9 and N's dither unit) or just below it
* (N's b0, then P's b1 to b9 and P's dither unit), every 60 ns from 250 ns, with the
* comparator in reset between them. Each step is read on both top plates, which float as
* they do in the converter, so the coupling through the comparator's inputs and any
* difference between its two inputs reach the steps. The dither units fall from VCM, as their
* tamis_drvcm drivers take them in the converter. Short runs at other inputs give the level
* that each side holds after its switch opens. Against a step of 0.1 ns and reltol of 1e-6,
* the 0.5 ns and 1e-5 below move no step by more than 3 uV and no held level by more than
* 21 uV at tt_1v20_27, and take a quarter of the time.

* The runs start from zero with uic and hold first: at ff_1v32_85 the operating point with the
* switches open fails even with a shunt on every node, and the hold charges the boot capacitors.
.option reltol=1e-5 vntol=1e-9 method=gear
.param cwtop=2f cwx=0.5f vinp=0.5 vinn=0.5
.param tp0=2u tp1=2u tp2=2u tp3=2u tp4=2u tp5=2u tp6=2u tp7=2u tp8=2u tp9=2u tpd=2u
.param tn0=2u tn1=2u tn2=2u tn3=2u tn4=2u tn5=2u tn6=2u tn7=2u tn8=2u tn9=2u tnd=2u qp=2u qn=2u

* supplies and references
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vref vref 0 1.0
vcm vcm 0 0.5

* inputs through 1 kOhm, sampled from 50 ns to 187 ns
* Open for the first 50 ns to charge the boot capacitors before the sample.
vip ip 0 {vinp}
vin in 0 {vinn}
rip ip ips 1k
rin in ins 1k
vsmp smpc 0 pwl(0 0 50n 0 51n {vddd} 187n {vddd} 188n 0)
rsmp smpc smpr 1k
xbufsmp smp smpr vddd 0 sg13g2_buf_1
xswp ips tp smp vcm vdd 0 tamis_sw
xswn ins tn smp vcm vdd 0 tamis_sw
xrsp vref xp smp vdd 0 tamis_rst
xrsn vref xn smp vdd 0 tamis_rst
xrmp vref bpm smp vdd 0 tamis_rst
xrmn vref bnm smp vdd 0 tamis_rst

* arrays, comparator held in reset with its loads, wire estimates
xcdp tp xp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd bpm tamis_cdac
xcdn tn xn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd bnm tamis_cdac
vclkc clkc 0 0
xcmp tp tn clkc q qb op on vdd 0 tamis_cmp
xbq qo q vddd 0 sg13g2_buf_1
xbqb qbo qb vddd 0 sg13g2_buf_1
vdly dly 0 0
vpd pd 0 0
xdet op on dly pd meta vdd 0 tamis_det
cwtp tp 0 {cwtop}
cwtn tn 0 {cwtop}
cwxp xp 0 {cwx}
cwxn xn 0 {cwx}

* one bottom-plate driver from VREF or from VCM, its control rising at start
.subckt model_plate out vref vddd vdd start=2u
vctl ctl 0 pwl(0 0 {start} 0 {start+1n} {vddd})
rctl ctl ctlr 1k
xbuf sw ctlr vddd 0 sg13g2_buf_1
xdrv sw out vref vdd 0 tamis_drv
.ends
.subckt model_platecm out vcm vddd vdd start=2u
vctl ctl 0 pwl(0 0 {start} 0 {start+1n} {vddd})
rctl ctl ctlr 1k
xbuf sw ctlr vddd 0 sg13g2_buf_1
xdrv sw out vcm vdd 0 tamis_drvcm
.ends
xpp0 bp0 vref vddd vdd model_plate start={tp0}
xpp1 bp1 vref vddd vdd model_plate start={tp1}
xpp2 bp2 vref vddd vdd model_plate start={tp2}
xpp3 bp3 vref vddd vdd model_plate start={tp3}
xpp4 bp4 vref vddd vdd model_plate start={tp4}
xpp5 bp5 vref vddd vdd model_plate start={tp5}
xpp6 bp6 vref vddd vdd model_plate start={tp6}
xpp7 bp7 vref vddd vdd model_plate start={tp7}
xpp8 bp8 vref vddd vdd model_plate start={tp8}
xpp9 bp9 vcm vddd vdd model_platecm start={tp9}
xppd bpd vcm vddd vdd model_platecm start={tpd}
xpn0 bn0 vref vddd vdd model_plate start={tn0}
xpn1 bn1 vref vddd vdd model_plate start={tn1}
xpn2 bn2 vref vddd vdd model_plate start={tn2}
xpn3 bn3 vref vddd vdd model_plate start={tn3}
xpn4 bn4 vref vddd vdd model_plate start={tn4}
xpn5 bn5 vref vddd vdd model_plate start={tn5}
xpn6 bn6 vref vddd vdd model_plate start={tn6}
xpn7 bn7 vref vddd vdd model_plate start={tn7}
xpn8 bn8 vref vddd vdd model_plate start={tn8}
xpn9 bn9 vcm vddd vdd model_platecm start={tn9}
xpnd bnd vcm vddd vdd model_platecm start={tnd}

* known charge into one top plate at the end, for its capacitance
iqp 0 tp pulse(0 10u {qp} 10p 10p 1n 10u)
iqn 0 tn pulse(0 10u {qn} 10p 10p 1n 10u)

.control
save v(tp) v(tn)

* levels held after sampling, P from 0.1 to 0.9 V with N opposite
foreach level 100 300 700 900
  let here = $level / 1000
  set here = $&here
  let other = 1 - here
  set other = $&other
  let opposite = 1000 - $level
  set opposite = $&opposite
  alterparam vinp = $here
  alterparam vinn = $other
  reset
  tran 0.1n 230n uic
  meas tran vheldp find v(tp) at=229n
  meas tran vheldn find v(tn) at=229n
  let heldp = (vheldp - $here) * 1e3
  let heldn = (vheldn - $other) * 1e3
  echo "heldp_{$level}_mv = $&heldp"
  echo "heldn_{$opposite}_mv = $&heldn"
end
alterparam vinp = 0.5
alterparam vinn = 0.5

* input just above zero: P's b0, then N's b1 to b9 and its dither unit; P's capacitance
alterparam tp0 = 250n
alterparam tn1 = 310n
alterparam tn2 = 370n
alterparam tn3 = 430n
alterparam tn4 = 490n
alterparam tn5 = 550n
alterparam tn6 = 610n
alterparam tn7 = 670n
alterparam tn8 = 730n
alterparam tn9 = 790n
alterparam tnd = 850n
alterparam qp = 920n
reset
tran 0.5n 960n uic
meas tran vp_a find v(tp) at=229n
meas tran vn_a find v(tn) at=229n
let heldp = (vp_a - 0.5) * 1e3
let heldn = (vn_a - 0.5) * 1e3
echo "heldp_500_mv = $&heldp"
echo "heldn_500_mv = $&heldn"
foreach index 0 1 2 3 4 5 6 7 8 9 10
  let centre = 249n + 60n * $index
  let before = centre - 20n
  let after = centre + 20n
  meas tran pa find v(tp) at=$&before
  meas tran pb find v(tp) at=$&centre
  meas tran pc find v(tp) at=$&after
  meas tran na find v(tn) at=$&before
  meas tran nb find v(tn) at=$&centre
  meas tran nc find v(tn) at=$&after
  let fallp = (2 * pb - pa - pc) * 1e3
  let falln = (2 * nb - na - nc) * 1e3
  if $index = 0
    echo "stepp0_mv = $&fallp"
    echo "crossp0_mv = $&falln"
  end
  if $index > 0
    if $index < 10
      echo "stepn{$index}_mv = $&falln"
      echo "crossn{$index}_mv = $&fallp"
    else
      echo "stepnd_mv = $&falln"
      echo "crossnd_mv = $&fallp"
    end
  end
end
meas tran qa find v(tp) at=899n
meas tran qb find v(tp) at=919n
meas tran qc find v(tp) at=939n
let ctop = 10u * 1.01n / (qc - 2 * qb + qa) * 1e15
echo "ctopp_ff = $&ctop"

* input just below zero: N's b0, then P's b1 to b9 and its dither unit; N's capacitance
alterparam tp0 = 2u
alterparam tn1 = 2u
alterparam tn2 = 2u
alterparam tn3 = 2u
alterparam tn4 = 2u
alterparam tn5 = 2u
alterparam tn6 = 2u
alterparam tn7 = 2u
alterparam tn8 = 2u
alterparam tn9 = 2u
alterparam tnd = 2u
alterparam qp = 2u
alterparam tn0 = 250n
alterparam tp1 = 310n
alterparam tp2 = 370n
alterparam tp3 = 430n
alterparam tp4 = 490n
alterparam tp5 = 550n
alterparam tp6 = 610n
alterparam tp7 = 670n
alterparam tp8 = 730n
alterparam tp9 = 790n
alterparam tpd = 850n
alterparam qn = 920n
reset
tran 0.5n 960n uic
foreach index 0 1 2 3 4 5 6 7 8 9 10
  let centre = 249n + 60n * $index
  let before = centre - 20n
  let after = centre + 20n
  meas tran pa find v(tp) at=$&before
  meas tran pb find v(tp) at=$&centre
  meas tran pc find v(tp) at=$&after
  meas tran na find v(tn) at=$&before
  meas tran nb find v(tn) at=$&centre
  meas tran nc find v(tn) at=$&after
  let fallp = (2 * pb - pa - pc) * 1e3
  let falln = (2 * nb - na - nc) * 1e3
  if $index = 0
    echo "stepn0_mv = $&falln"
    echo "crossn0_mv = $&fallp"
  end
  if $index > 0
    if $index < 10
      echo "stepp{$index}_mv = $&fallp"
      echo "crossp{$index}_mv = $&falln"
    else
      echo "steppd_mv = $&fallp"
      echo "crosspd_mv = $&falln"
    end
  end
end
meas tran qa find v(tn) at=899n
meas tran qb find v(tn) at=919n
meas tran qc find v(tn) at=939n
let ctop = 10u * 1.01n / (qc - 2 * qb + qa) * 1e15
echo "ctopn_ff = $&ctop"
.endc
.end
