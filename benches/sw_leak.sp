Sampling switch hold leakage as a differential residue error
.option method=gear reltol=1e-5 vntol=1e-9
.param cwtop=2f cwx=0.5f

* top plates, bridge nodes and bottom plates of both sides as in the assembly
.subckt leak_front vinp vinn smp swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 tp tn vref vcm vdd
xswp vinp tp smp vcm vdd 0 tamis_sw
xswn vinn tn smp vcm vdd 0 tamis_sw
xrsp vref xp smp vdd 0 tamis_rst
xrsn vref xn smp vdd 0 tamis_rst
xrmp vref bpm smp vdd 0 tamis_rst
xrmn vref bnm smp vdd 0 tamis_rst
xcdp tp xp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd bpm tamis_cdac
xcdn tn xn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd bnm tamis_cdac
xdp0 swp0 bp0 vref vdd 0 tamis_drv
xdp1 swp1 bp1 vref vdd 0 tamis_drv
xdp2 swp2 bp2 vref vdd 0 tamis_drv
xdp3 swp3 bp3 vref vdd 0 tamis_drv
xdp4 swp4 bp4 vref vdd 0 tamis_drv
xdp5 swp5 bp5 vref vdd 0 tamis_drv
xdp6 swp6 bp6 vref vdd 0 tamis_drv
xdp7 swp7 bp7 vref vdd 0 tamis_drv
xdp8 swp8 bp8 vref vdd 0 tamis_drv
xdp9 swp9 bp9 vcm vdd 0 tamis_drvcm
xdn0 swn0 bn0 vref vdd 0 tamis_drv
xdn1 swn1 bn1 vref vdd 0 tamis_drv
xdn2 swn2 bn2 vref vdd 0 tamis_drv
xdn3 swn3 bn3 vref vdd 0 tamis_drv
xdn4 swn4 bn4 vref vdd 0 tamis_drv
xdn5 swn5 bn5 vref vdd 0 tamis_drv
xdn6 swn6 bn6 vref vdd 0 tamis_drv
xdn7 swn7 bn7 vref vdd 0 tamis_drv
xdn8 swn8 bn8 vref vdd 0 tamis_drv
xdn9 swn9 bn9 vcm vdd 0 tamis_drvcm
xddp 0 bpd vcm vdd 0 tamis_drvcm
xddn 0 bnd vcm vdd 0 tamis_drvcm
xcmp tp tn 0 q qb op on vdd 0 tamis_cmp
cwtp tp 0 {cwtop}
cwtn tn 0 {cwtop}
cwxp xp 0 {cwx}
cwxn xn 0 {cwx}
.ends

* supplies and references
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vref vref 0 1.0
vcm vcm 0 0.5

* input of either sign through 1 kOhm, differential vdiff about VCM
* The plates of an over-range input end apart and leak less, so the inputs stay inside the
* range at every corner, with room for the switch's charge injection.
.param vdiff=0.75
vhigh high 0 {0.5 + vdiff / 2}
vlow low 0 {0.5 - vdiff / 2}
rposp high posp 1k
rposn low posn 1k
rnegp low negp 1k
rnegn high negn 1k
rrefposp high refposp 1k
rrefposn low refposn 1k
rrefnegp low refnegp 1k
rrefnegn high refnegn 1k

* SMP rises at 15 ns and falls at 50 ns, one kit buffer for each copy
* The first 15 ns are a hold, so the boot capacitors are charged before the sample. The top
* plates float while the switches are open, so the runs start from uic.
vsmp smpc 0 pwl(0 0 15n 0 16n {vddd} 49.5n {vddd} 50.5n 0)
rsmp smpc smpr 1k
xbufpos smppos smpr vddd 0 sg13g2_buf_1
xbufneg smpneg smpr vddd 0 sg13g2_buf_1
xbufrefpos smprefpos smpr vddd 0 sg13g2_buf_1
xbufrefneg smprefneg smpr vddd 0 sg13g2_buf_1

