TAMIS analog current in power-down
.include $ROOT/benches/harness.inc
.include $ROOT/spice/tamis_adc.spice
.include $ROOT/spice/tamis_wires.spice
.include $ROOT/spice/tamis_logic.spice

.param cal=0 tg0=0 tg1=0 tg2=0 td0=0 td1=0 td2=0 td3=0 td4=0

* power-down requested from reset on, with the host's bias off
vpd pd_req 0 {vddd}
iib vdd ibias 0
vsp srcp 0 0.7
vsn srcn 0 0.3

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rst_n) v(pd) v(vdd) v(vref) v(vcm) i(vvdd) i(vvref) i(vvcm)
* XSPICE devices make ngspice lower trtol to 1; 2 keeps the codes of a run with 0.25 ns steps
* (see the design notes, 'The whole-converter transients took half of CI')
set xtrtol=2
tran 0.5n 2.5u uic
wrdata pd.txt v(rst_n) v(pd) v(vdd) v(vref) v(vcm) i(vvdd) i(vvref) i(vvcm)
.endc
.end
