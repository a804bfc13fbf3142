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

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(smp) v(vdd) v(vref) v(vcm) i(vvdd) i(vvref) i(vvcm)
tran 0.2n 5.2u uic
wrdata power.txt v(smp) v(vdd) v(vref) v(vcm) i(vvdd) i(vvref) i(vvcm)
.endc
.end
