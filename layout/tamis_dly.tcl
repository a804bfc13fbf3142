# tamis_dly layout

# start from an empty cell, since load would read an old one
file delete -force tamis_dly.mag
box 0 0 0 0
load tamis_dly
cellname delete (UNNAMED)
box 0 0 0 0

set cuts {}

proc num {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box [num $x1] [num $y1] [num $x2] [num $y2]
    paint $layer
}

# cuts are painted last, over their metals
proc cut {layer x y {half 0.1}} {
    lappend ::cuts [list $layer $x $y $half]
}

# place a kit device by its origin
proc place {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [num $x] [num $y]
    identify $name
}

proc label_at {name} {
    findlabel $name
    lassign [box values] x y
    return [list $x $y]
}

# MOS device with its terminals taken to channel tracks: S/D and gate columns on
# Metal2 for a row routed down, Metal4 for a row routed up; a terminal named -
# gets no column and is joined by hand
proc mos {name type w l x y route side nets channel} {
    if {$route eq "down"} {
        place $name $type $x $y w $w l $l nf 1 topc 1 botc 0 viagate 0
    } else {
        place $name $type $x $y w $w l $l nf 1 topc 0 botc 1 viagate 0
    }
    lassign $nets left gate right
    set a [label_at $name/D]
    set b [label_at $name/S]
    if {[lindex $a 0] > [lindex $b 0]} { lassign [list $a $b] b a }
    set reach [expr {abs([lindex $a 0] - $x)}]
    lassign [label_at $name/G] gx gy

    # source and drain
    foreach point [list $a $b] net [list $left $right] {
        lassign $point px py
        if {$route eq "down"} {
            rect metal1 [expr {$px - 0.13}] [expr {$py - 0.3}] [expr {$px + 0.13}] [expr {$py + 0.1}]
        } else {
            rect metal1 [expr {$px - 0.13}] [expr {$py - 0.1}] [expr {$px + 0.13}] [expr {$py + 0.3}]
        }
        if {$net ne "-"} { terminal $px $py $route $net $channel }
    }

    # gate column beside the device, on the side given
    set cx [expr {$x + $side * ($reach + 0.51)}]
    if {$route eq "down"} {
        set y1 [expr {$gy - 0.08}]
        set y2 [expr {$gy + 0.16}]
        set vy [expr {$gy + 0.04}]
    } else {
        set y1 [expr {$gy - 0.16}]
        set y2 [expr {$gy + 0.08}]
        set vy [expr {$gy - 0.04}]
    }
    if {$side > 0} {
        rect metal1 [expr {$gx - 0.13}] $y1 [expr {$cx + 0.16}] $y2
    } else {
        rect metal1 [expr {$cx - 0.16}] $y1 [expr {$gx + 0.13}] $y2
    }
    cut via1 $cx $vy
    if {$route eq "down"} {
        rect metal2 [expr {$cx - 0.1}] [expr {$vy - 0.15}] [expr {$cx + 0.1}] [expr {$vy + 0.15}]
    }
    if {$gate ne "-"} { terminal $cx $vy $route $gate $channel }
}

# one terminal on Metal2 taken to its net's track
proc terminal {x y route net channel} {
    set ty $::track($channel,$net)
    lappend ::span($channel,$net) $x
    if {$route eq "down"} {
        rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y
        cut via2 $x $ty
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.52}]
        rect metal3 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.52}]
        cut via2 $x $y
        cut via3 $x $y
        rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
        cut via3 $x $ty
    }
}

# Metal4 link from low to high, with a via onto every track of its net in that
# range
proc link {x net low high} {
    rect metal4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    foreach key [array names ::track] {
        set y $::track($key)
        if {[lindex [split $key ,] 1] eq $net && $y >= $low && $y <= $high} {
            cut via3 $x $y
            lappend ::span($key) $x
        }
    }
}

