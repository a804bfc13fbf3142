TAMIS six static inputs and over-range
.include $ROOT/benches/harness.inc
.include $ROOT/spice/tamis_adc.spice
.include $ROOT/spice/tamis_wires.spice
.include $ROOT/spice/tamis_logic.spice

.param cal=0 tg0=0 tg1=0 tg2=0 td0=0 td1=0 td2=0 td3=0 td4=0
vpd pd_req 0 0
iib vdd ibias 1u

* differential steps a microsecond apart, each held across its sampling phase:
* six inputs spanning the range, then +0.95 V and -0.95 V
vsp srcp 0 pwl(0 0.1 0.5u 0.1 0.501u 0.26 1.5u 0.26 1.501u 0.42 2.5u 0.42 2.501u 0.58
+ 3.5u 0.58 3.501u 0.74 4.5u 0.74 4.501u 0.9 5.5u 0.9 5.501u 0.975 6.5u 0.975 6.501u 0.025)
vsn srcn 0 pwl(0 0.9 0.5u 0.9 0.501u 0.74 1.5u 0.74 1.501u 0.58 2.5u 0.58 2.501u 0.42
+ 3.5u 0.42 3.501u 0.26 4.5u 0.26 4.501u 0.1 5.5u 0.1 5.501u 0.025 6.5u 0.025 6.501u 0.975)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(dithp) v(dithn) v(srcp) v(srcn) v(smp) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* XSPICE devices make ngspice lower trtol to 1; 2 keeps the codes of a run with 0.25 ns steps
* (see the design notes, 'The whole-converter transients took half of CI')
set xtrtol=2
tran 1n 8.3u uic
wrdata tran.txt v(dithp) v(dithn) v(srcp) v(srcn) v(smp) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
