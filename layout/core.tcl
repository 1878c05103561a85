# SENBAL core layout

# Transistors: fingers, finger width and length (um)
array set fet {
    M1   {10 10 0.15}
    M1R  {1 10 0.15}
    M1C  {4 15 0.15}
    M1RC {1 6 0.15}
    M2   {24 11.5 0.15}
    M2R  {2 11.5 0.15}
    M2C  {24 10 0.3}
    M2RC {2 10 0.3}
    MS1  {4 8 0.15}
    MS2  {12 10 0.15}
    MPU  {1 0.42 8}
}

# Poly resistors: parallel units, width and length (um)
array set res {
    Rb  {2 5.73 8.236}
    Rr  {5 5.73 8.236}
    Rg1 {1 0.69 20.086}
    Rg2 {1 0.69 20.086}
    Rf  {1 0.69 41.286}
    R1  {3 2.85 10.14}
    R2  {10 2.85 10.14}
    R1L {4 2.85 10.14}
    R2L {13 2.85 10.14}
}

# MIM capacitors: units, width and length (um)
array set cap {
    Cin {9 30 28}
    Cg  {6 30 28}
    Cr1 {3 30 28}
    Cv1 {3 30 28}
    Cc  {2 30 28}
    Cr2 {3 30 28}
    Cv2 {3 30 28}
    Cf  {1 30 30}
}

set out build/layout
set cap_rows 3
set gap_dummy 1.6
set gap_replica 3.2