# Metal1 rail on a tap strip from t1 to t2, tied up to Metal3 at each x in ties
proc rail {tap contact x1 x2 y ties t1 t2} {
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $tap $t1 [expr {$y - 0.15}] $t2 [expr {$y + 0.15}]
    rect $contact [expr {$t1 + 0.1}] [expr {$y - 0.08}] [expr {$t2 - 0.1}] [expr {$y + 0.08}]
    foreach tie $ties {
        rect metal2 [expr {$tie - 0.1}] [expr {$y - 0.36}] [expr {$tie + 0.1}] [expr {$y + 0.36}]
        rect metal3 [expr {$tie - 0.1}] [expr {$y - 0.36}] [expr {$tie + 0.1}] [expr {$y + 0.36}]
        cut via1 $tie $y
        cut via2 $tie $y
    }
}

# channel tracks from y upwards at the least Metal3 pitch; - leaves a track free
proc tracks {channel y names} {
    foreach name $names {
        if {$name ne "-"} { set ::track($channel,$name) $y }
        set y [expr {$y + 0.42}]
    }
    return [expr {$y - 0.42}]
}

# Ramp capacitor with its top plate taken through TopMetal1 to a Metal5 island
# over the top net's track, on the side given, and its bottom plate down from
# its right edge to the bottom net's track, if one is named
proc mim {name a x y top bottom side} {
    place $name cap_cmim $x $y w $a l $a
    set plate [expr {$a / 2.0 + 0.6}]
    set vx [expr {$x + $side * ($plate + 0.6)}]
    set vy $::track(c2,$top)
    lappend ::span(c2,$top) $vx

    # top plate
    if {$side > 0} {
        rect metal6 $x [expr {$vy - 0.82}] [expr {$vx + 0.82}] [expr {$vy + 0.82}]
    } else {
        rect metal6 [expr {$vx - 0.82}] [expr {$vy - 0.82}] $x [expr {$vy + 0.82}]
    }
    rect metal5 [expr {$vx - 0.35}] [expr {$vy - 0.35}] [expr {$vx + 0.35}] [expr {$vy + 0.35}]
    rect metal4 [expr {$vx - 0.2}] [expr {$vy - 0.2}] [expr {$vx + 0.2}] [expr {$vy + 0.2}]
    cut via5 $vx $vy 0.31
    cut via4 $vx $vy
    cut via3 $vx $vy

    # bottom plate
    if {$bottom eq ""} return
    set gx [expr {$x + $plate - 0.55}]
    set gy $::track(c2,$bottom)
    lappend ::span(c2,$bottom) $gx
    rect metal4 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]
    cut via4 $gx $gy
    cut via3 $gx $gy
}

# Rows and channels, bottom to top: the mirror's unit row over the first vss
# rail, channel C1, a second vss rail, the NMOS of the logic, channel C2 and the
# PMOS under the vdd rail. The links between the channels run in a gap in the
# middle of the unit row. The logic sits over the right half with the trip and
# ramp devices next to the links, and the ramp capacitors over the left half.
# Wiring on the ramp and on a floating top plate adds to the smallest ramp
# capacitance, and the trip node is charged by a PMOS that is barely on, so
# these nets are kept short and clear of other tracks: the trip node on the
# lowest track of C2 with a free track above it and one column down from the
# PMOS, the sum node next to it so that its NMOS columns stay short beside the
# ramp's, and the ramp and the top plates on the highest tracks, a free track
# apart.
set rail1 0
set row1 1.4
set top [tracks c1 2.6 {ibias vss sum f0 f1 f2 f3 trip}]
set rail2 [expr {$top + 1.3}]
set row2 [expr {$rail2 + 1.5}]
set top [tracks c2 [expr {$row2 + 1.3}] {trip - sum inb ibias in pd o1 sel0 out sel1 sel2 sel3 sel4 sel5 sel4n sel5n f0 f1 f2 f3 vdd vss - top2 top1 - ramp}]
set row3 [expr {$top + 1.4}]
set rail3 [expr {$row3 + 1.7}]

