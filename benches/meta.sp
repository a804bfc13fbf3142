TAMIS forced metastable decision
.include $ROOT/benches/harness.inc
.include $ROOT/spice/tamis_adc.spice
.include $ROOT/spice/tamis_wires.spice
.include $ROOT/spice/tamis_logic.spice

* estimation on, d0 armed with its Td code for tt_1v20_27
* Code 26 gives Td = 5.21 ns on the drawn delay, 1.5 e-folds before d0's 1 mV decision time of
* 5.57 ns (an e-fold is 0.24 ns), so d0's window is about 4.5 mV or 3 LSB (bench dly_td,
* tt_1v20_27, extracted). The comparator's threshold lies 1.2 mV from zero there, inside it.
.param cal=1 tg0=0 tg1=0 tg2=0 td0=26 td1=0 td2=0 td3=0 td4=0
vpd pd_req 0 0
iib vdd ibias 1u

* the input sits on d0's threshold
vsp srcp 0 0.5
vsn srcn 0 0.5

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(dithp) v(dithn) v(mpos0) v(mpos1) v(mpos2) v(mpos3) v(mval) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* XSPICE devices make ngspice lower trtol to 1; 2 keeps the codes of a run with 0.25 ns steps
* (see the design notes, 'The whole-converter transients took half of CI')
set xtrtol=2
tran 1n 8.2u uic
wrdata meta.txt v(dithp) v(dithn) v(mpos0) v(mpos1) v(mpos2) v(mpos3) v(mval) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
