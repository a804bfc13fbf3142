Sampling switch hold leakage as a differential residue error
.option method=gear reltol=1e-5 vntol=1e-9
.param cwtop=2f cwx=0.5f

* top plates, bridge nodes and bottom plates of both sides as in the assembly
.subckt leak_front vinp vinn smp swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 tp tn vref vcm vdd
xswp vinp tp smp vdd 0 tamis_sw
xswn vinn tn smp vdd 0 tamis_sw
xrsp vref xp smp vdd 0 tamis_rst
xrsn vref xn smp vdd 0 tamis_rst
xcdp tp xp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 tamis_cdac
xcdn tn xn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 tamis_cdac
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

* full-scale input of either sign, 0.945 V and 0.055 V through 1 kOhm
vhigh high 0 0.945
vlow low 0 0.055
rposp high posp 1k
rposn low posn 1k
rnegp low negp 1k
rnegn high negn 1k
rrefposp high refposp 1k
rrefposn low refposn 1k
rrefnegp low refnegp 1k
rrefnegn high refnegn 1k

* SMP falls at 50 ns, one kit buffer for each copy
vsmp smpc 0 pwl(0 {vddd} 49.5n {vddd} 50.5n 0)
rsmp smpc smpr 1k
xbufpos smppos smpr vddd 0 sg13g2_buf_1
xbufneg smpneg smpr vddd 0 sg13g2_buf_1
xbufrefpos smprefpos smpr vddd 0 sg13g2_buf_1
xbufrefneg smprefneg smpr vddd 0 sg13g2_buf_1

* A full-scale input takes every decision to its side, so capacitor i is grounded on the
* falling clock edge after decision i, 62.5 ns apart from 112.5 ns. The reference copies
* ground them all at 52 ns, before leakage has acted.
.subckt plate_drive out vddd start=0
vctl ctl 0 pwl(0 0 {start} 0 {start+1n} {vddd})
rctl ctl ctlr 1k
xbuf out ctlr vddd 0 sg13g2_buf_1
.ends
xhi0 hi0 vddd plate_drive start=112n
xhi1 hi1 vddd plate_drive start=174.5n
xhi2 hi2 vddd plate_drive start=237n
xhi3 hi3 vddd plate_drive start=299.5n
xhi4 hi4 vddd plate_drive start=362n
xhi5 hi5 vddd plate_drive start=424.5n
xhi6 hi6 vddd plate_drive start=487n
xhi7 hi7 vddd plate_drive start=549.5n
xhi8 hi8 vddd plate_drive start=612n
xhi9 hi9 vddd plate_drive start=674.5n
xfast fast vddd plate_drive start=51.5n
vhold hold 0 0

* converters: positive, negative and their references
xpos posp posn smppos hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ hold hold hold hold hold hold hold hold hold hold tppos tnpos vref vcm vdd leak_front
xneg negp negn smpneg hold hold hold hold hold hold hold hold hold hold
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 tpneg tnneg vref vcm vdd leak_front
xrefpos refposp refposn smprefpos fast fast fast fast fast fast fast fast fast fast
+ hold hold hold hold hold hold hold hold hold hold tprefpos tnrefpos vref vcm vdd leak_front
xrefneg refnegp refnegn smprefneg hold hold hold hold hold hold hold hold hold hold
+ fast fast fast fast fast fast fast fast fast fast tprefneg tnrefneg vref vcm vdd leak_front

.control
save v(tppos) v(tnpos) v(tpneg) v(tnneg) v(tprefpos) v(tnrefpos) v(tprefneg) v(tnrefneg) v(smppos) v(vddd)
tran 0.5n 900n
let dpos = v(tppos) - v(tnpos)
let dneg = v(tpneg) - v(tnneg)
let drefpos = v(tprefpos) - v(tnrefpos)
let drefneg = v(tprefneg) - v(tnrefneg)

* hold starts where SMP crosses half its swing
* The hold runs to the next sampling phase, 843.75 ns, which is longer than the 687.5 ns to the
* end of d10, so the figure errs on the high side.
let half = v(vddd)[0] / 2
meas tran thold when v(smppos)=half fall=1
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
let vdiff_end_mv = vpos_end * 1e3
echo "hold_ns = $&hold_ns"
echo "vdiff_end_mv = $&vdiff_end_mv"
echo "residue_pos_lsb = $&residue_pos"
echo "residue_neg_lsb = $&residue_neg"
echo "residue_lsb = $&residue"
.endc
.end
