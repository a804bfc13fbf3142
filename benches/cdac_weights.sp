Split array weights from its own top-plate steps
.option reltol=1e-6 vntol=1e-9 method=gear
.param cwtop=2f cwx=0.5f vsample=0.94

* supplies and references
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vref vref 0 1.0
vcm vcm 0 0.5

* input held at vsample through 1 kOhm
vin in 0 {vsample}
rin in ins 1k

* sampling switch on top, reset switch on x, both closed from 50 ns to 187 ns
* Open for the first 50 ns to charge the boot capacitor before the sample.
vsmp smpc 0 pwl(0 0 50n 0 51n {vddd} 187n {vddd} 188n 0)
rsmp smpc smpr 1k
xbufsmp smp smpr vddd 0 sg13g2_buf_1
xswtop ins top smp vcm vdd 0 tamis_sw
xswx vref x smp vdd 0 tamis_rst
xswm vref bm smp vdd 0 tamis_rst

* array with the comparator, held in reset as while the plates switch, and wire estimates
vinn inn 0 0.5
vclkc clkc 0 0
xarray top x b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bd bm tamis_cdac
xcmp top inn clkc q qb op on vdd 0 tamis_cmp
cwtop top 0 {cwtop}
cwx x 0 {cwx}

* bottom plates grounded one at a time, every 60 ns from 250 ns
vsw0 swc0 0 pwl(0 0 250n 0 251n {vddd})
rsw0 swc0 swr0 1k
xbufsw0 sw0 swr0 vddd 0 sg13g2_buf_1
xdrv0 sw0 b0 vref vdd 0 tamis_drv
vsw1 swc1 0 pwl(0 0 310n 0 311n {vddd})
rsw1 swc1 swr1 1k
xbufsw1 sw1 swr1 vddd 0 sg13g2_buf_1
xdrv1 sw1 b1 vref vdd 0 tamis_drv
vsw2 swc2 0 pwl(0 0 370n 0 371n {vddd})
rsw2 swc2 swr2 1k
xbufsw2 sw2 swr2 vddd 0 sg13g2_buf_1
xdrv2 sw2 b2 vref vdd 0 tamis_drv
vsw3 swc3 0 pwl(0 0 430n 0 431n {vddd})
rsw3 swc3 swr3 1k
xbufsw3 sw3 swr3 vddd 0 sg13g2_buf_1
xdrv3 sw3 b3 vref vdd 0 tamis_drv
vsw4 swc4 0 pwl(0 0 490n 0 491n {vddd})
rsw4 swc4 swr4 1k
xbufsw4 sw4 swr4 vddd 0 sg13g2_buf_1
xdrv4 sw4 b4 vref vdd 0 tamis_drv
vsw5 swc5 0 pwl(0 0 550n 0 551n {vddd})
rsw5 swc5 swr5 1k
xbufsw5 sw5 swr5 vddd 0 sg13g2_buf_1
xdrv5 sw5 b5 vref vdd 0 tamis_drv
vsw6 swc6 0 pwl(0 0 610n 0 611n {vddd})
rsw6 swc6 swr6 1k
xbufsw6 sw6 swr6 vddd 0 sg13g2_buf_1
xdrv6 sw6 b6 vref vdd 0 tamis_drv
vsw7 swc7 0 pwl(0 0 670n 0 671n {vddd})
rsw7 swc7 swr7 1k
xbufsw7 sw7 swr7 vddd 0 sg13g2_buf_1
xdrv7 sw7 b7 vref vdd 0 tamis_drv
vsw8 swc8 0 pwl(0 0 730n 0 731n {vddd})
rsw8 swc8 swr8 1k
xbufsw8 sw8 swr8 vddd 0 sg13g2_buf_1
xdrv8 sw8 b8 vref vdd 0 tamis_drv
vsw9 swc9 0 pwl(0 0 790n 0 791n {vddd})
rsw9 swc9 swr9 1k
xbufsw9 sw9 swr9 vddd 0 sg13g2_buf_1
xdrv9 sw9 b9 vcm vdd 0 tamis_drvcm

