* TAMIS testbench harness

* supplies and bench references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref 0 1.0
vvcm vcm 0 0.5

* conversion clock, 16 MHz through 50 Ohm
vclk clksrc 0 pulse(0 {vddd} 0 100p 100p 31.15n 62.5n)
rclk clksrc clk 50

* reset, released after two clock periods
vrst rst_n 0 pwl(0 0 120n 0 121n {vddd})

* estimation controls
vcal cal_en 0 {cal*vddd}
vtg0 target0 0 {tg0*vddd}
vtg1 target1 0 {tg1*vddd}
vtg2 target2 0 {tg2*vddd}

* Td codes td0 to td4, one a decision, six bits each
.func tdbit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
vts0 tdset0 0 {tdbit(td0, 1) * vddd}
vts1 tdset1 0 {tdbit(td0, 2) * vddd}
vts2 tdset2 0 {tdbit(td0, 4) * vddd}
vts3 tdset3 0 {tdbit(td0, 8) * vddd}
vts4 tdset4 0 {tdbit(td0, 16) * vddd}
vts5 tdset5 0 {tdbit(td0, 32) * vddd}
vts6 tdset6 0 {tdbit(td1, 1) * vddd}
vts7 tdset7 0 {tdbit(td1, 2) * vddd}
vts8 tdset8 0 {tdbit(td1, 4) * vddd}
vts9 tdset9 0 {tdbit(td1, 8) * vddd}
vts10 tdset10 0 {tdbit(td1, 16) * vddd}
vts11 tdset11 0 {tdbit(td1, 32) * vddd}
vts12 tdset12 0 {tdbit(td2, 1) * vddd}
vts13 tdset13 0 {tdbit(td2, 2) * vddd}
vts14 tdset14 0 {tdbit(td2, 4) * vddd}
vts15 tdset15 0 {tdbit(td2, 8) * vddd}
vts16 tdset16 0 {tdbit(td2, 16) * vddd}
vts17 tdset17 0 {tdbit(td2, 32) * vddd}
vts18 tdset18 0 {tdbit(td3, 1) * vddd}
vts19 tdset19 0 {tdbit(td3, 2) * vddd}
vts20 tdset20 0 {tdbit(td3, 4) * vddd}
vts21 tdset21 0 {tdbit(td3, 8) * vddd}
vts22 tdset22 0 {tdbit(td3, 16) * vddd}
vts23 tdset23 0 {tdbit(td3, 32) * vddd}
vts24 tdset24 0 {tdbit(td4, 1) * vddd}
vts25 tdset25 0 {tdbit(td4, 2) * vddd}
vts26 tdset26 0 {tdbit(td4, 4) * vddd}
vts27 tdset27 0 {tdbit(td4, 8) * vddd}
vts28 tdset28 0 {tdbit(td4, 16) * vddd}
vts29 tdset29 0 {tdbit(td4, 32) * vddd}

* inputs through 1 kOhm
rinp srcp vinp 1k
rinn srcn vinn 1k

* controller and converter
xlogic clk rst_n pd_req cal_en target0 target1 target2
+ tdset0 tdset1 tdset2 tdset3 tdset4 tdset5 tdset6 tdset7 tdset8 tdset9 tdset10 tdset11 tdset12 tdset13
+ tdset14 tdset15 tdset16 tdset17 tdset18 tdset19 tdset20 tdset21 tdset22 tdset23 tdset24 tdset25
+ tdset26 tdset27 tdset28 tdset29
+ q meta smp clkc tdsel0 tdsel1 tdsel2 tdsel3 tdsel4 tdsel5
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9
+ pd dithp dithn done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ mpos0 mpos1 mpos2 mpos3 mval valid cal_busy cal_done retrim vddd 0
+ events0 events1 events2 events3 events4 events5 events6 events7 events8 events9 events10 events11
+ events12 events13 events14 events15 tamis_logic
xadc vinp vinn vref vcm ibias smp clkc tdsel0 tdsel1 tdsel2 tdsel3 tdsel4 tdsel5
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9
+ pd dithp dithn q meta vdd 0 tamis_adc
.option method=gear reltol=1e-4
