TAMIS controller smoke test with a comparator stand-in

.include $ROOT/spice/tamis_logic.spice

* supplies and clock
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 20n 100p 100p 31.15n 62.5n)
rclk clk_src clk 50

* host controls: reset until 150 ns, power-down requested in conversion 5, estimation on in conversion 4
* with d0 armed; d0's Td code is 37 (100101) and every other decision's is 63
vrst rst_n 0 pwl(0 0 150n 0 151n {vddd})
vpdreq pd_req 0 pwl(0 0 4600n 0 4601n {vddd} 6740n {vddd} 6741n 0)
vcal cal_en 0 pwl(0 0 3150n 0 3151n {vddd} 4150n {vddd} 4151n 0)
vtarget0 target0 0 0
vtarget1 target1 0 0
vtarget2 target2 0 0
vtdset0 tdset0 0 {vddd}
vtdset1 tdset1 0 0
vtdset2 tdset2 0 {vddd}
vtdset3 tdset3 0 0
vtdset4 tdset4 0 0
vtdset5 tdset5 0 {vddd}
vtdset6 tdset6 0 {vddd}
vtdset7 tdset7 0 {vddd}
vtdset8 tdset8 0 {vddd}
vtdset9 tdset9 0 {vddd}
vtdset10 tdset10 0 {vddd}
vtdset11 tdset11 0 {vddd}
vtdset12 tdset12 0 {vddd}
vtdset13 tdset13 0 {vddd}
vtdset14 tdset14 0 {vddd}
vtdset15 tdset15 0 {vddd}
vtdset16 tdset16 0 {vddd}
vtdset17 tdset17 0 {vddd}
vtdset18 tdset18 0 {vddd}
vtdset19 tdset19 0 {vddd}
vtdset20 tdset20 0 {vddd}
vtdset21 tdset21 0 {vddd}
vtdset22 tdset22 0 {vddd}
vtdset23 tdset23 0 {vddd}
vtdset24 tdset24 0 {vddd}
vtdset25 tdset25 0 {vddd}
vtdset26 tdset26 0 {vddd}
vtdset27 tdset27 0 {vddd}
vtdset28 tdset28 0 {vddd}
vtdset29 tdset29 0 {vddd}

* differential input, one value a conversion, through 1 kOhm
vin vin_src 0 pwl(0 0.3 1167.5n 0.3 1168.5n -0.5 2167.5n -0.5 2168.5n 0.013
+ 3167.5n 0.013 3168.5n -0.2 4167.5n -0.2 4168.5n 0.6 6000n 0.6 6001n 0.95
+ 7730n 0.95 7731n -0.95)
rin vin_src vin 1k

* comparator stand-in
* The input is held on a capacitor while smp is low. The residue is the held input less half
* of each grounded capacitor's internal weight (1.4711 mV a weight unit), and an ideal flop
* takes its sign at the rising edge of clkc, as the StrongARM and its latch do.
ssample vin held smp 0 sampler
.model sampler sw vt={vddd/2} vh=0 ron=1k roff=1e13
chold held 0 1p
bresidue residue 0 v = v(held) - 1.4711m/{vddd}*(296*(v(swp0)-v(swn0)) + 148*(v(swp1)-v(swn1))
+ + 74*(v(swp2)-v(swn2)) + 37*(v(swp3)-v(swn3)) + 18.5*(v(swp4)-v(swn4)) + 16*(v(swp5)-v(swn5))
+ + 8*(v(swp6)-v(swn6)) + 4*(v(swp7)-v(swn7)) + 2*(v(swp8)-v(swn8)) + 1*(v(swp9)-v(swn9)))
acmp [residue] [d_residue] cmp_in
.model cmp_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
aclkc [clkc] [d_clkc] cmp_clk
.model cmp_clk adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
alatch d_residue d_clkc null null d_q d_qb cmp_latch
.model cmp_latch d_dff clk_delay=1n
aq [d_q] [q] cmp_out
.model cmp_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* metastability flag held high for the whole of conversion 4
vmeta meta_src 0 pwl(0 0 3150n 0 3151n {vddd} 4150n {vddd} 4151n 0)
rmeta meta_src meta 1k