* dither unit from VCM to ground at 830 ns, as its driver in the converter
vswd swcd 0 pwl(0 0 830n 0 831n {vddd})
rswd swcd swrd 1k
xbufswd swd swrd vddd 0 sg13g2_buf_1
xdrvd swd bd vcm vdd 0 tamis_drvcm

* known charge into top at the end, for its capacitance
iq 0 top pulse(0 10u 890n 10p 10p 1n 10u)

.control
tran 0.1n 930n

* take each step, corrected for hold drift
meas tran va0 find v(top) at=229n
meas tran vb0 find v(top) at=249n
meas tran vc0 find v(top) at=269n
let step0 = (2 * vb0 - va0 - vc0) * 1e3
meas tran va1 find v(top) at=289n
meas tran vb1 find v(top) at=309n
meas tran vc1 find v(top) at=329n
let step1 = (2 * vb1 - va1 - vc1) * 1e3
meas tran va2 find v(top) at=349n
meas tran vb2 find v(top) at=369n
meas tran vc2 find v(top) at=389n
let step2 = (2 * vb2 - va2 - vc2) * 1e3
meas tran va3 find v(top) at=409n
meas tran vb3 find v(top) at=429n
meas tran vc3 find v(top) at=449n
let step3 = (2 * vb3 - va3 - vc3) * 1e3
meas tran va4 find v(top) at=469n
meas tran vb4 find v(top) at=489n
meas tran vc4 find v(top) at=509n
let step4 = (2 * vb4 - va4 - vc4) * 1e3
meas tran va5 find v(top) at=529n
meas tran vb5 find v(top) at=549n
meas tran vc5 find v(top) at=569n
let step5 = (2 * vb5 - va5 - vc5) * 1e3
meas tran va6 find v(top) at=589n
meas tran vb6 find v(top) at=609n
meas tran vc6 find v(top) at=629n
let step6 = (2 * vb6 - va6 - vc6) * 1e3
meas tran va7 find v(top) at=649n
meas tran vb7 find v(top) at=669n
meas tran vc7 find v(top) at=689n
let step7 = (2 * vb7 - va7 - vc7) * 1e3
meas tran va8 find v(top) at=709n
meas tran vb8 find v(top) at=729n
meas tran vc8 find v(top) at=749n
let step8 = (2 * vb8 - va8 - vc8) * 1e3
meas tran va9 find v(top) at=769n
meas tran vb9 find v(top) at=789n
meas tran vc9 find v(top) at=809n
let step9 = (2 * vb9 - va9 - vc9) * 1e3
meas tran vad find v(top) at=809n
meas tran vbd find v(top) at=829n
meas tran vcd find v(top) at=849n
let stepd = (2 * vbd - vad - vcd) * 1e3

* capacitance of top from 10.1 fC
meas tran vqa find v(top) at=869n
meas tran vqb find v(top) at=889n
meas tran vqc find v(top) at=909n
let ctop = 10u * 1.01n / (vqc - 2 * vqb + vqa) * 1e15
let vtop0 = vb0 * 1e3
let vtop9 = vc9 * 1e3
meas tran vxend find v(x) at=809n
let vx9 = vxend * 1e3

echo "step0_mv = $&step0"
echo "step1_mv = $&step1"
echo "step2_mv = $&step2"
echo "step3_mv = $&step3"
echo "step4_mv = $&step4"
echo "step5_mv = $&step5"
echo "step6_mv = $&step6"
echo "step7_mv = $&step7"
echo "step8_mv = $&step8"
echo "step9_mv = $&step9"
echo "stepd_mv = $&stepd"
echo "ctop_ff = $&ctop"
echo "vtop_sampled_mv = $&vtop0"
echo "vtop_end_mv = $&vtop9"
echo "vx_end_mv = $&vx9"
.endc
.end
