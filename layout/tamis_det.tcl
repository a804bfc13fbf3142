# tamis_det layout

# start from an empty cell, since load would read an old one
file delete -force tamis_det.mag
box 0 0 0 0
load tamis_det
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
# Metal2 for a row routed down, Metal4 for a row routed up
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
        terminal $px $py $route $net $channel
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
    terminal $cx $vy $route $gate $channel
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

# Metal4 link at the side, with a via onto each track it joins
proc link {x net points} {
    set low [lindex $points 0]
    set high [lindex $points end]
    rect metal4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    foreach y $points { cut via3 $x $y }
    foreach {channel y} [array get ::track *,$net] {
        lappend ::span($channel) $x
    }
}

# Metal1 rail on a tap strip from t1 to t2, tied up to Metal4 at x
proc rail {tap contact x1 x2 y tie t1 t2} {
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $tap $t1 [expr {$y - 0.15}] $t2 [expr {$y + 0.15}]
    rect $contact [expr {$t1 + 0.1}] [expr {$y - 0.08}] [expr {$t2 - 0.1}] [expr {$y + 0.08}]
    rect metal2 [expr {$tie - 0.1}] [expr {$y - 0.36}] [expr {$tie + 0.1}] [expr {$y + 0.36}]
    rect metal3 [expr {$tie - 0.1}] [expr {$y - 0.36}] [expr {$tie + 0.1}] [expr {$y + 0.36}]
    cut via1 $tie $y
    cut via2 $tie $y
}

# tracks, bottom to top
set ys 2.6
foreach net {vss xs1 xs2 fb fd opb op on onb alike xm dly ckb ck m1 m2 fa s1 s2 fc pd mo_mid meta vdd} {
    set track(c1,$net) $ys
    set ys [expr {$ys + 0.5}]
}

# XNOR and input inverters, then clock buffers, master, slave and the output gate, left
# to right. The op and on devices mirror about the inverters' centre, and their tracks
# lie side by side between opb and onb, so that both inputs load the comparator alike.
set row 15.2
mos MXP2 sg13_lv_pmos 0.6 0.13 0 $row down 1 {vdd onb xm} c1
mos MXP1 sg13_lv_pmos 0.6 0.13 1.6 $row down 1 {vdd op xm} c1
mos MIPp sg13_lv_pmos 0.5 0.13 3.2 $row down 1 {vdd op opb} c1
mos MINp sg13_lv_pmos 0.5 0.13 4.8 $row down 1 {vdd on onb} c1
mos MXP4 sg13_lv_pmos 0.6 0.13 6.4 $row down 1 {xm on alike} c1
mos MXP3 sg13_lv_pmos 0.6 0.13 8.0 $row down 1 {xm opb alike} c1
mos MCBp sg13_lv_pmos 0.5 0.13 9.6 $row down 1 {vdd dly ckb} c1
mos MCKp sg13_lv_pmos 0.5 0.13 11.2 $row down 1 {vdd ckb ck} c1
mos MTAP sg13_lv_pmos 0.3 0.13 12.8 $row down 1 {alike ck m1} c1
mos MMp sg13_lv_pmos 0.5 0.13 14.4 $row down 1 {vdd m1 m2} c1
mos MFA1 sg13_lv_pmos 0.3 0.13 16.0 $row down 1 {vdd m2 fa} c1
mos MFA2 sg13_lv_pmos 0.3 0.13 17.6 $row down 1 {fa ckb m1} c1
mos MTBP sg13_lv_pmos 0.3 0.13 19.2 $row down 1 {m2 ckb s1} c1
mos MSp sg13_lv_pmos 0.5 0.13 20.8 $row down 1 {vdd s1 s2} c1
mos MFB1 sg13_lv_pmos 0.3 0.13 22.4 $row down 1 {vdd s2 fc} c1
mos MFB2 sg13_lv_pmos 0.3 0.13 24.0 $row down 1 {fc ck s1} c1
mos MOpa sg13_lv_pmos 1.0 0.13 25.6 $row down 1 {vdd s1 mo_mid} c1
mos MOpb sg13_lv_pmos 1.0 0.13 27.2 $row down 1 {mo_mid pd meta} c1

set row 1.4
mos MXN2 sg13_lv_nmos 0.3 0.13 0 $row up 1 {xs1 onb vss} c1
mos MXN1 sg13_lv_nmos 0.3 0.13 1.6 $row up 1 {alike op xs1} c1
mos MIPn sg13_lv_nmos 0.3 0.13 3.2 $row up 1 {vss op opb} c1
mos MINn sg13_lv_nmos 0.3 0.13 4.8 $row up 1 {vss on onb} c1
mos MXN3 sg13_lv_nmos 0.3 0.13 6.4 $row up 1 {alike on xs2} c1
mos MXN4 sg13_lv_nmos 0.3 0.13 8.0 $row up 1 {xs2 opb vss} c1
mos MCBn sg13_lv_nmos 0.3 0.13 9.6 $row up 1 {vss dly ckb} c1
mos MCKn sg13_lv_nmos 0.3 0.13 11.2 $row up 1 {vss ckb ck} c1
mos MTA sg13_lv_nmos 0.3 0.13 12.8 $row up 1 {alike ckb m1} c1
mos MMn sg13_lv_nmos 0.3 0.13 14.4 $row up 1 {vss m1 m2} c1
mos MFA3 sg13_lv_nmos 0.3 0.13 16.0 $row up 1 {m1 ck fb} c1
mos MFA4 sg13_lv_nmos 0.3 0.13 17.6 $row up 1 {fb m2 vss} c1
mos MTB sg13_lv_nmos 0.3 0.13 19.2 $row up 1 {m2 ck s1} c1
mos MSn sg13_lv_nmos 0.3 0.13 20.8 $row up 1 {vss s1 s2} c1
mos MFB3 sg13_lv_nmos 0.3 0.13 22.4 $row up 1 {s1 ckb fd} c1
mos MFB4 sg13_lv_nmos 0.3 0.13 24.0 $row up 1 {fd s2 vss} c1
mos MOna sg13_lv_nmos 0.4 0.13 25.6 $row up 1 {vss s1 meta} c1
mos MOnb sg13_lv_nmos 0.4 0.13 27.2 $row up 1 {meta pd vss} c1

# well, taps and rails
rect nwell -1.0 14.2 28.6 17.3
rail nsd nsc -1.9 28.5 16.9 -1.6 -0.7 28.3
rail psd psc -2.4 28.5 0 -2.1 -2.2 28.3

# rails down to their tracks
link -1.6 vdd [list $track(c1,vdd) 16.9]
link -2.1 vss [list 0 $track(c1,vss)]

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
pin op c1 1
pin on c1 2
pin dly c1 3
pin pd c1 4
pin meta c1 5
box -1.8 16.9 -1.8 16.9
label vdd c metal1
port make 6
box -2.3 0 -2.3 0
label vss c metal1
port make 7

select top cell
writeall force
gds write tamis_det.gds
quit -noprompt
