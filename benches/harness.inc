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
vts0 tdset0 0 {ts0*vddd}
vts1 tdset1 0 {ts1*vddd}
vts2 tdset2 0 {ts2*vddd}
vts3 tdset3 0 0
vts4 tdset4 0 0
vts5 tdset5 0 0
vts6 tdset6 0 0
vts7 tdset7 0 0
vts8 tdset8 0 0
vts9 tdset9 0 0
vts10 tdset10 0 0
vts11 tdset11 0 0
vts12 tdset12 0 0
vts13 tdset13 0 0
vts14 tdset14 0 0

* inputs through 1 kOhm
rinp srcp vinp 1k
rinn srcn vinn 1k

* controller and converter
xlogic clk rst_n pd_req cal_en target0 target1 target2
+ tdset0 tdset1 tdset2 tdset3 tdset4 tdset5 tdset6 tdset7 tdset8 tdset9 tdset10 tdset11 tdset12 tdset13 tdset14
+ q meta smp clkc tdsel0 tdsel1 tdsel2
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9
+ pd done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ mpos0 mpos1 mpos2 mpos3 mval vddd 0 tamis_logic
xadc vinp vinn vref vcm ibias smp clkc tdsel0 tdsel1 tdsel2
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9
+ pd q meta vdd 0 tamis_adc
.option method=gear reltol=1e-4
