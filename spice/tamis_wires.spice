* TAMIS estimated wire loads

* Each block loses its lines here once it is drawn and extracted. Values are
* estimates for a compact floorplan: 0.2 fF/um of Metal2 over substrate. The drawn
* comparator and detector carry their own op, on and q wiring.

.subckt tamis_wires tp tn xp xn
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9
+ op on q clkc dly vss

* top plates, 10 um to the comparator
ctp tp vss 2f
ctn tn vss 2f

* bridge nodes
cxp xp vss 0.5f
cxn xn vss 0.5f

* bottom plates, the larger groups span more of the array
cbp0 bp0 vss 3f
cbp1 bp1 vss 2f
cbp2 bp2 vss 1.5f
cbp3 bp3 vss 1f
cbp4 bp4 vss 1f
cbp5 bp5 vss 1.5f
cbp6 bp6 vss 1f
cbp7 bp7 vss 1f
cbp8 bp8 vss 1f
cbp9 bp9 vss 1f
cbn0 bn0 vss 3f
cbn1 bn1 vss 2f
cbn2 bn2 vss 1.5f
cbn3 bn3 vss 1f
cbn4 bn4 vss 1f
cbn5 bn5 vss 1.5f
cbn6 bn6 vss 1f
cbn7 bn7 vss 1f
cbn8 bn8 vss 1f
cbn9 bn9 vss 1f

* core nets between the cells
cclkc clkc vss 5f
cdly dly vss 1f
.ends