* controller
xlogic clk rst_n pd_req cal_en target0 target1 target2 tdset0 tdset1 tdset2 tdset3 tdset4 tdset5
+ tdset6 tdset7 tdset8 tdset9 tdset10 tdset11 tdset12 tdset13 tdset14 tdset15 tdset16 tdset17
+ tdset18 tdset19 tdset20 tdset21 tdset22 tdset23 tdset24 tdset25 tdset26 tdset27 tdset28 tdset29
+ q meta smp clkc tdsel0 tdsel1 tdsel2 tdsel3 tdsel4 tdsel5 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7
+ swp8 swp9 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 pd dithp dithn done code0 code1 code2
+ code3 code4 code5 code6 code7 code8 code9 mpos0 mpos1 mpos2 mpos3 mval valid cal_busy cal_done
+ retrim vddd 0
+ events0 events1 events2 events3 events4 events5 events6 events7 events8 events9 events10 events11
+ events12 events13 events14 events15 tamis_logic

* loads: the analog inputs that the controls drive, as small capacitors
cload_smp smp 0 5f
cload_tdsel0 tdsel0 0 5f
cload_tdsel1 tdsel1 0 5f
cload_tdsel2 tdsel2 0 5f
cload_tdsel3 tdsel3 0 5f
cload_tdsel4 tdsel4 0 5f
cload_tdsel5 tdsel5 0 5f
cload_pd pd 0 5f
cload_swp0 swp0 0 5f
cload_swp1 swp1 0 5f
cload_swp2 swp2 0 5f
cload_swp3 swp3 0 5f
cload_swp4 swp4 0 5f
cload_swp5 swp5 0 5f
cload_swp6 swp6 0 5f
cload_swp7 swp7 0 5f
cload_swp8 swp8 0 5f
cload_swp9 swp9 0 5f
cload_swn0 swn0 0 5f
cload_swn1 swn1 0 5f
cload_swn2 swn2 0 5f
cload_swn3 swn3 0 5f
cload_swn4 swn4 0 5f
cload_swn5 swn5 0 5f
cload_swn6 swn6 0 5f
cload_swn7 swn7 0 5f
cload_swn8 swn8 0 5f
cload_swn9 swn9 0 5f
cload_clkc clkc 0 30f
cload_dithp dithp 0 5f
cload_dithn dithn 0 5f

.csparam vth={vddd/2}

.control
save clk smp clkc pd pd_req done tdsel0 tdsel1 tdsel2 tdsel3 tdsel4 tdsel5 meta q code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 mpos0 mpos1 mpos2 mpos3 mval swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 dithp dithn valid cal_busy cal_done retrim events0
+ events1
tran 0.5n 8800n

* read the digital outputs as numbers
let codev = 1*(v(code0) gt vth) + 2*(v(code1) gt vth) + 4*(v(code2) gt vth) + 8*(v(code3) gt vth) + 16*(v(code4) gt vth) + 32*(v(code5) gt vth) + 64*(v(code6) gt vth) + 128*(v(code7) gt vth) + 256*(v(code8) gt vth) + 512*(v(code9) gt vth)
let mposv = 1*(v(mpos0) gt vth) + 2*(v(mpos1) gt vth) + 4*(v(mpos2) gt vth) + 8*(v(mpos3) gt vth)
let mvalv = v(mval) gt vth
let validv = v(valid) gt vth
let busyv = v(cal_busy) gt vth
let eventsv = 1*(v(events0) gt vth) + 2*(v(events1) gt vth)
let swpv = 1*(v(swp0) gt vth) + 2*(v(swp1) gt vth) + 4*(v(swp2) gt vth) + 8*(v(swp3) gt vth) + 16*(v(swp4) gt vth) + 32*(v(swp5) gt vth) + 64*(v(swp6) gt vth) + 128*(v(swp7) gt vth) + 256*(v(swp8) gt vth) + 512*(v(swp9) gt vth)
let swnv = 1*(v(swn0) gt vth) + 2*(v(swn1) gt vth) + 4*(v(swn2) gt vth) + 8*(v(swn3) gt vth) + 16*(v(swn4) gt vth) + 32*(v(swn5) gt vth) + 64*(v(swn6) gt vth) + 128*(v(swn7) gt vth) + 256*(v(swn8) gt vth) + 512*(v(swn9) gt vth)

