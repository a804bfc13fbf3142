* TAMIS controller interface

* ngspice reads no more than 99 nodes of a subcircuit line as nodes, and past that it takes
* vddd for the parameter of that name, so the supplies come before the event count.
.subckt tamis_logic clk rst_n pd_req cal_en target0 target1 target2 tdset0 tdset1 tdset2 tdset3
+ tdset4 tdset5 tdset6 tdset7 tdset8 tdset9 tdset10 tdset11 tdset12 tdset13 tdset14 tdset15 tdset16
+ tdset17 tdset18 tdset19 tdset20 tdset21 tdset22 tdset23 tdset24 tdset25 tdset26 tdset27 tdset28
+ tdset29 q meta smp clkc tdsel0 tdsel1 tdsel2 tdsel3 tdsel4 tdsel5 swp0 swp1 swp2 swp3 swp4 swp5
+ swp6 swp7 swp8 swp9 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 pd dithp dithn done code0
+ code1 code2 code3 code4 code5 code6 code7 code8 code9 mpos0 mpos1 mpos2 mpos3 mval valid cal_busy
+ cal_done retrim vddd vss events0 events1 events2 events3 events4 events5 events6 events7 events8
+ events9 events10 events11 events12 events13 events14 events15

* comparator load: q and meta enter through kit buffers on vddd
xqin qin q vddd vss sg13g2_buf_1
xmetain metain meta vddd vss sg13g2_buf_1

* input thresholds at half of vddd, with an input buffer's delay
ain [ clk rst_n pd_req cal_en target0 target1 target2 qin metain tdset0 tdset1 tdset2 tdset3 tdset4
+ tdset5 tdset6 tdset7 tdset8 tdset9 tdset10 tdset11 tdset12 tdset13 tdset14 tdset15 tdset16 tdset17
+ tdset18 tdset19 tdset20 tdset21 tdset22 tdset23 tdset24 tdset25 tdset26 tdset27 tdset28 tdset29 ]
+ [ d_clk d_rst_n d_pd_req d_cal_en d_target0 d_target1 d_target2 d_q d_meta d_tdset0 d_tdset1
+ d_tdset2 d_tdset3 d_tdset4 d_tdset5 d_tdset6 d_tdset7 d_tdset8 d_tdset9 d_tdset10 d_tdset11
+ d_tdset12 d_tdset13 d_tdset14 d_tdset15 d_tdset16 d_tdset17 d_tdset18 d_tdset19 d_tdset20
+ d_tdset21 d_tdset22 d_tdset23 d_tdset24 d_tdset25 d_tdset26 d_tdset27 d_tdset28 d_tdset29 ]
+ logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* controller, Verilated
* Each list follows Verilator's order of the wrapper's vectors: the 9-bit inputs before the Td
* codes, and the 16-bit event count before the analog controls and the results. make logic-lib
* stops if that order changes. delay is the flops' clock-to-output time.
acore [ d_clk d_rst_n d_pd_req d_cal_en d_target0 d_target1 d_target2 d_q d_meta d_tdset0 d_tdset1
+ d_tdset2 d_tdset3 d_tdset4 d_tdset5 d_tdset6 d_tdset7 d_tdset8 d_tdset9 d_tdset10 d_tdset11
+ d_tdset12 d_tdset13 d_tdset14 d_tdset15 d_tdset16 d_tdset17 d_tdset18 d_tdset19 d_tdset20
+ d_tdset21 d_tdset22 d_tdset23 d_tdset24 d_tdset25 d_tdset26 d_tdset27 d_tdset28 d_tdset29 ] [
+ d_events0 d_events1 d_events2 d_events3 d_events4 d_events5 d_events6 d_events7 d_events8
+ d_events9 d_events10 d_events11 d_events12 d_events13 d_events14 d_events15 d_smp d_clkc d_tdsel0
+ d_tdsel1 d_tdsel2 d_tdsel3 d_tdsel4 d_tdsel5 d_swp0 d_swp1 d_swp2 d_swp3 d_swp4 d_swp5 d_swp6
+ d_swp7 d_swp8 d_swp9 d_swn0 d_swn1 d_swn2 d_swn3 d_swn4 d_swn5 d_swn6 d_swn7 d_swn8 d_swn9 d_pd
+ d_dithp d_dithn d_done d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_code9 d_mpos0 d_mpos1 d_mpos2 d_mpos3 d_mval d_valid d_cal_busy d_cal_done d_retrim ] ctrl_model
.model ctrl_model d_cosim simulation="$ROOT/build/logic/tamis_ctrl_cosim.so" delay=200p

* output levels at vddd with 100 ps edges
aanalog [ d_smp d_clkc d_tdsel0 d_tdsel1 d_tdsel2 d_tdsel3 d_tdsel4 d_tdsel5 d_swp0 d_swp1 d_swp2
+ d_swp3 d_swp4 d_swp5 d_swp6 d_swp7 d_swp8 d_swp9 d_swn0 d_swn1 d_swn2 d_swn3 d_swn4 d_swn5 d_swn6
+ d_swn7 d_swn8 d_swn9 d_pd d_dithp d_dithn ] [ smp_raw clkc_raw tdsel0 tdsel1 tdsel2
+ tdsel3 tdsel4 tdsel5 swp0 swp1 swp2 swp3 swp4 swp5 swp6
+ swp7 swp8 swp9 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7
+ swn8 swn9 pd dithp dithn ] logic_out
adigital [ d_done d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_mpos0 d_mpos1 d_mpos2 d_mpos3 d_mval d_valid d_cal_busy d_cal_done d_retrim d_events0 d_events1
+ d_events2 d_events3 d_events4 d_events5 d_events6 d_events7 d_events8 d_events9 d_events10
+ d_events11 d_events12 d_events13 d_events14 d_events15 ] [ done code0 code1 code2 code3 code4
+ code5 code6 code7 code8 code9 mpos0 mpos1 mpos2 mpos3 mval valid cal_busy cal_done retrim events0
+ events1 events2 events3 events4 events5 events6 events7 events8 events9 events10 events11 events12
+ events13 events14 events15 ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* SMP and CLKC leave through kit buffers on vddd; clkc drives the comparator and the delay
* The plate, Td select, power-down and dither controls come straight from the bridge with its
* 100 ps edges. Their 29 kit buffers were 40 % of the converter's devices and a third of its
* transient time, and they moved none of the six codes of bench tran at tt_1v20_27.
xout_smp smp smp_raw vddd vss sg13g2_buf_1
xout_clkc clkc clkc_raw vddd vss sg13g2_buf_4

.ends tamis_logic