# Mirror legs: 28 equal units in one row, mirrored about the gap in the middle,
# each group spread over the row (R diode, B base, U0 to U3 fine bits, K the
# trip's load), with a dummy at each end. Outermost first; the odd U0 and K sit
# on either side of the gap.
set half {D B U3 B U2 U3 B R U3 U1 B U2 U3 B U0}
set legs(R) {MR0 MR1}
set legs(B) {MB0 MB1 MB2 MB3 MB4 MB5 MB6 MB7 MB8 MB9}
set legs(U0) {MU0}
set legs(U1) {MU1 MU2}
set legs(U2) {MU3 MU4 MU5 MU6}
set legs(U3) {MU7 MU8 MU9 MU10 MU11 MU12 MU13 MU14}
set legs(K) {MK}
set drain(R) ibias
set drain(B) sum
set drain(U0) f0
set drain(U1) f1
set drain(U2) f2
set drain(U3) f3
set drain(K) trip
set dummies 0

proc unit {group x side} {
    if {$group eq "D"} {
        set name DUM[incr ::dummies]
        set nets {vss vss vss}
    } else {
        set name [lindex $::legs($group) 0]
        set ::legs($group) [lrange $::legs($group) 1 end]
        if {$side > 0} {
            set nets [list $::drain($group) ibias vss]
        } else {
            set nets [list vss ibias $::drain($group)]
        }
    }
    mos $name sg13_lv_nmos 0.5 2 $x $::row1 up $side $nets c1
}

set pitch 3.4
set count [llength $half]
for {set index 0} {$index < $count} {incr index} {
    set group [lindex $half $index]
    set offset [expr {4.0 + ($count - 1 - $index) * $pitch}]
    unit $group [expr {-$offset}] 1
    if {$group eq "U0"} { set group K }
    unit $group $offset -1
}
set edge [expr {4.0 + ($count - 1) * $pitch + 2.2}]

# logic NMOS, from the trip and the ramp switch outwards
set row $row2
mos MDr sg13_lv_nmos 0.3 0.13 2.8 $row up 1 {vss pd trip} c2
mos MO1n sg13_lv_nmos 0.3 0.13 4.4 $row up 1 {vss trip o1} c2
mos MIN sg13_lv_nmos 1.0 0.13 6.0 $row up 1 {ramp in sum} c2
mos MO2n sg13_lv_nmos 0.5 0.13 7.6 $row up 1 {vss o1 out} c2
mos MOFF sg13_lv_nmos 0.3 0.13 9.2 $row up 1 {vss pd ibias} c2
mos MDUMP sg13_lv_nmos 1.0 0.13 10.8 $row up 1 {vdd inb sum} c2
mos MIVn sg13_lv_nmos 0.3 0.13 12.4 $row up 1 {vss in inb} c2
mos MI4n sg13_lv_nmos 0.3 0.13 14.0 $row up 1 {vss sel4 sel4n} c2
mos MI5n sg13_lv_nmos 0.3 0.13 15.6 $row up 1 {vss sel5 sel5n} c2
mos MS0 sg13_lv_nmos 0.5 0.13 17.2 $row up 1 {f0 sel0 sum} c2
mos MS1 sg13_lv_nmos 0.5 0.13 18.8 $row up 1 {f1 sel1 sum} c2
mos MS2 sg13_lv_nmos 0.5 0.13 20.4 $row up 1 {f2 sel2 sum} c2
mos MS3 sg13_lv_nmos 0.5 0.13 22.0 $row up 1 {f3 sel3 sum} c2

# logic PMOS, the plate switches nearest the capacitors
set row $row3
mos MC2 sg13_lv_pmos 1.0 0.13 2.4 $row down 1 {vdd sel5n top2} c2
mos MC1 sg13_lv_pmos 1.0 0.13 4.0 $row down 1 {vdd sel4n top1} c2
mos MPRE sg13_lv_pmos 1.0 0.13 5.6 $row down 1 {vdd in ramp} c2
mos MDp sg13_lv_pmos 0.5 0.13 8.0 $row down -1 {vdd ramp trip} c2
mos MO1p sg13_lv_pmos 0.6 0.13 9.6 $row down -1 {vdd - o1} c2
mos MO2p sg13_lv_pmos 1.0 0.13 11.2 $row down 1 {vdd o1 out} c2
mos MIVp sg13_lv_pmos 0.5 0.13 12.8 $row down 1 {vdd in inb} c2
mos MI4p sg13_lv_pmos 0.5 0.13 14.4 $row down 1 {vdd sel4 sel4n} c2
mos MI5p sg13_lv_pmos 0.5 0.13 16.0 $row down 1 {vdd sel5 sel5n} c2

