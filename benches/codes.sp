TAMIS six static inputs
.include $ROOT/benches/harness.inc
.include $ROOT/spice/tamis_adc.spice
.include $ROOT/spice/tamis_wires.spice
.include $ROOT/spice/tamis_logic.spice

.param cal=0 tg0=0 tg1=0 tg2=0 td0=0 td1=0 td2=0 td3=0 td4=0
vpd pd_req 0 0
iib vdd ibias 1u

* the six inputs of bench tran, without its over-range steps, for the mismatch samples
vsp srcp 0 pwl(0 0.1 0.5u 0.1 0.501u 0.26 1.5u 0.26 1.501u 0.42 2.5u 0.42 2.501u 0.58
+ 3.5u 0.58 3.501u 0.74 4.5u 0.74 4.501u 0.9)
vsn srcn 0 pwl(0 0.9 0.5u 0.9 0.501u 0.74 1.5u 0.74 1.501u 0.58 2.5u 0.58 2.501u 0.42
+ 3.5u 0.42 3.501u 0.26 4.5u 0.26 4.501u 0.1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(srcp) v(srcn) v(smp) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* XSPICE devices make ngspice lower trtol to 1; 2 keeps the codes of a run with 0.25 ns steps
* (see the design notes, 'The whole-converter transients took half of CI')
set xtrtol=2
tran 1n 6.6u uic
wrdata codes.txt v(srcp) v(srcn) v(smp) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