* Capacitor i is grounded on the falling clock edge after decision i, 62.5 ns apart from
* 112.5 ns, on the side that decision finds higher. A first short run reads the sampled
* differential, which the switch's charge injection moves away from the source, and the
* decisions are taken on it with the nominal steps, so the plates meet as in a conversion.
* The reference copies ground the same capacitors at 52 ns, before leakage has acted.
.subckt plate_drive out vddd start=0
vctl ctl 0 pwl(0 0 {start} 0 {start+1n} {vddd})
rctl ctl ctlr 1k
xbuf out ctlr vddd 0 sg13g2_buf_1
.ends
.param tp0=2u tn0=2u fp0=2u fn0=2u tp1=2u tn1=2u fp1=2u fn1=2u tp2=2u tn2=2u fp2=2u fn2=2u tp3=2u tn3=2u fp3=2u fn3=2u tp4=2u tn4=2u fp4=2u fn4=2u tp5=2u tn5=2u fp5=2u fn5=2u tp6=2u tn6=2u fp6=2u fn6=2u tp7=2u tn7=2u fp7=2u fn7=2u tp8=2u tn8=2u fp8=2u fn8=2u tp9=2u tn9=2u fp9=2u fn9=2u
xdp0 dp0 vddd plate_drive start={tp0}
xdn0 dn0 vddd plate_drive start={tn0}
xfp0 fp0 vddd plate_drive start={fp0}
xfn0 fn0 vddd plate_drive start={fn0}
xdp1 dp1 vddd plate_drive start={tp1}
xdn1 dn1 vddd plate_drive start={tn1}
xfp1 fp1 vddd plate_drive start={fp1}
xfn1 fn1 vddd plate_drive start={fn1}
xdp2 dp2 vddd plate_drive start={tp2}
xdn2 dn2 vddd plate_drive start={tn2}
xfp2 fp2 vddd plate_drive start={fp2}
xfn2 fn2 vddd plate_drive start={fn2}
xdp3 dp3 vddd plate_drive start={tp3}
xdn3 dn3 vddd plate_drive start={tn3}
xfp3 fp3 vddd plate_drive start={fp3}
xfn3 fn3 vddd plate_drive start={fn3}
xdp4 dp4 vddd plate_drive start={tp4}
xdn4 dn4 vddd plate_drive start={tn4}
xfp4 fp4 vddd plate_drive start={fp4}
xfn4 fn4 vddd plate_drive start={fn4}
xdp5 dp5 vddd plate_drive start={tp5}
xdn5 dn5 vddd plate_drive start={tn5}
xfp5 fp5 vddd plate_drive start={fp5}
xfn5 fn5 vddd plate_drive start={fn5}
xdp6 dp6 vddd plate_drive start={tp6}
xdn6 dn6 vddd plate_drive start={tn6}
xfp6 fp6 vddd plate_drive start={fp6}
xfn6 fn6 vddd plate_drive start={fn6}
xdp7 dp7 vddd plate_drive start={tp7}
xdn7 dn7 vddd plate_drive start={tn7}
xfp7 fp7 vddd plate_drive start={fp7}
xfn7 fn7 vddd plate_drive start={fn7}
xdp8 dp8 vddd plate_drive start={tp8}
xdn8 dn8 vddd plate_drive start={tn8}
xfp8 fp8 vddd plate_drive start={fp8}
xfn8 fn8 vddd plate_drive start={fn8}
xdp9 dp9 vddd plate_drive start={tp9}
xdn9 dn9 vddd plate_drive start={tn9}
xfp9 fp9 vddd plate_drive start={fp9}
xfn9 fn9 vddd plate_drive start={fn9}

* converters: positive, negative (mirrored, so its decisions are the complements) and references
xpos posp posn smppos dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 tppos tnpos vref vcm vdd leak_front
xneg negp negn smpneg dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 tpneg tnneg vref vcm vdd leak_front
xrefpos refposp refposn smprefpos fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fp9
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 tprefpos tnrefpos vref vcm vdd leak_front
xrefneg refnegp refnegn smprefneg fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9
+ fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fp9 tprefneg tnrefneg vref vcm vdd leak_front

.control
save v(tppos) v(tnpos) v(tpneg) v(tnneg) v(tprefpos) v(tnrefpos) v(tprefneg) v(tnrefneg) v(smppos) v(vddd)
set worst = 0

