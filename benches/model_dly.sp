model_dly: delay Td of every code for the model's trim

* The code counts up one a cycle, as in dly_td. The time step is 0.2 ns against dly_td's
* 50 ps, which shortens the whole table by about 0.01 ns at tt_1v20_27 and takes a quarter
* of the time.

.option method=gear reltol=1e-4 rshunt=1e12

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* CLKC through a kit buffer, IBIAS from the bench
vck ck0 0 pulse(0 {vddd} 20n 100p 100p 31.15n 62.5n)
rck ck0 ck1 50
xckbuf clkc ck1 vddd 0 sg13g2_buf_4
iib vdd ibias 1u
vpd pd 0 0

* SEL bits change on the falling edge before their cycle, as the controller drives them
vs0 s0 0 pulse(0 {vddd} 51.25n 100p 100p 62.4n 125n)
xsb0 sel0 s0 vddd 0 sg13g2_buf_1
vs1 s1 0 pulse(0 {vddd} 113.75n 100p 100p 124.9n 250n)
xsb1 sel1 s1 vddd 0 sg13g2_buf_1
vs2 s2 0 pulse(0 {vddd} 238.75n 100p 100p 249.9n 500n)
xsb2 sel2 s2 vddd 0 sg13g2_buf_1
vs3 s3 0 pulse(0 {vddd} 488.75n 100p 100p 499.9n 1000n)
xsb3 sel3 s3 vddd 0 sg13g2_buf_1
vs4 s4 0 pulse(0 {vddd} 988.75n 100p 100p 999.9n 2000n)
xsb4 sel4 s4 vddd 0 sg13g2_buf_1
vs5 s5 0 pulse(0 {vddd} 1988.75n 100p 100p 1999.9n 4000n)
xsb5 sel5 s5 vddd 0 sg13g2_buf_1

* delay with the detector on DLY and the controller's input on META
xdly clkc dly ibias sel0 sel1 sel2 sel3 sel4 sel5 pd vdd 0 tamis_dly
vop opd 0 0
von ond 0 0
xdet opd ond dly pd meta vdd 0 tamis_det
xbm mo meta vddd 0 sg13g2_buf_1
.ic v(meta)=0

.control
save v(clkc) v(dly)
tran 200p 3997.5n
meas tran vtop max v(clkc)
let half = vtop / 2
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let cycle = $code + 1
  let tout = -1
  meas tran tin when v(clkc)=$&half rise=$&cycle
  meas tran tout when v(dly)=$&half rise=1 td=$&tin
  let td = (tout - tin) * 1e9
  echo "td_code{$code}_ns = $&td"
end
.endc
.end
