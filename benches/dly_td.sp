dly_td: delay Td at each SEL code

.param ib=1u code=0
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* CLKC through a kit buffer, as in the assembly
vck ck0 0 pulse(0 {vddd} 10n 100p 100p 31.15n 62.5n)
rck ck0 ck1 50
xckbuf clkc ck1 vddd 0 sg13g2_buf_4

* bias and trim
iib vdd ibias {ib}
vs0 sel0 0 {vddd * (code - 2 * floor(code / 2))}
vs1 sel1 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
vs2 sel2 0 {vddd * floor(code / 4)}
vpd pd 0 0

xdly clkc dly ibias sel0 sel1 sel2 pd vdd 0 tamis_dly
vop op 0 0
von on 0 0
xdet op on dly pd meta vdd 0 tamis_det
xbm mo meta vddd 0 sg13g2_buf_1

* op and on alike, so every capture raises meta; start with meta low
.ic v(xdet.s1)=1.0

.control
save v(clkc) v(dly) v(meta) v(vdd)
set slowfall = 0
set slowcapture = 0
foreach sel 0 1 2 3 4 5 6 7
  alterparam code = $sel
  reset
  tran 10p 60n
  meas tran vtop max v(vdd)
  let half = vtop / 2
  meas tran tin when v(clkc)=$&half rise=1
  meas tran tout when v(dly)=$&half rise=1
  meas tran tinf when v(clkc)=$&half fall=1
  meas tran toutf when v(dly)=$&half fall=1
  meas tran tmeta when v(meta)=$&half rise=1
  let td = (tout - tin) * 1e9
  let tf = (toutf - tinf) * 1e9
  let tcap = (tmeta - tout) * 1e9
  echo "td_sel{$sel}_ns = $&td"
  if tf > $slowfall
    set slowfall = $&tf
  end
  if tcap > $slowcapture
    set slowcapture = $&tcap
  end
end
echo "tfall_ns = $slowfall"
echo "tcap_ns = $slowcapture"
.endc
.end
