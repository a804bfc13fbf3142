TAMIS analog power at 1 MS/s
.include $ROOT/benches/harness.inc
.include $ROOT/spice/tamis_adc.spice
.include $ROOT/spice/tamis_wires.spice
.include $ROOT/spice/tamis_logic.spice

.param cal=0 tg0=0 tg1=0 tg2=0 td0=0 td1=0 td2=0 td3=0 td4=0
vpd pd_req 0 0
iib vdd ibias 1u

* a static input of +0.23 V, off any major transition
vsp srcp 0 0.615
vsn srcn 0 0.385

* replicas of the comparator, the delay and the detector for the power breakdown, each on its
* own supply and clocked from CLKC through a kit buffer of their own, so that the converter's
* own clock load stays as it was
vvcmpr vcmpr 0 {vdd}
vvdlyr vdlyr 0 {vdd}
vvdetr vdetr 0 {vdd}
xckr clkcr clkc vddd 0 sg13g2_buf_4
vipr ipr 0 0.2025
vinr inr 0 0.1975
xcmpr ipr inr clkcr qr qbr opr onr vcmpr 0 tamis_cmp
xbqr qor qr vddd 0 sg13g2_buf_1
iibr vdlyr ibiasr 1u
xdlyr clkcr dlyr ibiasr 0 0 0 0 0 0 pd vdlyr 0 tamis_dly
xdetr opr onr dlyr pd metar vdetr 0 tamis_det

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(smp) v(vdd) v(vref) v(vcm) i(vvdd) i(vvref) i(vvcm) v(vcmpr) v(vdlyr) v(vdetr) i(vvcmpr) i(vvdlyr) i(vvdetr)
* XSPICE devices make ngspice lower trtol to 1; 2 keeps the codes of a run with 0.25 ns steps
* (see the design notes, 'The whole-converter transients took half of CI')
set xtrtol=2
tran 1n 5.2u uic
wrdata power.txt v(smp) v(vdd) v(vref) v(vcm) i(vvdd) i(vvref) i(vvcm) v(vcmpr) v(vdlyr) v(vdetr) i(vvcmpr) i(vvdlyr) i(vvdetr)
.endc
.end