# MO1p's gate joined to MDp's drain on Metal2 above the row, so that the trip
# node has one column down
lassign [label_at MDp/D] dx dy
lassign [label_at MDp/S] sx sy
set tx [expr {max($dx, $sx)}]
lassign [label_at MO1p/G] gx gy
set vy [expr {$gy + 0.04}]
lassign [label_at MO1p/S] ox oy
set cx [expr {$gx - abs($ox - $gx) - 0.51}]
rect metal2 [expr {$tx - 0.1}] [expr {$dy - 0.1}] [expr {$tx + 0.1}] [expr {$vy + 0.15}]
rect metal2 [expr {$tx - 0.1}] [expr {$vy - 0.15}] [expr {$cx + 0.1}] [expr {$vy + 0.15}]

# Ramp capacitors in a row to the left, smallest nearest the logic. C0 sits
# lower, over the vss track. C1 and C2 share one bottom plate through a Metal5
# bridge above C2's island, so that the ramp track ends at C1.
set middle $track(c2,ramp)
mim C0 3 -5.9 [expr {$middle - 0.8}] ramp vss 1
mim C1 5 -13.7 $middle top1 ramp 1
mim C2 8.2 -24.1 $middle top2 "" 1
rect metal5 -19.5 [expr {$middle + 0.5}] -16.7 [expr {$middle + 3.1}]

# wells, taps and rails
rect nwell 1.2 [expr {$row3 - 1.0}] 16.9 [expr {$rail3 + 0.5}]
rail psd psc [expr {-$edge - 0.3}] [expr {$edge + 0.3}] $rail1 {-1.35} [expr {-$edge}] $edge
rail psd psc -2.3 23.3 $rail2 {-1.35} -2.0 23.0
rail nsd nsc -2.6 16.6 $rail3 {-2.25} 1.8 16.3

# links between the channels and the rails, in the gap of the unit row, with a
# free place beside the trip link
link -2.25 vdd $track(c2,vdd) $rail3
cut via3 -2.25 $rail3
link -1.8 ibias $track(c1,ibias) $track(c2,ibias)
link -1.35 vss $rail1 $track(c2,vss)
foreach y [list $rail1 $rail2] { cut via3 -1.35 $y }
link -0.9 sum $track(c1,sum) $track(c2,sum)
link -0.45 f0 $track(c1,f0) $track(c2,f0)
link 0 f1 $track(c1,f1) $track(c2,f1)
link 0.45 f2 $track(c1,f2) $track(c2,f2)
link 0.9 f3 $track(c1,f3) $track(c2,f3)
link 1.8 trip $track(c1,trip) $track(c2,trip)

# tracks across the span of their columns, long enough for Metal3's least area
foreach key [array names track] {
    if {![info exists span($key)]} continue
    set xs [lsort -real $span($key)]
    set y $track($key)
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.8)}]
    rect metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

foreach item $cuts {
    lassign $item layer x y half
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ports, in the schematic's order
proc pin {net channel {index 0}} {
    set x [expr {[lindex [lsort -real $::span($channel,$net)] 0] - 0.125}]
    box [num $x] [num $::track($channel,$net)] [num $x] [num $::track($channel,$net)]
    label $net c metal3
    if {$index > 0} { port make $index }
}
pin in c2 1
pin out c2 2
pin ibias c2 3
pin sel0 c2 4
pin sel1 c2 5
pin sel2 c2 6
pin sel3 c2 7
pin sel4 c2 8
pin sel5 c2 9
pin pd c2 10
box 0.0 [num $rail3] 0.0 [num $rail3]
label vdd c metal1
port make 11
box [num [expr {-$edge}]] [num $rail1] [num [expr {-$edge}]] [num $rail1]
label vss c metal1
port make 12

select top cell
writeall force
gds write tamis_dly.gds
quit -noprompt
