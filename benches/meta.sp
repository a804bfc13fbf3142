TAMIS forced metastable decision
.include $ROOT/benches/harness.inc
.include $ROOT/spice/tamis_adc.spice
.include $ROOT/spice/tamis_wires.spice
.include $ROOT/spice/tamis_logic.spice

* estimation on, d0 armed with its trim at tt_1v20_27 (TDSEL 3, 0.853 uA)
.param cal=1 tg0=0 tg1=0 tg2=0 ts0=1 ts1=1 ts2=0
vpd pd_req 0 0
iib vdd ibias 0.853u

* the input sits on d0's threshold
vsp srcp 0 0.5
vsn srcn 0 0.5

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(mpos0) v(mpos1) v(mpos2) v(mpos3) v(mval) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
tran 0.2n 8.2u uic
wrdata meta.txt v(mpos0) v(mpos1) v(mpos2) v(mpos3) v(mval) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
