# tamis_cmp layout

# start from an empty cell, since load would read an old one
file delete -force tamis_cmp.mag
box 0 0 0 0
load tamis_cmp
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
# Metal2 for a row routed down, Metal4 for a row routed up. Side 0 ties the gate
# of a dummy straight up to the rail above on Metal1.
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

    # dummy gate to the rail
    if {$side == 0} {
        rect metal1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.13}] $::rail1
        return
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

# Metal4 link at the side from low to high, with a via onto every track of its
# net in that range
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

# channel tracks from y upwards at the least Metal3 pitch; a name with + is a
# shield of that supply, joined only at the links
proc tracks {channel y names} {
    set count 0
    foreach name $names {
        if {[string index $name 0] eq "+"} {
            set ::track($channel,[string range $name 1 end],[incr count]) $y
        } else {
            set ::track($channel,$name) $y
        }
        set y [expr {$y + 0.42}]
    }
    return [expr {$y - 0.42}]
}

# integration capacitor of side a: top plate to the net's track through
# TopMetal1, bottom plate down to a ground track; inward is +1 when the block
# lies to the right
proc mim {name a x y inward net ground} {
    place $name cap_cmim $x $y w $a l $a
    set plate [expr {$a / 2.0 + 0.6}]
    set vx [expr {$x + $inward * ($plate + 0.6)}]
    set vy $::track(c2,$net)
    set gx [expr {$x + $inward * ($plate - 0.55)}]
    set gy $::track($ground)
    lappend ::span(c2,$net) $vx
    lappend ::span($ground) $gx

    # top plate out to a Metal5 island beside the bottom plate
    if {$inward > 0} {
        rect metal6 [expr {$x + 1.0}] [expr {$vy - 0.82}] [expr {$vx + 0.82}] [expr {$vy + 0.82}]
    } else {
        rect metal6 [expr {$vx - 0.82}] [expr {$vy - 0.82}] [expr {$x - 1.0}] [expr {$vy + 0.82}]
    }
    rect metal5 [expr {$vx - 0.35}] [expr {$vy - 0.35}] [expr {$vx + 0.35}] [expr {$vy + 0.35}]
    rect metal4 [expr {$vx - 0.2}] [expr {$vy - 0.2}] [expr {$vx + 0.2}] [expr {$vy + 0.2}]
    cut via5 $vx $vy 0.31
    cut via4 $vx $vy
    cut via3 $vx $vy

    # bottom plate
    rect metal4 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]
    cut via4 $gx $gy
    cut via3 $gx $gy
}

# Rows and channels, bottom to top: the SR latch and output inverters (P3, C3,
# N2) below the shared vss rail, then the StrongARM (N, C2, P2) and its input
# pair (C1, P1). Keeping the latch apart keeps op and on short. Each of xn, xp,
# op, on, inp and inn has a supply shield on both sides, so that the two halves
# couple alike.
set rail3 0
set row3 1.4
set top [tracks c3 2.6 {vdd q qb onb opb on op mqb_mid mq_mid vss}]
set row4 [expr {$top + 1.2}]
set rail [expr {$row4 + 1.3}]
set row0 [expr {$rail + 1.4}]
set top [tracks c2 [expr {$row0 + 1.2}] {vss +vdd on +vss op +vdd xn +vss xp +vdd clk clkb vdd}]
set row2 [expr {$top + 1.2}]
set top [tracks c1 [expr {$row2 + 1.4}] {+vdd xn +vdd xp +vdd inn +vdd inp +vdd tail clkb vdd}]
set row1 [expr {$top + 1.3}]
set rail1 [expr {$row1 + 1.7}]

# Input pair: common-centroid quad M1 M2 M2 M1 with dummies at the ends and in
# the middle, and the tail split outside them. Every input device has its gate
# column between itself and a dummy, with a tail column on one side and a
# dummy's vdd column on the other, so that inp and inn see the same neighbours.
set row $row1
mos MTa sg13_lv_pmos 0.8 0.3 -6.0 $row down -1 {vdd clkb tail} c1
mos DL sg13_lv_pmos 1.25 0.3 -4.65 $row down 0 {vdd vdd vdd} c1
mos M1a sg13_lv_pmos 1.25 0.3 -3.0 $row down -1 {tail inp xn} c1
mos M2a sg13_lv_pmos 1.25 0.3 -1.65 $row down 1 {xp inn tail} c1
mos DC sg13_lv_pmos 1.25 0.3 0 $row down 0 {vdd vdd vdd} c1
mos M2b sg13_lv_pmos 1.25 0.3 1.65 $row down -1 {tail inn xp} c1
mos M1b sg13_lv_pmos 1.25 0.3 3.0 $row down 1 {xn inp tail} c1
mos DR sg13_lv_pmos 1.25 0.3 4.65 $row down 0 {vdd vdd vdd} c1
mos MTb sg13_lv_pmos 0.8 0.3 6.0 $row down 1 {tail clkb vdd} c1

# Both input tracks span the outer columns. The inp columns stop at their own
# track. Run on to the inn track, they gave inp 0.14 fF more than inn, because
# the inn columns shield each other's lower ends while the inp columns have open
# space outside them.
lappend span(c1,inn) {*}$span(c1,inp)

