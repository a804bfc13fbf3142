Bridge-node range over an over-range conversion
.option method=gear reltol=1e-4
.include $ROOT/spice/tamis_adc.spice
.include $ROOT/spice/tamis_wires.spice

* supplies, references and bias
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vref vref 0 1.0
vcm vcm 0 0.5
iibp vdd ibiasp 1u
iibn vdd ibiasn 1u

* +0.95 V into one converter and -0.95 V into the other, through 1 kOhm
vhigh high 0 0.975
vlow low 0 0.025
rposp high posp 1k
rposn low posn 1k
rnegp low negp 1k
rnegn high negn 1k

* controls through kit buffers: SMP rises at 30 ns and falls at 156 ns, the comparator stays
* in reset; the first 30 ns charge the boot capacitors, which start empty under uic
.subckt control_edge out vddd rise=0 fall=1
vctl ctl 0 pwl(0 0 {rise} 0 {rise+1n} {vddd} {fall} {vddd} {fall+1n} 0)
rctl ctl ctlr 1k
xbuf out ctlr vddd 0 sg13g2_buf_1
.ends
xsmp smp vddd control_edge rise=30n fall=156n
vidle idle 0 0

* An over-range input takes every decision to its own side, so capacitor i of that side
* is grounded on the falling clock edge after decision i, 62.5 ns apart from 218.75 ns.
xd0 d0 vddd control_edge rise=218.75n fall=2u
xd1 d1 vddd control_edge rise=281.25n fall=2u
xd2 d2 vddd control_edge rise=343.75n fall=2u
xd3 d3 vddd control_edge rise=406.25n fall=2u
xd4 d4 vddd control_edge rise=468.75n fall=2u
xd5 d5 vddd control_edge rise=531.25n fall=2u
xd6 d6 vddd control_edge rise=593.75n fall=2u
xd7 d7 vddd control_edge rise=656.25n fall=2u
xd8 d8 vddd control_edge rise=718.75n fall=2u
xd9 d9 vddd control_edge rise=781.25n fall=2u

* converters, positive and negative; each also takes its own side's dither unit down with
* the last step, the lowest that its bridge node can go while estimating
xpos posp posn vref vcm ibiasp smp idle idle idle idle idle idle idle
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ idle idle idle idle idle idle idle idle idle idle
+ idle d9 idle qpos metapos vdd 0 tamis_adc
xneg negp negn vref vcm ibiasn smp idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ idle idle d9 qneg metaneg vdd 0 tamis_adc

.control
save v(xpos.xp) v(xpos.xn) v(xneg.xp) v(xneg.xn) v(smp) v(vddd)
tran 0.5n 900n uic

* lowest bridge node after sampling, both converters, from the fall of SMP past the start-up
* edge that uic can give its buffer
let half = v(vddd)[0] / 2
meas tran thold when v(smp)=half fall=1 td=100n
meas tran xp_pos min v(xpos.xp) from=thold to=900n
meas tran xn_neg min v(xneg.xn) from=thold to=900n
meas tran xp_reset find v(xpos.xp) at=thold
let xmin = xp_pos
if xn_neg < xmin
  let xmin = xn_neg
end
echo "x_reset_v = $&xp_reset"
echo "x_min_pos_v = $&xp_pos"
echo "x_min_neg_v = $&xn_neg"
echo "x_min_v = $&xmin"
.endc
.end
