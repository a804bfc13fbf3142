Sampling switch gate stress over full-scale and over-range conversions
.option method=gear reltol=1e-4
.param cwtop=2f cwx=0.5f

* supplies and references
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vref vref 0 1.0
vcm vcm 0 0.5

* inputs through 1 kOhm with 1 ns edges, changed 10 ns into each hold as a sine near Nyquist
* would have moved by then: full scale both ways, then over-range both ways; the fifth
* sample returns the plates of the fourth conversion
vinp srcp 0 pwl(0 0.94 366.25n 0.94 367.25n 0.06 1366.25n 0.06 1367.25n 0.975 2366.25n 0.975 2367.25n 0.025 3366.25n 0.025 3367.25n 0.94)
vinn srcn 0 pwl(0 0.06 366.25n 0.06 367.25n 0.94 1366.25n 0.94 1367.25n 0.025 2366.25n 0.025 2367.25n 0.975 3366.25n 0.975 3367.25n 0.06)
rinp srcp inp 1k
rinn srcn inn 1k

* en high for 156.25 ns of each 1 us, from a rising to a falling edge of the 16 MHz clock,
* after a 200 ns hold
* The top plates float while the switches are open, so the run starts from uic, as the
* converter's own benches do, and the hold charges the boot capacitors.
* Steps are held to 0.5 ns: with ngspice's own limit the run stopped with a time step too small
* at 2.2 us at ff_1v32_85.
vsmp smpc 0 pwl(0 0 200n 0 201n {vddd} 356.25n {vddd} 357.25n 0 1200n 0 1201n {vddd} 1356.25n {vddd} 1357.25n 0 2200n 0 2201n {vddd} 2356.25n {vddd} 2357.25n 0 3200n 0 3201n {vddd} 3356.25n {vddd} 3357.25n 0 4200n 0 4201n {vddd} 4356.25n {vddd} 4357.25n 0)
rsmp smpc smpr 1k
xbufsmp smp smpr vddd 0 sg13g2_buf_1

* switches, arrays, their drivers and the comparator in reset, as in the converter
xswp inp tp smp vcm vdd 0 tamis_sw
xswn inn tn smp vcm vdd 0 tamis_sw
xrsp vref xp smp vdd 0 tamis_rst
xrsn vref xn smp vdd 0 tamis_rst
xrmp vref bpm smp vdd 0 tamis_rst
xrmn vref bnm smp vdd 0 tamis_rst
xcdp tp xp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd bpm tamis_cdac
xcdn tn xn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd bnm tamis_cdac
vclkc clkc 0 0
xcmp tp tn clkc q qb op on vdd 0 tamis_cmp
cwtp tp 0 {cwtop}
cwtn tn 0 {cwtop}
cwxp xp 0 {cwx}
cwxn xn 0 {cwx}
xdp0 swp0 bp0 vref vdd 0 tamis_drv
xdp1 swp1 bp1 vref vdd 0 tamis_drv
xdp2 swp2 bp2 vref vdd 0 tamis_drv
xdp3 swp3 bp3 vref vdd 0 tamis_drv
xdp4 swp4 bp4 vref vdd 0 tamis_drv
xdp5 swp5 bp5 vref vdd 0 tamis_drv
xdp6 swp6 bp6 vref vdd 0 tamis_drv
xdp7 swp7 bp7 vref vdd 0 tamis_drv
xdp8 swp8 bp8 vref vdd 0 tamis_drv
xdp9 swp9 bp9 vcm vdd 0 tamis_drvcm
xddp 0 bpd vcm vdd 0 tamis_drvcm
xdn0 swn0 bn0 vref vdd 0 tamis_drv
xdn1 swn1 bn1 vref vdd 0 tamis_drv
xdn2 swn2 bn2 vref vdd 0 tamis_drv
xdn3 swn3 bn3 vref vdd 0 tamis_drv
xdn4 swn4 bn4 vref vdd 0 tamis_drv
xdn5 swn5 bn5 vref vdd 0 tamis_drv
xdn6 swn6 bn6 vref vdd 0 tamis_drv
xdn7 swn7 bn7 vref vdd 0 tamis_drv
xdn8 swn8 bn8 vref vdd 0 tamis_drv
xdn9 swn9 bn9 vcm vdd 0 tamis_drvcm
xddn 0 bnd vcm vdd 0 tamis_drvcm

