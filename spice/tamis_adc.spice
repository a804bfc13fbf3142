* TAMIS converter assembly

.subckt tamis_adc vinp vinn vref vcm ibias smp clkc tdsel0 tdsel1 tdsel2 tdsel3 tdsel4 tdsel5
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9
+ pd dithp dithn q meta vdd vss

* sampling switches, top-plate sampling
* No opposite-input dummies. The leakage they cancel is set by each plate's own voltage, so
* they help only once the plates have met, and their capacitance costs full scale.
xswp vinp tp smp vcm vdd vss tamis_sw
xswn vinn tn smp vcm vdd vss tamis_sw

* bridge-node reset to VREF while sampling, with the middle of each dither unit
xrsp vref xp smp vdd vss tamis_rst
xrsn vref xn smp vdd vss tamis_rst
xrmp vref bpm smp vdd vss tamis_rst
xrmn vref bnm smp vdd vss tamis_rst

* capacitor arrays
xcdp tp xp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd bpm tamis_cdac
xcdn tn xn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd bnm tamis_cdac

* bottom-plate drivers, P side
xdp0 swp0 bp0 vref vdd vss tamis_drv
xdp1 swp1 bp1 vref vdd vss tamis_drv
xdp2 swp2 bp2 vref vdd vss tamis_drv
xdp3 swp3 bp3 vref vdd vss tamis_drv
xdp4 swp4 bp4 vref vdd vss tamis_drv
xdp5 swp5 bp5 vref vdd vss tamis_drv
xdp6 swp6 bp6 vref vdd vss tamis_drv
xdp7 swp7 bp7 vref vdd vss tamis_drv
xdp8 swp8 bp8 vref vdd vss tamis_drv
xdp9 swp9 bp9 vcm vdd vss tamis_drvcm

* bottom-plate drivers, N side
xdn0 swn0 bn0 vref vdd vss tamis_drv
xdn1 swn1 bn1 vref vdd vss tamis_drv
xdn2 swn2 bn2 vref vdd vss tamis_drv
xdn3 swn3 bn3 vref vdd vss tamis_drv
xdn4 swn4 bn4 vref vdd vss tamis_drv
xdn5 swn5 bn5 vref vdd vss tamis_drv
xdn6 swn6 bn6 vref vdd vss tamis_drv
xdn7 swn7 bn7 vref vdd vss tamis_drv
xdn8 swn8 bn8 vref vdd vss tamis_drv
xdn9 swn9 bn9 vcm vdd vss tamis_drvcm

* dither units on x, one a side, lowered from VCM on opposite values of the LFSR bit so that
* the dither is zero-mean
xddp dithp bpd vcm vdd vss tamis_drvcm
xddn dithn bnd vcm vdd vss tamis_drvcm

* comparator, detector and delay
xcmp tp tn clkc q qb op on vdd vss tamis_cmp
xdet op on dly pd meta vdd vss tamis_det
xdly clkc dly ibias tdsel0 tdsel1 tdsel2 tdsel3 tdsel4 tdsel5 pd vdd vss tamis_dly

* estimated wire loads
xwires tp tn xp xn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 op on q clkc dly vss tamis_wires
.ends