# Drawing helpers, all in um
proc um {v} {
    format %.3fum [expr {round($v * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Paint a contact region with both metals around it
proc cut {level x1 y1 x2 y2} {
    lassign [lindex {{} {m1 via1 m2} {m2 via2 m3} {m3 via3 m4}} $level] lower via upper
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    }
    rect $via $x1 $y1 $x2 $y2
}

# Stack contacts from one metal to another at a point
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set h [lindex {0 0.13 0.14 0.16} $level]
        cut $level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc pin {cell name layer x y} {
    global pins
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $name c $layer
    port make
    set pins($cell,$name) [list $layer $x $y]
}

# Place a generator cell with its origin at x y
proc place {name gencell x y turned args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$gencell $name {*}$args
    select cell $name
    if {$turned} {rotate 90}
    lassign [box values] x1 y1 x2 y2
    move e [expr {round($x * 200) - ($x1 + $x2) / 2}]i
    move n [expr {round($y * 200) - ($y1 + $y2) / 2}]i
    select clear
}

# Transistors. Offsets follow the kit generator: it stretches the finger
# pitch of multi-finger devices to an effective length of 0.185 um, and its
# guard ring centre lies 0.655 um beyond the outer column.
proc pitch {nf l} {
    if {$nf == 1} {return [expr {$l + 0.29}]}
    expr {2 * (ceil(max($l, 0.185) * 100 - 1e-6) / 200.0 + 0.145)}
}

proc half_width {nf l} {
    expr {$nf * [pitch $nf $l] / 2.0 + 0.655}
}

# Record: type x y nf w l pitch ring-half-width ring-half-height
proc mos {name type x y nf w l} {
    global dev
    place $name sky130_fd_pr__${type}_01v8 $x $y 0 w $w l $l nf $nf guard 1 full_metal 1
    set dev($name) [list $type $x $y $nf $w $l [pitch $nf $l] [half_width $nf $l] \
        [expr {$w / 2.0 + ($type eq "nfet" ? 0.87 : 0.915)}]]
}

proc column {name k} {
    global dev
    lassign $dev($name) type x y nf w l p
    expr {$x + ($k - $nf / 2.0) * $p}
}

# Connect every other column (0 source, 1 drain) to metal2 inside a band
proc columns {name parity y1 y2} {
    global dev
    lassign $dev($name) type x y nf
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set xk [column $name $k]
        rect m1 [expr {$xk - 0.13}] [expr {$y + $y1}] [expr {$xk + 0.13}] [expr {$y + $y2}]
        rect m2 [expr {$xk - 0.2}] [expr {$y + $y1}] [expr {$xk + 0.2}] [expr {$y + $y2}]
        rect via1 [expr {$xk - 0.13}] [expr {$y + $y1 + 0.12}] [expr {$xk + 0.13}] [expr {$y + $y2 - 0.12}]
    }
}

# Strap the gate contacts to a vertical at join that runs up to top
proc gate {name join {top ""}} {
    global dev
    lassign $dev($name) type x y nf w l p
    set offset [expr {$type eq "nfet" ? 0.16 : 0.205}]
    set reach [expr {$nf == 1 ? max($l / 2 - 0.02, 0.145) : 0.145}]
    set first [expr {$x - ($nf - 1) * $p / 2.0 - $reach}]
    set last [expr {$x + ($nf - 1) * $p / 2.0 + $reach}]
    set x1 [expr {min($join - 0.15, $first)}]
    set x2 [expr {max($join + 0.15, $last)}]
    set upper [expr {$y + $w / 2.0 + $offset}]
    rect m1 $x1 $upper $x2 [expr {$upper + 0.23}]
    set lower [expr {$y - $w / 2.0 - $offset - 0.23}]
    set bottom $upper
    if {$nf > 1 && $l < 0.26} {
        set bottom $lower
        rect m1 $x1 $bottom $x2 [expr {$bottom + 0.23}]
    } else {
        rect m1 [expr {min($first, $x - 0.2)}] $lower [expr {max($last, $x + 0.2)}] [expr {$lower + 0.23}]
    }
    if {$top eq ""} {set top [expr {$upper + 0.23}]}
    rect m1 [expr {$join - 0.15}] $bottom [expr {$join + 0.15}] $top
}

# Tie a guard ring to a metal1 rail below or above it
proc tie {name rail} {
    global dev
    lassign $dev($name) type x y nf w l p rx ry
    set side [expr {$rail < $y ? -1 : 1}]
    set ring [expr {$y + $side * $ry}]
    rect m1 [expr {$x - $rx + 0.2}] $rail [expr {$x + $rx - 0.2}] [expr {$ring - $side * 0.2}]
    rect mcon [expr {$x - $rx + 0.3}] $ring [expr {$x + $rx - 0.3}] [expr {$ring - $side * 0.17}]
}

# Short a dummy transistor to its guard ring
proc dummy {name} {
    global dev
    lassign $dev($name) type x y nf w l p rx ry
    set reach [expr {$nf * $p / 2.0 + 0.115}]
    rect m1 [expr {$x - $reach}] [expr {$y - $ry}] [expr {$x + $reach}] [expr {$y + $w / 2.0 + 0.39}]
}

# Resistors of one width in one guard ring, upright unless turned
proc resistor {name key x y {turned 0} {units ""}} {
    global res rdev
    lassign $res($key) count w l
    if {$units eq ""} {set units $count}
    set gencell sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    place $name $gencell $x $y $turned l $l nx $units guard 1
    set rdev($name) [list $x $y $units $w $l $turned]
}

# Head centre of unit i at end +1 or -1
proc head {name unit end} {
    global rdev
    lassign $rdev($name) x y units w l turned
    set across [expr {($unit - ($units - 1) / 2.0) * ($w + 0.48)}]
    set along [expr {$end * ($l / 2.0 + 1.0)}]
    if {$turned} {return [list [expr {$x + $along}] [expr {$y - $across}]]}
    list [expr {$x + $across}] [expr {$y + $along}]
}

# Guard ring half extents in x and y
proc res_ring {name} {
    global rdev
    lassign $rdev($name) x y units w l turned
    set across [expr {($units * $w + ($units - 1) * 0.48) / 2.0 + 0.65}]
    set along [expr {$l / 2.0 + 2.73}]
    if {$turned} {return [list $along $across]}
    list $across $along
}

# Tie a resistor's guard ring to a metal1 rail below or above it
proc res_tie {name rail} {
    global rdev
    lassign $rdev($name) x y
    lassign [res_ring $name] hx hy
    set side [expr {$rail < $y ? -1 : 1}]
    set ring [expr {$y + $side * $hy}]
    rect m1 [expr {$x - $hx + 0.2}] $rail [expr {$x + $hx - 0.2}] [expr {$ring - $side * 0.2}]
    rect mcon [expr {$x - $hx + 0.3}] $ring [expr {$x + $hx - 0.3}] [expr {$ring - $side * 0.17}]
}

# Short one head of an upright resistor to its guard ring
proc res_ground {name unit end} {
    global rdev
    lassign $rdev($name) x y units w l
    lassign [head $name $unit $end] hx hy
    set half [expr {min($w / 2.0 - 0.1, 0.6)}]
    set ring [expr {$y + $end * ($l / 2.0 + 2.73)}]
    rect m1 [expr {$hx - $half}] $hy [expr {$hx + $half}] [expr {$ring + $end * 0.05}]
    rect mcon [expr {$hx - $half + 0.08}] [expr {$ring - $end * 0.17}] [expr {$hx + $half - 0.08}] $ring
}

# Contact from a head up to metal2 or metal3
proc res_via {name unit end {to 3}} {
    lassign [head $name $unit $end] hx hy
    stack $hx $hy 1 $to
    list $hx $hy
}

# Metal2 track at one end of a resistor array, from one unit's head to another's
proc track {end y from to} {
    lassign [head {*}$from $end] x1
    lassign [head {*}$to $end] x2
    rect m2 [expr {$x1 - 0.6}] [expr {$end * $y}] [expr {$x2 + 0.6}] [expr {$end * ($y + 0.45)}]
}

# MIM capacitors in columns of up to cap_rows units; the bottom units sit on
# the line y. Top plates of a column are joined on metal4, bottom plates on
# metal3. Returns the column centres.
proc cap_group {prefix key x0 y} {
    global cap cap_rows
    lassign $cap($key) units w l
    set pitch [expr {$l + 1.6}]
    set centres {}
    for {set i 0} {$units > 0} {incr i} {
        set n [expr {min($units, $cap_rows)}]
        set x [expr {$x0 + $i * ($w + 3.06)}]
        for {set j 0} {$j < $n} {incr j} {
            set yc [expr {$y + $l / 2.0 + 0.2 + $j * $pitch}]
            place ${prefix}${i}_$j sky130_fd_pr__cap_mim_m3_1 $x $yc 0 w $w l $l
            if {$j > 0} {
                rect m4 [expr {$x - $w / 4.0}] [expr {$yc - $pitch + $l / 2.0 - 0.5}] \
                    [expr {$x + $w / 4.0}] [expr {$yc - $l / 2.0 + 0.5}]
                rect m3 [expr {$x - $w / 2.0 - 0.93}] [expr {$yc - $pitch + $l / 2.0}] \
                    [expr {$x + $w / 2.0 + 0.93}] [expr {$yc - $l / 2.0}]
            }
        }
        if {$i > 0} {join_bottoms $key [expr {$x - $w - 3.06}] $x $y $cap_rows}
        lappend centres $x
        set units [expr {$units - $n}]
    }
    return $centres
}

# Fill the bottom-plate gap between two neighbouring columns
proc join_bottoms {key x1 x2 y n} {
    global cap
    lassign $cap($key) units w l
    rect m3 [expr {$x1 + $w / 2.0 + 0.9}] $y [expr {$x2 - $w / 2.0 - 0.9}] \
        [expr {$y + $n * ($l + 1.6) - 1.2}]
}

# Bring the top plates of a group down to its metal4 strap
proc cap_strap {key centres y1 y2 {extra {}}} {
    global cap
    lassign $cap($key) units w l
    set x1 [expr {[lindex $centres 0] - $w / 2.0 + 1.0}]
    set x2 [expr {[lindex $centres end] + $w / 2.0 - 2.0}]
    foreach x $extra {
        set x1 [expr {min($x1, $x - 1.0)}]
        set x2 [expr {max($x2, $x + 1.0)}]
    }
    rect m4 $x1 $y1 $x2 $y2
    foreach x $centres {
        rect m4 [expr {$x - 1.0}] $y2 [expr {$x + 1.0}] [expr {$y2 + 2.8}]
    }
    list $x1 $x2
}

# Input and cascode rows of a stage, built up from the base rail at y = 0.
# Row A holds the halves of the input device round its replica, row B the
# cascode halves round the cascode replica, each with a dummy at both ends.
# Sources sit on the upper band of each row and drains on the lower band, so
# row A's drains meet row B's sources. The replica nets run in two slots
# beside the replicas.
proc stage_rows {prefix main replica cascode cascode_replica shared_source} {
    global fet gap_dummy gap_replica dev
    set rows {}
    set rail 0
    foreach row {B A} input [list $cascode $main] rep [list $cascode_replica $replica] {
        lassign $fet($input) nf w l
        lassign $fet($rep) rnf rw rl
        set left [expr {$nf / 2}]
        set right [expr {$nf - $left}]
        set ry [expr {max($w, $rw) / 2.0 + 0.87}]
        set y [expr {$rail + 0.6 + $ry}]
        set rx [half_width $rnf $rl]
        set hl [half_width $left $l]
        set hr [half_width $right $l]
        set hd [half_width 1 $l]
        set xa [expr {-$rx - $gap_replica - $hl}]
        set xb [expr {$rx + $gap_replica + $hr}]
        set xd1 [expr {$xa - $hl - $gap_dummy - $hd}]
        set xd2 [expr {$xb + $hr + $gap_dummy + $hd}]
        mos ${prefix}${row}r nfet 0 $y $rnf $rw $rl
        mos ${prefix}${row}a nfet $xa $y $left $w $l
        mos ${prefix}${row}b nfet $xb $y $right $w $l
        mos ${prefix}${row}d1 nfet $xd1 $y 1 $w $l
        mos ${prefix}${row}d2 nfet $xd2 $y 1 $w $l
        dict set rows $row [dict create y $y \
            left [expr {$xd1 - $hd}] right [expr {$xd2 + $hd}] \
            rail [list [expr {$y - $ry - 0.6}] [expr {$y - $ry + 0.2}]] \
            track [list [expr {$y + $ry + 0.35}] [expr {$y + $ry + 0.75}]] \
            upper [list [expr {$w / 2.0 - 1.3}] [expr {$w / 2.0 - 0.2}]] \
            lower [list [expr {0.2 - $w / 2.0}] [expr {1.3 - $w / 2.0}]]]
        set rail [expr {$y + $ry + 0.75 + 0.6}]
    }

    set rx [expr {max([lindex $dev(${prefix}Ar) 7], [lindex $dev(${prefix}Br) 7])}]
    set slot_left [expr {-$rx - 0.9}]
    set slot_right [expr {$rx + 0.9}]
    dict set rows slots [list $slot_left $slot_right]

    foreach row {A B} {
        set r [dict get $rows $row]
        set y [dict get $r y]
        lassign [dict get $r upper] u1 u2
        lassign [dict get $r lower] l1 l2
        set first [expr {[column ${prefix}${row}a 0] - 0.2}]
        set last [expr {[column ${prefix}${row}b [lindex $dev(${prefix}${row}b) 3]] + 0.2}]

        # Main source and drain straps across both halves
        foreach half {a b} {
            columns ${prefix}${row}$half 0 $u1 $u2
            columns ${prefix}${row}$half 1 $l1 $l2
        }
        rect m2 $first [expr {$y + $l1}] $last [expr {$y + $l2}]
        if {$row eq "A" && $shared_source} {
            set x1 [expr {[lindex $dev(${prefix}Ad1) 1] - 0.3}]
            set x2 [expr {[lindex $dev(${prefix}Ad2) 1] + 0.3}]
            rect m2 $x1 [expr {$y + $u1}] $x2 [expr {$y + $u2}]
            foreach d {d1 d2} {
                set xd [lindex $dev(${prefix}A$d) 1]
                cut 1 [expr {$xd - 0.13}] [expr {$y + $u1 + 0.12}] [expr {$xd + 0.13}] [expr {$y + $u2 - 0.12}]
            }
        } else {
            rect m2 $first [expr {$y + $u1}] $last [expr {$y + $u2}]
        }

        # Replica source and drain pads out to the slots
        set rep ${prefix}${row}r
        set rfirst [expr {[column $rep 0] - 0.2}]
        set rlast [expr {[column $rep [lindex $dev($rep) 3]] + 0.2}]
        if {$row eq "A" && $shared_source} {
            columns $rep 0 $u1 $u2
        } else {
            columns $rep 0 0.3 1.1
            rect m2 [expr {$slot_left - 0.25}] [expr {$y + 0.3}] $rlast [expr {$y + 1.1}]
            stack $slot_left [expr {$y + 0.7}] 2 3
        }
        columns $rep 1 -1.1 -0.3
        if {$row eq "A"} {
            rect m2 [expr {$slot_left - 0.25}] [expr {$y - 1.1}] $rlast [expr {$y - 0.3}]
            stack $slot_left [expr {$y - 0.7}] 2 3
        } else {
            rect m2 $rfirst [expr {$y - 1.1}] [expr {$slot_right + 0.25}] [expr {$y - 0.3}]
            stack $slot_right [expr {$y - 0.7}] 2 3
        }

        # Gates to the row's track; row A's replica gate leaves by the right slot
        lassign [dict get $r track] t1 t2
        set parts {a b}
        if {$row eq "B"} {lappend parts r}
        foreach part $parts {
            lassign $dev(${prefix}${row}$part) type xh yh nf w l p rxh
            gate ${prefix}${row}$part [expr {$xh - $rxh - 0.55}] $t2
        }
        if {$row eq "A"} {
            lassign $dev($rep) type xh yh nf w
            gate $rep $slot_right
            set exit [expr {$yh + $w / 2.0 + 0.275}]
            stack $slot_right $exit 1 3
            dict set rows exit $exit
        }
        dummy ${prefix}${row}d1
        dummy ${prefix}${row}d2

        rect m1 [dict get $r left] $t1 [dict get $r right] $t2

        # Rail with every guard ring tied to it
        lassign [dict get $r rail] r1 r2
        rect m1 [dict get $r left] $r1 [dict get $r right] $r2
        foreach part {d1 a r b d2} {
            tie ${prefix}${row}$part $r1
        }
    }

    # Replica drain of row A to the cascode replica's source; replica gate to
    # the cascode replica's drain
    set ya [dict get $rows A y]
    set yb [dict get $rows B y]
    wire m3 $slot_left [expr {$ya - 0.7}] $slot_left [expr {$yb + 0.7}]
    wire m3 $slot_right [dict get $rows exit] $slot_right [expr {$yb - 0.7}]

    # Input drains to cascode sources, inside the overlap of each half
    foreach half {a b} {
        lassign $dev(${prefix}A$half) type xa1 ya1 nf w l p rxa
        lassign $dev(${prefix}B$half) type xb1 yb1 nf w l p rxb
        set low [expr {max($xa1 - $rxa, $xb1 - $rxb) + 1.0}]
        set high [expr {min($xa1 + $rxa, $xb1 + $rxb) - 1.0}]
        set spots {0.5}
        if {$high - $low > 1.4} {set spots {0.25 0.75}}
        foreach f $spots {
            set xbar [expr {$low + $f * ($high - $low)}]
            set from [expr {$ya + [lindex [dict get $rows A lower] 0] + 0.55}]
            set to [expr {$yb + [lindex [dict get $rows B upper] 0] + 0.55}]
            stack $xbar $from 2 3
            stack $xbar $to 2 3
            wire m3 $xbar $from $xbar $to
        }
    }
    return $rows
}

# Link the two row rails at x
proc link_rails {rows x} {
    lassign [dict get $rows A rail] a1 a2
    lassign [dict get $rows B rail] b1 b2
    rect m1 $x $a1 [dict get $rows A left] $a2
    rect m1 $x $b1 [dict get $rows B left] $b2
    stack $x [expr {($a1 + $a2) / 2}] 1 2
    stack $x [expr {($b1 + $b2) / 2}] 1 2
    wire m2 $x [expr {($a1 + $a2) / 2}] $x [expr {($b1 + $b2) / 2}]
}

# Bars from row B's drain band down to an output bus
proc output_bus {prefix rows bus} {
    global dev
    set y [dict get $rows B y]
    set band [expr {$y + [lindex [dict get $rows B lower] 0] + 0.55}]
    set xs {}
    foreach half {a b} {
        set x [lindex $dev(${prefix}B$half) 1]
        stack $x $band 2 3
        stack $x $bus 2 3
        wire m3 $x $band $x $bus
        lappend xs $x
    }
    wire m2 [lindex $xs 0] $bus [lindex $xs end] $bus 0.8
    return $xs
}

# Bars from row A's source band up to a metal4 strap
proc source_bars {prefix rows strap} {
    global dev
    set y [dict get $rows A y]
    set band [expr {$y + [lindex [dict get $rows A upper] 0] + 0.55}]
    set xs {}
    foreach half {a b} {
        set x [lindex $dev(${prefix}A$half) 1]
        stack $x $band 2 3
        stack $x $strap 3 4
        wire m3 $x $band $x $strap
        lappend xs $x
    }
    return $xs
}

# Vertical on metal3 from a metal2 track down to a point on metal1 or metal2
proc drop {x track y from} {
    stack $x $track 2 3
    stack $x $y $from 3
    wire m3 $x $track $x $y
}

# Vertical on metal3 from a metal4 strap down to a metal2 track
proc strap_drop {x strap track} {
    stack $x $strap 3 4
    stack $x $track 2 3
    wire m3 $x $strap $x $track
}

# Common-gate stage
proc draw_cg_stage {} {
    global cap res fet rdev pins cap_rows
    load cg_stage
    lassign $cap(Cin) units w l
    set rows [stage_rows cg M1 M1R M1C M1RC 0]
    lassign [dict get $rows slots] slot_left slot_right
    lassign [dict get $rows A track] at1 at2
    lassign [dict get $rows B track] bt1 bt2
    lassign [dict get $rows B rail] base1 base2
    set base [expr {($base1 + $base2) / 2}]
    set left [expr {min([dict get $rows A left], [dict get $rows B left])}]
    set right [expr {max([dict get $rows A right], [dict get $rows B right])}]

    # Rb beside the rows, Rr and Rg1 to their left, each with its guard ring on the base rail
    lassign $res(Rb) n rw rl
    set half [expr {($n * $rw + ($n - 1) * 0.48) / 2.0 + 0.65}]
    resistor cgRb Rb [expr {$right + 2.0 + $half}] [expr {0.6 + $rl / 2.0 + 2.73}]
    set x_rails [expr {$left - 0.8}]
    set x_vcas [expr {$left - 2.0}]
    lassign $res(Rr) n rw rl
    set half [expr {($n * $rw + ($n - 1) * 0.48) / 2.0 + 0.65}]
    set x_rr [expr {$x_vcas - 1.5 - $half}]
    resistor cgRr Rr $x_rr [expr {0.6 + $rl / 2.0 + 2.73}]
    set x_g [expr {$x_rr - $half - 1.2}]
    lassign $res(Rg1) n rw rl
    set half [expr {$rw / 2.0 + 0.65}]
    set x_rg [expr {$x_g - 1.5 - $half}]
    resistor cgRg Rg1 $x_rg [expr {0.6 + $rl / 2.0 + 2.73}]
    set x_vss [expr {$x_rg - $half - 2.0}]
    foreach name {cgRb cgRr cgRg} {
        res_tie $name $base1
    }
    lassign [res_ring cgRb] hx
    rect m1 $x_vss $base1 [expr {[lindex $rdev(cgRb) 0] + $hx}] $base2
    link_rails $rows $x_rails
    for {set unit 0} {$unit < [lindex $res(Rb) 0]} {incr unit} {
        res_ground cgRb $unit -1
    }

    # Rr units in series, xr at the top of the last unit
    set n [lindex $res(Rr) 0]
    for {set unit [expr {$n - 1}]} {$unit > 0} {incr unit -1} {
        set end [expr {($n - 1 - $unit) % 2 ? 1 : -1}]
        lassign [head cgRr $unit $end] x1 hy
        lassign [head cgRr [expr {$unit - 1}] $end] x2
        rect m1 $x2 [expr {$hy - 0.3}] $x1 [expr {$hy + 0.3}]
    }
    res_ground cgRr 0 [expr {$n % 2 ? -1 : 1}]

    # Cap array above the channel: Cv1, Cr1, Cg, Cin from left to right
    set top $at2
    foreach key {Rb Rr Rg1} {
        set top [expr {max($top, 0.6 + [lindex $res($key) 2] + 5.46)}]
    }
    set grid [expr {$top + 8.5}]
    set strap [expr {$grid - 2.1}]
    set tracks {}
    for {set i 0} {$i < 4} {incr i} {
        lappend tracks [expr {$grid - 3.4 - $i * 1.2}]
    }
    lassign $tracks t_icg t_g t_vcas t_xr
    lassign [res_ring cgRb] hx
    set edge [expr {[lindex $rdev(cgRb) 0] + $hx}]
    set columns 0
    foreach key {Cv1 Cr1 Cg Cin} {
        incr columns [expr {([lindex $cap($key) 0] + $cap_rows - 1) / $cap_rows}]
    }
    set x0 [expr {$edge - $w / 2.0 - 0.93 - ($columns - 1) * ($w + 3.06)}]
    set groups {}
    foreach key {Cv1 Cr1 Cg Cin} {
        set centres [cap_group cg$key $key $x0 $grid]
        dict set groups $key $centres
        set x0 [expr {[lindex $centres end] + $w + 3.06}]
    }
    set vss_columns [concat [dict get $groups Cv1] [dict get $groups Cr1] [dict get $groups Cg]]
    for {set i 1} {$i < [llength $vss_columns]} {incr i} {
        join_bottoms Cg [lindex $vss_columns [expr {$i - 1}]] [lindex $vss_columns $i] $grid $cap_rows
    }

    # Straps of the top plates
    set s1 [expr {$strap - 0.3}]
    set s2 [expr {$strap + 0.3}]
    cap_strap Cv1 [dict get $groups Cv1] $s1 $s2
    cap_strap Cr1 [dict get $groups Cr1] $s1 $s2
    cap_strap Cg [dict get $groups Cg] $s1 $s2
    set xbars [source_bars cg $rows $strap]

    # Rb tops to x
    for {set unit 0} {$unit < [lindex $res(Rb) 0]} {incr unit} {
        lassign [res_via cgRb $unit 1] hx hy
        stack $hx $strap 3 4
        wire m3 $hx $hy $hx $strap
        lappend xbars $hx
    }
    cap_strap Cin [dict get $groups Cin] $s1 $s2 $xbars

    # Channel tracks
    set x_cr [lindex [dict get $groups Cr1] 0]
    set x_cg [lindex [dict get $groups Cg] 0]
    set x_cv [lindex [dict get $groups Cv1] 0]
    lassign [head cgRg 0 1] x_rgt
    lassign [head cgRr [expr {[lindex $res(Rr) 0] - 1}] 1] x_rrt
    wire m2 $x_cr $t_icg $slot_right $t_icg 0.6
    wire m2 $x_cg $t_g $x_g $t_g 0.6
    wire m2 $x_cv $t_vcas $x_vcas $t_vcas 0.6
    wire m2 $x_rrt $t_xr $slot_left $t_xr 0.6
    strap_drop $x_cr $strap $t_icg
    strap_drop $x_cg $strap $t_g
    strap_drop $x_cv $strap $t_vcas

    # icg: replica gate slot and the top of Rg1
    stack $slot_right $t_icg 2 3
    wire m3 $slot_right [dict get $rows exit] $slot_right $t_icg
    lassign [res_via cgRg 0 1] hx hy
    stack $hx $t_icg 2 3
    wire m3 $hx $hy $hx $t_icg

    # xr: replica source slot and the top of Rr
    set ya [dict get $rows A y]
    stack $slot_left $t_xr 2 3
    wire m3 $slot_left [expr {$ya + 0.7}] $slot_left $t_xr
    lassign [res_via cgRr [expr {[lindex $res(Rr) 0] - 1}] 1] hx hy
    stack $hx $t_xr 2 3
    wire m3 $hx $hy $hx $t_xr

    # g: row A gate track and the bottom of Rg1
    set ta [expr {($at1 + $at2) / 2}]
    rect m1 $x_g $at1 [dict get $rows A left] $at2
    lassign [res_via cgRg 0 -1 2] hx hy
    wire m2 $hx $hy $x_g $hy
    drop $x_g $t_g $ta 1
    stack $x_g $hy 2 3
    wire m3 $x_g $ta $x_g $hy

    # vcas: row B gate track
    set tb [expr {($bt1 + $bt2) / 2}]
    rect m1 $x_vcas $bt1 [dict get $rows B left] $bt2
    drop $x_vcas $t_vcas $tb 1

    # Cap bottom plates to the base rail
    set x_sheet [expr {[lindex $vss_columns end] + $w / 4.0}]
    rect m1 $x_sheet $base1 $x_vss $base2
    stack $x_sheet $base 1 3
    wire m3 $x_sheet $base $x_sheet [expr {$grid + 1.0}]

    # Output bus
    set bus [expr {$base1 - 2.0}]
    set outs [output_bus cg $rows $bus]

    # Ports
    set cin [dict get $groups Cin]
    pin cg_stage rfin m3 [lindex $cin 0] [expr {$grid + 0.5}]
    pin cg_stage x m4 [lindex $cin end] $strap
    pin cg_stage cg_out m2 [lindex $outs 0] $bus
    pin cg_stage icg m2 $x_cr $t_icg
    pin cg_stage vcas m2 $x_cv $t_vcas
    pin cg_stage vss m1 $x_vss $base
    set pins(cg_stage,grid) $grid
    set pins(cg_stage,strap) $strap
    set pins(cg_stage,edge) [expr {$edge}]
    set pins(cg_stage,bus) [list $bus [lindex $outs 0] [lindex $outs end]]
    set pins(cg_stage,base) [list $base $x_vss $edge]
}

# Common-source stage
proc draw_cs_stage {} {
    global cap res fet rdev pins dev cap_rows
    load cs_stage
    lassign $cap(Cc) units w l
    set rows [stage_rows cs M2 M2R M2C M2RC 1]
    lassign [dict get $rows slots] slot_left slot_right
    lassign [dict get $rows A track] at1 at2
    lassign [dict get $rows B track] bt1 bt2
    lassign [dict get $rows B rail] base1 base2
    set base [expr {($base1 + $base2) / 2}]
    set left [expr {min([dict get $rows A left], [dict get $rows B left])}]
    set right [expr {max([dict get $rows A right], [dict get $rows B right])}]

    # Rg2 lies under the rows, its left head on the g2 vertical
    set x_g2 [expr {$left - 1.2}]
    lassign $res(Rg2) n rw rl
    set across [expr {$rw / 2.0 + 0.65}]
    set y_rg [expr {$base1 - 0.6 - $across}]
    resistor csRg Rg2 [expr {$x_g2 + $rl / 2.0 + 1.0}] $y_rg 1
    res_tie csRg $base1
    lassign [head csRg 0 1] x_ics
    set x_rails [expr {$right + 0.8}]
    set x_vcas [expr {$right + 2.0}]
    set x_vss [expr {max($x_ics, $x_vcas) + 2.5}]
    rect m1 [expr {$x_g2 - 1.5}] $base1 $x_vss $base2

    # Rails joined on the right
    lassign [dict get $rows A rail] a1 a2
    rect m1 [dict get $rows A right] $a1 $x_rails $a2
    rect m1 [dict get $rows B right] $base1 $x_rails $base2
    stack $x_rails [expr {($a1 + $a2) / 2}] 1 2
    stack $x_rails $base 1 2
    wire m2 $x_rails [expr {($a1 + $a2) / 2}] $x_rails $base

    # Cap array: Cc over the g2 vertical, then Cr2 and Cv2
    set top [expr {$at2}]
    set grid [expr {$top + 7.3}]
    set strap [expr {$grid - 2.1}]
    lassign [list [expr {$grid - 3.4}] [expr {$grid - 4.6}]] t_ics t_vcas
    set x0 [expr {$x_g2 - $w / 2.0 + 2.0}]
    set groups {}
    foreach key {Cc Cr2 Cv2} {
        set centres [cap_group cs$key $key $x0 $grid]
        dict set groups $key $centres
        set x0 [expr {[lindex $centres end] + $w + 3.06}]
    }
    set vss_columns [concat [dict get $groups Cr2] [dict get $groups Cv2]]
    for {set i 1} {$i < [llength $vss_columns]} {incr i} {
        join_bottoms Cr2 [lindex $vss_columns [expr {$i - 1}]] [lindex $vss_columns $i] $grid $cap_rows
    }
    set s1 [expr {$strap - 0.3}]
    set s2 [expr {$strap + 0.3}]
    cap_strap Cc [dict get $groups Cc] $s1 $s2
    cap_strap Cr2 [dict get $groups Cr2] $s1 $s2
    cap_strap Cv2 [dict get $groups Cv2] $s1 $s2

    # ics: replica gate slot, Cr2 and the far head of Rg2
    set x_cr [lindex [dict get $groups Cr2] 0]
    set x_cv [lindex [dict get $groups Cv2] 0]
    wire m2 [expr {min($slot_right, $x_cr, $x_ics)}] $t_ics [expr {max($slot_right, $x_cr, $x_ics)}] $t_ics 0.6
    set x_drop $x_cr
    foreach x [list $slot_right $x_ics] {
        if {abs($x - $x_cr) < 1.0} {set x_drop $x}
    }
    strap_drop $x_drop $strap $t_ics
    stack $slot_right $t_ics 2 3
    wire m3 $slot_right [dict get $rows exit] $slot_right $t_ics
    lassign [res_via csRg 0 1] hx hy
    stack $hx $t_ics 2 3
    wire m3 $hx $hy $hx $t_ics

    # vcas: Cv2 to row B gate track
    wire m2 [expr {min($x_cv, $x_vcas)}] $t_vcas [expr {max($x_cv, $x_vcas)}] $t_vcas 0.6
    strap_drop $x_cv $strap $t_vcas
    set tb [expr {($bt1 + $bt2) / 2}]
    rect m1 [dict get $rows B right] $bt1 $x_vcas $bt2
    drop $x_vcas $t_vcas $tb 1

    # g2: coupling bottom plates, row A gate track and the near head of Rg2
    set ta [expr {($at1 + $at2) / 2}]
    rect m1 $x_g2 $at1 [dict get $rows A left] $at2
    lassign [res_via csRg 0 -1] hx hy
    stack $x_g2 $ta 1 3
    wire m3 $x_g2 [expr {$grid + 1.0}] $x_g2 $hy
    wire m3 $x_g2 $hy $hx $hy

    # Cap bottom plates to the base rail
    set x_sheet $x_vss
    stack $x_sheet $base 1 3
    wire m3 $x_sheet $base $x_sheet [expr {$grid + 1.0}]

    # Output bus below Rg2
    set bus [expr {$y_rg - $across - 1.5}]
    set outs [output_bus cs $rows $bus]

    # Ports
    pin cs_stage x m4 [lindex [dict get $groups Cc] 0] $strap
    pin cs_stage cs_out m2 [lindex $outs 0] $bus
    pin cs_stage ics m2 $x_cr $t_ics
    pin cs_stage vcas m2 $x_cv $t_vcas
    pin cs_stage vss m1 $x_vss $base
    set pins(cs_stage,grid) $grid
    set pins(cs_stage,strap) $strap
    set pins(cs_stage,first) [expr {[lindex [dict get $groups Cc] 0] - $w / 2.0 - 0.93}]
    set pins(cs_stage,bus) [list $bus [lindex $outs 0] [lindex $outs end]]
    set pins(cs_stage,base) [list $base [expr {$x_g2 - 1.5}] $x_vss]
}

# Load resistors, range switches and the range pin filter
proc draw_load_switch {} {
    global cap res fet rdev dev pins gap_dummy
    load load_switch
    lassign $res(R1) n1 rw rl
    set pitch [expr {$rw + 0.48}]

    # Unit order: cg_out units spread evenly among cs_out units, dummies at both ends
    foreach array {ldA ldB ldC} keys {{R1 R2} {R1L {}} {{} R2L}} {
        lassign $keys k1 k2
        set n1 [expr {$k1 eq "" ? 0 : [lindex $res($k1) 0]}]
        set total [expr {$n1 + ($k2 eq "" ? 0 : [lindex $res($k2) 0])}]
        set order [lrepeat $total 2]
        for {set i 0} {$i < $n1} {incr i} {
            lset order [expr {int(round(($i + 0.5) * $total / double($n1) - 0.5))}] 1
        }
        set roles($array) [concat d $order d]
        set count($array) [llength $roles($array)]
        set half($array) [expr {($count($array) * $rw + ($count($array) - 1) * 0.48) / 2.0 + 0.65}]
        set ones($array) [lsearch -all $roles($array) 1]
        set twos($array) [lsearch -all $roles($array) 2]
    }

    # Main loads on the left, then the common-gate low-range branch (ldB) and
    # the common-source one (ldC). The common-gate output runs along the top and
    # the common-source output along the bottom, both outside the guard rings,
    # because side by side the two antiphase tracks couple about 20 fF. The
    # branches sit in arrays of their own so that neither switch node runs
    # beside the other stage's output.
    set ry [expr {$rl / 2.0 + 2.73}]
    set xb [expr {$half(ldA) + 2.0 + $half(ldB)}]
    set xc [expr {$xb + $half(ldB) + 2.0 + $half(ldC)}]
    set x_gap [expr {$xb + $half(ldB) + 1.0}]
    resistor ldA R1 0 0 0 $count(ldA)
    resistor ldB R1 $xb 0 0 $count(ldB)
    resistor ldC R1 $xc 0 0 $count(ldC)
    set inner [expr {$rl / 2.0 + 0.05}]
    set outer_top [expr {$ry + 0.5}]
    set outer_bottom [expr {$ry + 1.3}]

    foreach array {ldA ldB ldC} {
        for {set i 0} {$i < $count($array)} {incr i} {
            set role [lindex $roles($array) $i]
            if {$role eq "d"} {
                res_ground $array $i 1
                res_ground $array $i -1
                continue
            }
            lassign [head $array $i 1] hx
            foreach end {1 -1} {
                if {($role == 1) == ($end == 1)} {
                    set outer [expr {$end == 1 ? $outer_top : $outer_bottom}]
                    set y1 [expr {$end * ($rl / 2.0 + 1.3)}]
                    set y2 [expr {$end * ($rl / 2.0 + 1.56)}]
                    rect m2 [expr {$hx - 0.3}] [expr {$end * ($rl / 2.0 + 1.2)}] [expr {$hx + 0.3}] [expr {$end * ($outer + 0.45)}]
                } else {
                    set y1 [expr {$end * ($inner + 0.095)}]
                    set y2 [expr {$end * ($inner + 0.355)}]
                }
                cut 1 [expr {$hx - 0.4}] [expr {min($y1, $y2)}] [expr {$hx + 0.4}] [expr {max($y1, $y2)}]
            }
        }
    }
    track 1 $outer_top [list ldA [lindex $ones(ldA) 0]] [list ldB [lindex $ones(ldB) end]]
    track -1 $outer_bottom [list ldA [lindex $twos(ldA) 0]] [list ldC [lindex $twos(ldC) end]]
    foreach array {ldA ldC} {
        track 1 $inner [list $array [lindex $twos($array) 0]] [list $array [lindex $twos($array) end]]
    }
    foreach array {ldA ldB} {
        track -1 $inner [list $array [lindex $ones($array) 0]] [list $array [lindex $ones($array) end]]
    }

    # Main loads' vdd ends out to the left
    set x_vdd [expr {-$half(ldA) - 1.0}]
    lassign [head ldA [lindex $twos(ldA) 0] 1] x1
    lassign [head ldA [lindex $ones(ldA) 0] 1] x2
    rect m2 [expr {$x_vdd - 0.3}] $inner $x1 [expr {$inner + 0.45}]
    rect m2 [expr {$x_vdd - 0.3}] [expr {-$inner - 0.45}] $x2 [expr {-$inner}]

    # Common-source output enters between the two branch arrays, clear of the
    # common-gate track
    set y_entry [expr {$outer_top + 1.5}]
    stack $x_gap [expr {-$outer_bottom - 0.225}] 2 3
    wire m3 $x_gap [expr {-$outer_bottom - 0.225}] $x_gap $y_entry
    set vss1 [expr {-$ry - 0.6}]
    set vss2 [expr {-$ry + 0.2}]
    res_tie ldA $vss1
    res_tie ldB $vss1
    res_tie ldC $vss1
    lassign [head ldA 0 -1] xa0
    lassign [head ldC 0 -1] xc0

    # Range switches each under its own branch, bottom edges aligned, drains up
    # to the branch tracks between two resistor heads. MS1 sits below the middle
    # of ldB and MS2 below the left end of ldC.
    lassign $fet(MS2) nf2 sw sl
    lassign $fet(MS1) nf1 sw1
    set h2 [half_width $nf2 $sl]
    set h1 [half_width $nf1 $sl]
    set sry [expr {$sw / 2.0 + 0.915}]
    set ys [expr {$vss1 - 2.7 - $sry}]
    set xs2 [expr {$xc0 + $h2}]
    set xs1 $xb
    set slot [expr {round(($xs2 - $xc0) / $pitch - 0.5)}]
    set drops [list [expr {$xc0 + ($slot + 0.5) * $pitch}] $xs1]
    mos ldMS2 pfet $xs2 $ys $nf2 $sw $sl
    mos ldMS1 pfet $xs1 [expr {$ys - ($sw - $sw1) / 2.0}] $nf1 $sw1 $sl

    # Bridge the two switch wells across the gap between them
    rect nwell [expr {$xs2 - $h2 - 0.18}] [expr {$ys - $sry - 0.18}] [expr {$xs1 + $h1 + 0.18}] [expr {$ys + $sry + 0.18}]
    set u1 [expr {$sw / 2.0 - 1.3}]
    set u2 [expr {$sw / 2.0 - 0.2}]
    foreach name {ldMS2 ldMS1} band [list $inner [expr {-$inner - 0.45}]] x $drops {
        lassign $dev($name) type xd yd nf wd
        set d1 [expr {$wd / 2.0 - 1.3}]
        set d2 [expr {$wd / 2.0 - 0.2}]
        columns $name 1 $d1 $d2
        columns $name 0 [expr {-$d2}] [expr {-$d1}]
        set first [expr {[column $name 0] - 0.2}]
        set last [expr {[column $name $nf] + 0.2}]
        rect m2 $first [expr {$yd + $d1}] $last [expr {$yd + $d2}]
        set from [expr {$band + 0.225}]
        set to [expr {$yd + ($d1 + $d2) / 2}]
        stack $x $from 2 3
        stack $x $to 2 3
        wire m3 $x $from $x $to
    }
    set vdd_x [expr {$xs2 + $h2 + 1.0}]
    rect m2 [expr {[column ldMS1 0] - 0.2}] [expr {$ys - $u2}] [expr {$vdd_x + 0.3}] [expr {$ys - $u1}]
    set track [expr {$ys + $sry + 0.55}]
    foreach name {ldMS2 ldMS1} {
        lassign $dev($name) type x yy nf w l p rx
        gate $name [expr {$x - $rx - 0.55}] [expr {$track + 0.2}]
    }
    set vdd1 [expr {$ys - $sry - 0.6}]
    rect m1 [expr {$xs1 - $h1}] $vdd1 [expr {$vdd_x + 0.3}] [expr {$vdd1 + 0.8}]
    tie ldMS2 $vdd1
    tie ldMS1 $vdd1
    stack $vdd_x [expr {$vdd1 + 0.4}] 1 2
    wire m2 $vdd_x [expr {$vdd1 + 0.4}] $vdd_x [expr {$ys - ($u1 + $u2) / 2}] 0.6

    # Pin filter capacitor to the right, bottom plate on vdd
    lassign $cap(Cf) cu cw cl
    set xcf [expr {$xc + $half(ldC) + 2.0 + $cw / 2.0 + 0.93}]
    set ycf [expr {$ry - $cl / 2.0 - 0.2}]
    place ldCf sky130_fd_pr__cap_mim_m3_1 $xcf $ycf 0 w $cw l $cl
    set y_cf [expr {$ycf - $cl / 2.0 - 2.5}]
    rect m4 [expr {$xcf - 1.0}] [expr {$y_cf - 0.3}] [expr {$xcf + 1.0}] [expr {$ycf - $cl / 2.0 + 0.5}]
    stack $xcf $y_cf 1 4

    # Pull-up beside Cf
    lassign $fet(MPU) pnf pw pl
    set ph [half_width $pnf $pl]
    set pry [expr {$pw / 2.0 + 0.915}]
    set xpu [expr {$xcf + $cw / 2.0 + 0.93 + 2.0 + $ph}]
    mos ldMPU pfet $xpu $ys $pnf $pw $pl
    set c0 [column ldMPU 0]
    set c1 [column ldMPU 1]
    foreach c [list $c0 $c1] {
        rect m1 [expr {$c - 0.13}] [expr {$ys - 0.21}] [expr {$c + 0.13}] [expr {$ys + 0.21}]
        cut 1 [expr {$c - 0.13}] [expr {$ys - 0.13}] [expr {$c + 0.13}] [expr {$ys + 0.13}]
    }
    set ypg [expr {$ys + $pw / 2.0 + 0.205}]
    rect m1 [expr {$xpu - 0.2}] $ypg [expr {$xpu + 0.2}] [expr {$ypg + 0.5}]
    stack $xpu [expr {$ypg + 0.3}] 1 2
    set ypt [expr {$ys - $pry - 0.6}]
    tie ldMPU $ypt

    # Gate node: switch gates, Cf, pull-up drain
    rect m1 [expr {$xs1 - $h1 - 0.7}] [expr {$track - 0.2}] [expr {$c1 + 0.2}] [expr {$track + 0.2}]
    wire m1 $xcf $track $xcf $y_cf 0.4
    stack $c1 $track 1 2
    wire m2 $c1 $ys $c1 $track

    # vss rail above the switches, out to the pull-up gate
    rect m1 [expr {-$half(ldA)}] $vss1 [expr {$xpu + 0.4}] $vss2
    stack $xpu [expr {($vss1 + $vss2) / 2}] 1 2
    wire m2 $xpu [expr {$ypg + 0.3}] $xpu [expr {($vss1 + $vss2) / 2}]

    # Buses along the bottom
    set vdd_bus [expr {min($vdd1, $y_cf, $ypt) - 1.5}]
    set vss_bus [expr {$vdd_bus - 1.5}]
    set xmin [expr {$x_vdd - 0.5}]
    set xmax [expr {$xpu + $ph}]
    wire m2 $xmin $vdd_bus $xmax $vdd_bus 0.8
    wire m2 $xmin $vss_bus $xmax $vss_bus 0.8
    wire m2 $vdd_x [expr {$vdd1 + 0.4}] $vdd_x $vdd_bus 0.6
    stack $c0 [expr {$ypt + 0.4}] 1 2
    wire m2 $c0 $ys $c0 $vdd_bus 0.4
    set xcb [expr {$xcf + $cw / 2.0 - 1.0}]
    stack $xcb $vdd_bus 2 3
    wire m3 $xcb $vdd_bus $xcb [expr {$ycf - $cl / 2.0 + 0.5}] 0.6
    wire m2 $x_vdd [expr {$inner + 0.225}] $x_vdd $vdd_bus 0.6
    wire m1 [expr {-$half(ldA) + 1.0}] $vss1 [expr {-$half(ldA) + 1.0}] $vss_bus 0.6
    stack [expr {-$half(ldA) + 1.0}] $vss_bus 1 2

    # Pin filter resistor below the buses, its gate end under Cf
    lassign $res(Rf) n fw fl
    set across [expr {$fw / 2.0 + 0.65}]
    set yrf [expr {$vss_bus - 1.0 - $across}]
    resistor ldRf Rf [expr {$xcf - $fl / 2.0 - 1.0}] $yrf 1
    res_tie ldRf $vss_bus
    stack [expr {$xcf - $fl / 2.0 - 1.0}] $vss_bus 1 2
    lassign [res_via ldRf 0 1] hx hy
    wire m3 $hx $hy $hx $y_cf
    lassign [res_via ldRf 0 -1 2] hx hy

    pin load_switch range m2 $hx $hy
    lassign [head ldA [lindex $ones(ldA) 0] 1] x1
    lassign [head ldB [lindex $ones(ldB) end] 1] x2
    pin load_switch cg_out m2 $x1 [expr {$outer_top + 0.225}]
    pin load_switch cs_out m2 $x_gap [expr {-$outer_bottom - 0.225}]
    pin load_switch vdd m2 $xmin $vdd_bus
    pin load_switch vss m2 $xmin $vss_bus
    set pins(load_switch,cg_out) [list [expr {$outer_top + 0.225}] [expr {$x1 - 0.4}] [expr {$x2 + 0.4}]]
    set pins(load_switch,cs_entry) [list $x_gap $y_entry]
}

# Bounding box of a cell in um
proc extent {cell} {
    load $cell
    select top cell
    set box [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $box
}

proc instance {cell name x y} {
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Core: the common-gate stage on the left, the common-source stage to its
# right with the coupling capacitors next to the input capacitors, and the
# load network underneath both
proc draw_core {} {
    global pins cap
    set cg [extent cg_stage]
    set cs [extent cs_stage]
    set ld [extent load_switch]
    load senbal_core

    set cs_x [expr {$pins(cg_stage,edge) + 1.2 - $pins(cs_stage,first)}]
    set cs_y [expr {$pins(cg_stage,grid) - $pins(cs_stage,grid)}]
    lassign $pins(cg_stage,bus) cg_bus cg_out0 cg_out1
    lassign $pins(cs_stage,bus) cs_bus cs_out0 cs_out1
    set cs_bus [expr {$cs_bus + $cs_y}]
    set x_cg_out $cg_out1
    set x_cs_out [expr {$cs_out0 + $cs_x}]
    lassign $pins(load_switch,cs_entry) x_gap y_entry
    set ld_x [expr {min($x_cs_out - $x_gap, [lindex $cs 2] + $cs_x - [lindex $ld 2])}]
    set bottom [expr {min([lindex $cg 1], [lindex $cs 1] + $cs_y)}]
    set ld_y [expr {$bottom - 4.0 - [lindex $ld 3]}]
    instance cg_stage cg 0 0
    instance cs_stage cs $cs_x $cs_y
    instance load_switch load $ld_x $ld_y

    # x: input capacitor strap to the coupling capacitor strap
    set strap $pins(cg_stage,strap)
    set edge $pins(cg_stage,edge)
    rect m4 [expr {$edge - 4.0}] [expr {$strap - 0.3}] [expr {$edge + 5.0}] [expr {$strap + 0.3}]

    # Stage outputs down to the load
    lassign $pins(load_switch,cg_out) t_cg x1 x2
    set t_cg [expr {$t_cg + $ld_y}]
    set x_land [expr {min(max($x_cg_out, $x1 + $ld_x), $x2 + $ld_x)}]
    stack $x_cg_out $cg_bus 2 3
    stack $x_cg_out $t_cg 2 3
    wire m3 $x_cg_out $cg_bus $x_cg_out $t_cg
    wire m2 $x_cg_out $t_cg $x_land $t_cg 0.45
    set jog [expr {$y_entry + $ld_y + 1.0}]
    set x_entry [expr {$x_gap + $ld_x}]
    stack $x_cs_out $cs_bus 2 3
    stack $x_cs_out $jog 2 3
    stack $x_entry $jog 2 3
    wire m3 $x_cs_out $cs_bus $x_cs_out $jog
    wire m2 $x_cs_out $jog $x_entry $jog 0.45
    wire m3 $x_entry $jog $x_entry [expr {$y_entry + $ld_y}]

    # vss: stage base rails to each other and to the load's bus
    lassign $pins(cg_stage,base) cg_base cg_left cg_right
    lassign $pins(cs_stage,base) cs_base cs_left cs_right
    set cs_base [expr {$cs_base + $cs_y}]
    set cs_left [expr {$cs_left + $cs_x + 0.5}]
    stack [expr {$cg_right - 0.5}] $cg_base 1 2
    stack $cs_left $cs_base 1 2
    wire m2 [expr {$cg_right - 0.5}] $cg_base $cs_left $cg_base
    wire m2 $cs_left $cg_base $cs_left $cs_base
    lassign $pins(load_switch,vss) layer vx vy
    set vy [expr {$vy + $ld_y}]
    set vx [expr {$vx + $ld_x}]
    set x_vss [expr {$cg_left + 0.5}]
    stack $x_vss $cg_base 1 3
    stack $x_vss $vy 2 3
    wire m3 $x_vss $cg_base $x_vss $vy
    wire m2 $x_vss $vy $vx $vy 0.8

    # Ports
    foreach {cell name port dx dy} [list \
        cg_stage rfin rfin 0 0 cg_stage x x 0 0 cg_stage icg icg 0 0 cg_stage vcas vcas_cg 0 0 \
        cs_stage ics ics $cs_x $cs_y cs_stage vcas vcas_cs $cs_x $cs_y \
        load_switch range range $ld_x $ld_y load_switch vdd vdd $ld_x $ld_y] {
        lassign $pins($cell,$name) layer x y
        pin senbal_core $port $layer [expr {$x + $dx}] [expr {$y + $dy}]
    }
    pin senbal_core cg_out m2 $x_cg_out $cg_bus
    pin senbal_core cs_out m2 $x_cs_out $cs_bus
    pin senbal_core vss m2 $vx $vy
}

# Write only the core: a second gds write in one session drops the poly
# resistor implant (rpm) from resistor cells that were written before.
proc main {} {
    global out
    file mkdir $out
    foreach cell {cg_stage cs_stage load_switch core} {
        draw_$cell
        puts "layout: drew $cell"
    }
    load senbal_core
    gds write $out/senbal_core.gds
    puts "layout: wrote $out/senbal_core.gds"
}

main
quit -noprompt