* The higher side grounds capacitor i on the falling clock edge after decision i, 62.5 ns apart
* from 218.75 ns after en rises, and every plate returns to VREF on the next rise of en.
* The return starts 0.2 ns into en's 1 ns edge, because with both on one breakpoint the run
* stopped with a time step too small at ff_1v32_85.
vcp0 cp0 0 pwl(0 0 418.75n 0 419.75n {vddd} 1200.2n {vddd} 1201.2n 0 2418.75n 0 2419.75n {vddd} 3200.2n {vddd} 3201.2n 0)
rcp0 cp0 crp0 1k
xbcp0 swp0 crp0 vddd 0 sg13g2_buf_1
vcp1 cp1 0 pwl(0 0 481.25n 0 482.25n {vddd} 1200.2n {vddd} 1201.2n 0 2481.25n 0 2482.25n {vddd} 3200.2n {vddd} 3201.2n 0)
rcp1 cp1 crp1 1k
xbcp1 swp1 crp1 vddd 0 sg13g2_buf_1
vcp2 cp2 0 pwl(0 0 543.75n 0 544.75n {vddd} 1200.2n {vddd} 1201.2n 0 2543.75n 0 2544.75n {vddd} 3200.2n {vddd} 3201.2n 0)
rcp2 cp2 crp2 1k
xbcp2 swp2 crp2 vddd 0 sg13g2_buf_1
vcp3 cp3 0 pwl(0 0 606.25n 0 607.25n {vddd} 1200.2n {vddd} 1201.2n 0 2606.25n 0 2607.25n {vddd} 3200.2n {vddd} 3201.2n 0)
rcp3 cp3 crp3 1k
xbcp3 swp3 crp3 vddd 0 sg13g2_buf_1
vcp4 cp4 0 pwl(0 0 668.75n 0 669.75n {vddd} 1200.2n {vddd} 1201.2n 0 2668.75n 0 2669.75n {vddd} 3200.2n {vddd} 3201.2n 0)
rcp4 cp4 crp4 1k
xbcp4 swp4 crp4 vddd 0 sg13g2_buf_1
vcp5 cp5 0 pwl(0 0 731.25n 0 732.25n {vddd} 1200.2n {vddd} 1201.2n 0 2731.25n 0 2732.25n {vddd} 3200.2n {vddd} 3201.2n 0)
rcp5 cp5 crp5 1k
xbcp5 swp5 crp5 vddd 0 sg13g2_buf_1
vcp6 cp6 0 pwl(0 0 793.75n 0 794.75n {vddd} 1200.2n {vddd} 1201.2n 0 2793.75n 0 2794.75n {vddd} 3200.2n {vddd} 3201.2n 0)
rcp6 cp6 crp6 1k
xbcp6 swp6 crp6 vddd 0 sg13g2_buf_1
vcp7 cp7 0 pwl(0 0 856.25n 0 857.25n {vddd} 1200.2n {vddd} 1201.2n 0 2856.25n 0 2857.25n {vddd} 3200.2n {vddd} 3201.2n 0)
rcp7 cp7 crp7 1k
xbcp7 swp7 crp7 vddd 0 sg13g2_buf_1
vcp8 cp8 0 pwl(0 0 918.75n 0 919.75n {vddd} 1200.2n {vddd} 1201.2n 0 2918.75n 0 2919.75n {vddd} 3200.2n {vddd} 3201.2n 0)
rcp8 cp8 crp8 1k
xbcp8 swp8 crp8 vddd 0 sg13g2_buf_1
vcp9 cp9 0 pwl(0 0 981.25n 0 982.25n {vddd} 1200.2n {vddd} 1201.2n 0 2981.25n 0 2982.25n {vddd} 3200.2n {vddd} 3201.2n 0)
rcp9 cp9 crp9 1k
xbcp9 swp9 crp9 vddd 0 sg13g2_buf_1
vcn0 cn0 0 pwl(0 0 1418.75n 0 1419.75n {vddd} 2200.2n {vddd} 2201.2n 0 3418.75n 0 3419.75n {vddd} 4200.2n {vddd} 4201.2n 0)
rcn0 cn0 crn0 1k
xbcn0 swn0 crn0 vddd 0 sg13g2_buf_1
vcn1 cn1 0 pwl(0 0 1481.25n 0 1482.25n {vddd} 2200.2n {vddd} 2201.2n 0 3481.25n 0 3482.25n {vddd} 4200.2n {vddd} 4201.2n 0)
rcn1 cn1 crn1 1k
xbcn1 swn1 crn1 vddd 0 sg13g2_buf_1
vcn2 cn2 0 pwl(0 0 1543.75n 0 1544.75n {vddd} 2200.2n {vddd} 2201.2n 0 3543.75n 0 3544.75n {vddd} 4200.2n {vddd} 4201.2n 0)
rcn2 cn2 crn2 1k
xbcn2 swn2 crn2 vddd 0 sg13g2_buf_1
vcn3 cn3 0 pwl(0 0 1606.25n 0 1607.25n {vddd} 2200.2n {vddd} 2201.2n 0 3606.25n 0 3607.25n {vddd} 4200.2n {vddd} 4201.2n 0)
rcn3 cn3 crn3 1k
xbcn3 swn3 crn3 vddd 0 sg13g2_buf_1
vcn4 cn4 0 pwl(0 0 1668.75n 0 1669.75n {vddd} 2200.2n {vddd} 2201.2n 0 3668.75n 0 3669.75n {vddd} 4200.2n {vddd} 4201.2n 0)
rcn4 cn4 crn4 1k
xbcn4 swn4 crn4 vddd 0 sg13g2_buf_1
vcn5 cn5 0 pwl(0 0 1731.25n 0 1732.25n {vddd} 2200.2n {vddd} 2201.2n 0 3731.25n 0 3732.25n {vddd} 4200.2n {vddd} 4201.2n 0)
rcn5 cn5 crn5 1k
xbcn5 swn5 crn5 vddd 0 sg13g2_buf_1
vcn6 cn6 0 pwl(0 0 1793.75n 0 1794.75n {vddd} 2200.2n {vddd} 2201.2n 0 3793.75n 0 3794.75n {vddd} 4200.2n {vddd} 4201.2n 0)
rcn6 cn6 crn6 1k
xbcn6 swn6 crn6 vddd 0 sg13g2_buf_1
vcn7 cn7 0 pwl(0 0 1856.25n 0 1857.25n {vddd} 2200.2n {vddd} 2201.2n 0 3856.25n 0 3857.25n {vddd} 4200.2n {vddd} 4201.2n 0)
rcn7 cn7 crn7 1k
xbcn7 swn7 crn7 vddd 0 sg13g2_buf_1
vcn8 cn8 0 pwl(0 0 1918.75n 0 1919.75n {vddd} 2200.2n {vddd} 2201.2n 0 3918.75n 0 3919.75n {vddd} 4200.2n {vddd} 4201.2n 0)
rcn8 cn8 crn8 1k
xbcn8 swn8 crn8 vddd 0 sg13g2_buf_1
vcn9 cn9 0 pwl(0 0 1981.25n 0 1982.25n {vddd} 2200.2n {vddd} 2201.2n 0 3981.25n 0 3982.25n {vddd} 4200.2n {vddd} 4201.2n 0)
rcn9 cn9 crn9 1k
xbcn9 swn9 crn9 vddd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(tp) v(tn) v(smp) v(vcm) v(vdd) v(xswp.enb) v(xswp.ds) v(xswp.endb) v(xswp.end) v(xswp.g) v(xswp.mid) v(xswp.t) v(xswp.bot) v(xswp.x) v(xswp.k) v(xswn.enb) v(xswn.ds) v(xswn.endb) v(xswn.end) v(xswn.g) v(xswn.mid) v(xswn.t) v(xswn.bot) v(xswn.x) v(xswn.k)
tran 0.1n 4500n 0 0.5n uic
wrdata sw_stress.txt v(inp) v(inn) v(tp) v(tn) v(smp) v(vcm) v(vdd) v(xswp.enb) v(xswp.ds) v(xswp.endb) v(xswp.end) v(xswp.g) v(xswp.mid) v(xswp.t) v(xswp.bot) v(xswp.x) v(xswp.k) v(xswn.enb) v(xswn.ds) v(xswn.endb) v(xswn.end) v(xswn.g) v(xswn.mid) v(xswn.t) v(xswn.bot) v(xswn.x) v(xswn.k)
echo "samples = 5"
.endc
.end