* sampling, comparator clock and delay select
meas tran smp_up when v(smp)=$&vth rise=1
meas tran smp_down when v(smp)=$&vth fall=1
meas tran clkc_up1 when v(clkc)=$&vth rise=1
meas tran clkc_down1 when v(clkc)=$&vth fall=1
meas tran clkc_up11 when v(clkc)=$&vth rise=11
meas tran clkc_up12 when v(clkc)=$&vth rise=12
meas tran smp_up2 when v(smp)=$&vth rise=2
meas tran clkc_up34 when v(clkc)=$&vth rise=34
meas tran tdsel_up when v(tdsel0)=$&vth rise=1
meas tran tdsel_down when v(tdsel0)=$&vth fall=1
meas tran tdsel1_max max v(tdsel1)
meas tran tdsel3_max max v(tdsel3)
meas tran tdsel4_max max v(tdsel4)
meas tran tdsel2_up when v(tdsel2)=$&vth rise=1
meas tran tdsel5_up when v(tdsel5)=$&vth rise=1
let smp_ns = (smp_down - smp_up)*1e9
echo "smp_ns = $&smp_ns"
let clkc_ns = (clkc_down1 - clkc_up1)*1e9
echo "clkc_ns = $&clkc_ns"
let clkc_span_ns = (clkc_up11 - clkc_up1)*1e9
echo "clkc_span_ns = $&clkc_span_ns"
let clkc_after_sample_ns = (clkc_up12 - smp_up2)*1e9
echo "clkc_after_sample_ns = $&clkc_after_sample_ns"
let clkc_skew_ns = (clkc_up1 - smp_down)*1e9
echo "clkc_skew_ns = $&clkc_skew_ns"
let tdsel_lead_ns = (clkc_up34 - tdsel_up)*1e9
echo "tdsel_lead_ns = $&tdsel_lead_ns"
let tdsel_ns = (tdsel_down - tdsel_up)*1e9
echo "tdsel_ns = $&tdsel_ns"
echo "tdsel1_max = $&tdsel1_max"
echo "tdsel3_max = $&tdsel3_max"
echo "tdsel4_max = $&tdsel4_max"
let tdsel2_skew_ns = (tdsel2_up - tdsel_up)*1e9
echo "tdsel2_skew_ns = $&tdsel2_skew_ns"
let tdsel5_skew_ns = (tdsel5_up - tdsel_up)*1e9
echo "tdsel5_skew_ns = $&tdsel5_skew_ns"