# Cross-coupled PMOS interdigitated M3 M4 M3 M4, the xn half on the left. The
# right half is the left one mirrored with the halves swapped, and each gate
# column lies beside a source or its own net.
set row $row2
mos M3a sg13_lv_pmos 1.0 0.26 -2.4 $row down -1 {xn op on} c2
mos M4a sg13_lv_pmos 1.0 0.26 -0.8 $row down -1 {xp on op} c2
mos M3b sg13_lv_pmos 1.0 0.26 0.8 $row down 1 {on op xn} c2
mos M4b sg13_lv_pmos 1.0 0.26 2.4 $row down 1 {op on xp} c2
mos MCKp sg13_lv_pmos 1.0 0.13 5.6 $row down 1 {clkb clk vdd} c2

# cross-coupled NMOS interdigitated M5 M6 M5 M6, and the resets mirrored
set row $row0
mos MR1 sg13_lv_nmos 0.3 0.13 -5.6 $row up -1 {xn clkb vss} c2
mos MR3 sg13_lv_nmos 0.3 0.13 -4.0 $row up -1 {on clkb vss} c2
mos M5a sg13_lv_nmos 0.6 0.26 -2.4 $row up -1 {vss op on} c2
mos M6a sg13_lv_nmos 0.6 0.26 -0.8 $row up -1 {vss on op} c2
mos M5b sg13_lv_nmos 0.6 0.26 0.8 $row up 1 {on op vss} c2
mos M6b sg13_lv_nmos 0.6 0.26 2.4 $row up 1 {op on vss} c2
mos MR4 sg13_lv_nmos 0.3 0.13 4.0 $row up 1 {vss clkb op} c2
mos MR2 sg13_lv_nmos 0.3 0.13 5.6 $row up 1 {vss clkb xp} c2
mos MCKn sg13_lv_nmos 0.5 0.13 7.2 $row up 1 {clkb clk vss} c2

# output inverters and the NAND latch, the qb half on the left
set row $row4
mos MQBnb sg13_lv_nmos 0.6 0.13 -4.0 $row down -1 {vss q mqb_mid} c3
mos MQBna sg13_lv_nmos 0.6 0.13 -2.4 $row down -1 {mqb_mid onb qb} c3
mos MBNn sg13_lv_nmos 0.3 0.13 -0.8 $row down -1 {vss on onb} c3
mos MBPn sg13_lv_nmos 0.3 0.13 0.8 $row down 1 {opb op vss} c3
mos MQna sg13_lv_nmos 0.6 0.13 2.4 $row down 1 {q opb mq_mid} c3
mos MQnb sg13_lv_nmos 0.6 0.13 4.0 $row down 1 {mq_mid qb vss} c3

set row $row3
mos MQBpb sg13_lv_pmos 0.6 0.13 -4.0 $row up -1 {vdd q qb} c3
mos MQBpa sg13_lv_pmos 0.6 0.13 -2.4 $row up -1 {vdd onb qb} c3
mos MBNp sg13_lv_pmos 0.5 0.13 -0.8 $row up -1 {vdd on onb} c3
mos MBPp sg13_lv_pmos 0.5 0.13 0.8 $row up 1 {opb op vdd} c3
mos MQpa sg13_lv_pmos 0.6 0.13 2.4 $row up 1 {q opb vdd} c3
mos MQpb sg13_lv_pmos 0.6 0.13 4.0 $row up 1 {q qb vdd} c3

# integration capacitors, mirrored about the centre line
set middle [expr {($track(c2,xn) + $track(c2,xp)) / 2}]
mim C1 5 -15.1 $middle 1 xn c2,vss,2
mim C2 5 15.1 $middle -1 xp c2,vss,2

# wells, taps and rails
rect nwell -8.9 [expr {$row2 - 1.0}] 8.9 [expr {$rail1 + 0.5}]
rect nwell -5.4 -0.45 5.4 [expr {$row3 + 1.0}]
rail nsd nsc -9.4 9.4 $rail1 {-9.0 9.0} -8.5 8.5
rail nsd nsc -9.4 9.4 $rail3 {-9.0 9.0} -5.0 5.0
rail psd psc -10.4 10.4 $rail {-10.0 10.0} -9.6 9.6

# links between the channels and the rails, mirrored; clkb on the centre line
foreach side {-1 1} {
    link [expr {$side * 9.0}] vdd $rail3 $rail1
    link [expr {$side * 10.0}] vss $track(c3,vss) $track(c2,vss,4)
    foreach y [list $rail3 $rail1] { cut via3 [expr {$side * 9.0}] $y }
    cut via3 [expr {$side * 10.0}] $rail
}
link -9.5 xn $track(c2,xn) $track(c1,xn)
link 9.5 xp $track(c2,xp) $track(c1,xp)
link -10.5 on $track(c3,on) $track(c2,on)
link 10.5 op $track(c3,op) $track(c2,op)
link 0 clkb $track(c2,clkb) $track(c1,clkb)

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

# ports, in the schematic's order, and the integration nodes by name; inn is
# labelled at the right end of its track, mirroring inp
proc pin {net channel {index 0} {end left}} {
    set xs [lsort -real $::span($channel,$net)]
    if {$end eq "left"} {
        set x [expr {[lindex $xs 0] - 0.125}]
    } else {
        set x [expr {[lindex $xs end] + 0.125}]
    }
    box [num $x] [num $::track($channel,$net)] [num $x] [num $::track($channel,$net)]
    label $net c metal3
    if {$index > 0} { port make $index }
}
pin inp c1 1
pin inn c1 2 right
pin clk c2 3
pin q c3 4
pin qb c3 5
pin op c2 6
pin on c2 7
box -9.3 [num $rail1] -9.3 [num $rail1]
label vdd c metal1
port make 8
box -10.3 [num $rail] -10.3 [num $rail]
label vss c metal1
port make 9
pin xn c1
pin xp c1

select top cell
writeall force
gds write tamis_cmp.gds
quit -noprompt
