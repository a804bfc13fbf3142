TAMIS wake from power-down
.include $ROOT/benches/harness.inc
.include $ROOT/spice/tamis_adc.spice
.include $ROOT/spice/tamis_wires.spice
.include $ROOT/spice/tamis_logic.spice

.param cal=0 tg0=0 tg1=0 tg2=0 td0=0 td1=0 td2=0 td3=0 td4=0

* power-down from 2.6 us to 5.63 us, released off the clock grid
vpd pd_req 0 pwl(0 0 2.6u 0 2.601u {vddd} 5.63u {vddd} 5.631u 0)

* the host's bias is off in power-down
iib vdd ibias pwl(0 1u 2.6u 1u 2.601u 0 5.63u 0 5.631u 1u)

* a static input of +0.3 V
vsp srcp 0 0.65
vsn srcn 0 0.35

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(pd_req) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* XSPICE devices make ngspice lower trtol to 1; 2 keeps the codes of a run with 0.25 ns steps
* (see the design notes, 'The whole-converter transients took half of CI')
set xtrtol=2
tran 1n 8.2u uic
wrdata wake.txt v(pd_req) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