* code, plates and metastable record at the end of each conversion
meas tran code1 find codev when v(done)=$&vth fall=1
meas tran code2 find codev when v(done)=$&vth fall=2
meas tran code3 find codev when v(done)=$&vth fall=3
meas tran code4 find codev when v(done)=$&vth fall=4
meas tran code5 find codev when v(done)=$&vth fall=5
meas tran code6 find codev when v(done)=$&vth fall=6
meas tran code7 find codev when v(done)=$&vth fall=7
meas tran swp1 find swpv when v(done)=$&vth fall=1
meas tran swn1 find swnv when v(done)=$&vth fall=1
meas tran mpos3 find mposv when v(done)=$&vth fall=3
meas tran mpos4 find mposv when v(done)=$&vth fall=4
meas tran mval4 find mvalv when v(done)=$&vth fall=4
meas tran done_up1 when v(done)=$&vth rise=1
meas tran done_down1 when v(done)=$&vth fall=1
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "code4 = $&code4"
echo "code5 = $&code5"
echo "code6 = $&code6"
echo "code7 = $&code7"
echo "swp1 = $&swp1"
echo "swn1 = $&swn1"
echo "mpos3 = $&mpos3"
echo "mpos4 = $&mpos4"
echo "mval4 = $&mval4"
let done_ns = (done_down1 - done_up1)*1e9
echo "done_ns = $&done_ns"
let done_at_ns = (done_up1 - smp_up)*1e9
echo "done_at_ns = $&done_at_ns"

* estimator record of conversion 4, d0 forced to 0 with the dither bit set, so the P side's unit falls
meas tran valid4 find validv when v(done)=$&vth fall=4
meas tran busy4 find busyv when v(done)=$&vth rise=4
meas tran busy5 find busyv when v(done)=$&vth rise=5
meas tran events4 find eventsv when v(done)=$&vth rise=4
meas tran events5 find eventsv when v(done)=$&vth rise=5
meas tran done_max_ret max v(retrim)
meas tran done_max_cal max v(cal_done)
meas tran dithp_up when v(dithp)=$&vth rise=1
meas tran dithp_down when v(dithp)=$&vth fall=1
meas tran dithn_max max v(dithn)
meas tran clkc_down34 when v(clkc)=$&vth fall=34
meas tran smp_up5 when v(smp)=$&vth rise=5
echo "valid4 = $&valid4"
echo "busy4 = $&busy4"
echo "busy5 = $&busy5"
echo "events4 = $&events4"
echo "events5 = $&events5"
echo "retrim_max = $&done_max_ret"
echo "cal_done_max = $&done_max_cal"
let dithp_after_clkc_ns = (dithp_up - clkc_down34)*1e9
echo "dithp_after_clkc_ns = $&dithp_after_clkc_ns"
let dithp_before_smp_ns = (smp_up5 - dithp_down)*1e9
echo "dithp_before_smp_ns = $&dithp_before_smp_ns"
echo "dithn_max = $&dithn_max"

* power-down at the end of conversion 5, release and first code
meas tran done_down5 when v(done)=$&vth fall=5
meas tran pd_up when v(pd)=$&vth rise=1
meas tran pd_down when v(pd)=$&vth fall=1
meas tran pdreq_down when v(pd_req)=$&vth fall=1
meas tran smp_wake when v(smp)=$&vth rise=6
meas tran done_wake when v(done)=$&vth rise=6
let pd_from = pd_up + 5e-9
meas tran pd_clkc_max max v(clkc) from=$&pd_from to=$&pd_down
meas tran pd_smp_max max v(smp) from=$&pd_from to=$&pd_down
meas tran pd_swp_max max swpv from=$&pd_from to=$&pd_down
meas tran pd_swn_max max swnv from=$&pd_from to=$&pd_down
let pd_after_done_ns = (pd_up - done_down5)*1e9
echo "pd_after_done_ns = $&pd_after_done_ns"
let pd_release_ns = (pd_down - pdreq_down)*1e9
echo "pd_release_ns = $&pd_release_ns"
let wake_sample_ns = (smp_wake - pdreq_down)*1e9
echo "wake_sample_ns = $&wake_sample_ns"
let wake_ns = (done_wake - pdreq_down)*1e9
echo "wake_ns = $&wake_ns"
echo "pd_clkc_max = $&pd_clkc_max"
echo "pd_smp_max = $&pd_smp_max"
echo "pd_swp_max = $&pd_swp_max"
echo "pd_swn_max = $&pd_swn_max"
.endc

.end