* differential inputs, in mV
foreach input 300 600 750 880
  let vd = $input / 1000
  alterparam vdiff = $&vd
  foreach side tp tn fp fn
    foreach bit 0 1 2 3 4 5 6 7 8 9
      alterparam $side$bit = 2u
    end
  end

  * sampled differential and the corner's d0 step, then the decisions on it
  alterparam fp0 = 51.5n
  reset
  tran 0.5n 110n uic
  let dsampled = v(tppos) - v(tnpos)
  let dstep = v(tppos) - v(tnpos) - v(tprefpos) + v(tnrefpos)
  meas tran vsampled find dsampled at=100n
  meas tran vstep find dstep at=100n
  let scale = vstep / 442m
  let residue = vsampled
  alterparam fp0 = 2u
  if residue > 0
    alterparam tp0 = 112.0n
    alterparam fp0 = 51.5n
    let residue = residue - 442m * scale
  else
    alterparam tn0 = 112.0n
    alterparam fn0 = 51.5n
    let residue = residue + 442m * scale
  end
  if residue > 0
    alterparam tp1 = 174.5n
    alterparam fp1 = 51.5n
    let residue = residue - 221m * scale
  else
    alterparam tn1 = 174.5n
    alterparam fn1 = 51.5n
    let residue = residue + 221m * scale
  end
  if residue > 0
    alterparam tp2 = 237.0n
    alterparam fp2 = 51.5n
    let residue = residue - 110.6m * scale
  else
    alterparam tn2 = 237.0n
    alterparam fn2 = 51.5n
    let residue = residue + 110.6m * scale
  end
  if residue > 0
    alterparam tp3 = 299.5n
    alterparam fp3 = 51.5n
    let residue = residue - 55.3m * scale
  else
    alterparam tn3 = 299.5n
    alterparam fn3 = 51.5n
    let residue = residue + 55.3m * scale
  end
  if residue > 0
    alterparam tp4 = 362.0n
    alterparam fp4 = 51.5n
    let residue = residue - 27.7m * scale
  else
    alterparam tn4 = 362.0n
    alterparam fn4 = 51.5n
    let residue = residue + 27.7m * scale
  end
  if residue > 0
    alterparam tp5 = 424.5n
    alterparam fp5 = 51.5n
    let residue = residue - 23.6m * scale
  else
    alterparam tn5 = 424.5n
    alterparam fn5 = 51.5n
    let residue = residue + 23.6m * scale
  end
  if residue > 0
    alterparam tp6 = 487.0n
    alterparam fp6 = 51.5n
    let residue = residue - 11.8m * scale
  else
    alterparam tn6 = 487.0n
    alterparam fn6 = 51.5n
    let residue = residue + 11.8m * scale
  end
  if residue > 0
    alterparam tp7 = 549.5n
    alterparam fp7 = 51.5n
    let residue = residue - 5.9m * scale
  else
    alterparam tn7 = 549.5n
    alterparam fn7 = 51.5n
    let residue = residue + 5.9m * scale
  end
  if residue > 0
    alterparam tp8 = 612.0n
    alterparam fp8 = 51.5n
    let residue = residue - 2.94m * scale
  else
    alterparam tn8 = 612.0n
    alterparam fn8 = 51.5n
    let residue = residue + 2.94m * scale
  end
  if residue > 0
    alterparam tp9 = 674.5n
    alterparam fp9 = 51.5n
    let residue = residue - 1.47m * scale
  else
    alterparam tn9 = 674.5n
    alterparam fn9 = 51.5n
    let residue = residue + 1.47m * scale
  end
  let vsampled_mv = vsampled * 1e3
  let vfinal_mv = residue * 1e3
  echo "vsampled_mv_$input = $&vsampled_mv"
  echo "vresidue_mv_$input = $&vfinal_mv"
  reset

  * hold with the decisions
  tran 0.5n 900n uic
  let dpos = v(tppos) - v(tnpos)
  let dneg = v(tpneg) - v(tnneg)
  let drefpos = v(tprefpos) - v(tnrefpos)
  let drefneg = v(tprefneg) - v(tnrefneg)

  * hold starts where SMP crosses half its swing, after the start-up edge of uic
  * The hold runs to the next sampling phase, 843.75 ns, which is longer than the 687.5 ns to the
  * end of d10, so the figure errs on the high side.
  let half = v(vddd)[0] / 2
  meas tran thold when v(smppos)=half fall=1 td=30n
  let tend = thold + 843.75n

  * differential top plates at the end of the hold
  meas tran vpos_end find dpos at=tend
  meas tran vneg_end find dneg at=tend

  * references settled, extrapolated back to 52 ns at their own drift
  meas tran vrefpos_a find drefpos at=82n
  meas tran vrefpos_b find drefpos at=112n
  meas tran vrefneg_a find drefneg at=82n
  meas tran vrefneg_b find drefneg at=112n
  let vrefpos = 2 * vrefpos_a - vrefpos_b
  let vrefneg = 2 * vrefneg_a - vrefneg_b

  * residue error in internal LSB, the larger sign
  let lsb = 1.47m
  let residue_pos = (vpos_end - vrefpos) / lsb
  let residue_neg = (vneg_end - vrefneg) / lsb
  let residue = abs(residue_pos)
  if abs(residue_neg) > residue
    let residue = abs(residue_neg)
  end
  let hold_ns = (tend - thold) * 1e9
  echo "residue_pos_lsb_$input = $&residue_pos"
  echo "residue_neg_lsb_$input = $&residue_neg"
  echo "residue_lsb_$input = $&residue"
  if residue > $worst
    set worst = "$&residue"
  end
end
echo "hold_ns = $&hold_ns"
echo "residue_lsb = $worst"
.endc
.end
