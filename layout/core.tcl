# SENBAL core layout

# Transistors: fingers, finger width and length (um)
array set fet {
    M1   {10 7.6 0.18}
    M1R  {1 7.6 0.18}
    M1C  {4 16 0.18}
    M1RC {1 6.4 0.18}
    MYg  {1 4 0.15}
    M2   {24 11.5 0.15}
    M2R  {3 11.5 0.15}
    M2C  {24 12.5 0.25}
    M2RC {3 12.5 0.25}
    MB   {24 12 0.2}
    MBR  {3 12 0.2}
    MBC  {48 8 0.15}
    MBRC {6 8 0.15}
    MYgn {1 1 0.15}
    MYgp {1 2 0.15}
    MS1  {10 12 0.15}
    MS2  {32 12 0.15}
    MPU  {1 0.42 8}
}

# Poly resistors: units, width and length (um); Rb and Rdb units in
# parallel, Rr units in series
array set res {
    Rb   {2 5.73 7.896}
    Rr   {5 5.73 7.896}
    Rg1  {1 0.35 100}
    Rg2  {1 0.35 100}
    Rdb  {8 5.73 11.427}
    Rdbr {1 5.73 11.427}
    Rf   {1 0.69 41.286}
    RL   {1 2.85 8.4}
}

# Load units of one array: part and count
array set load {
    R1A 4
    R1B 5
    R2A 13
    R2B 16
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
    Csb {1 4.5 4.5}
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
    if {$from < 3 && $to > 3} {
        rect m3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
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
proc mos {name type x y nf w l args} {
    global dev
    place $name sky130_fd_pr__${type}_01v8 $x $y 0 w $w l $l nf $nf guard 1 full_metal 1 {*}$args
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
    rect mcon [expr {$x - $hx + 0.45}] $ring [expr {$x + $hx - 0.45}] [expr {$ring - $side * 0.17}]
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


# Contact one column of a transistor at height y up to metal2 or metal3
proc tap {name k y {to 2}} {
    set x [column $name $k]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$to == 3} {stack $x $y 2 3}
    return $x
}

# Single MIM capacitor with its plate centred at x y; returns the plate edges
proc mim {name key x y} {
    global cap
    lassign $cap($key) units w l
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.73}] $y 0 w $w l $l
    list [expr {$x - $w / 2.0}] [expr {$y - $l / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $l / 2.0}]
}

# N-well over a run of pfets that share one well net
proc well {first last} {
    global dev
    lassign $dev($first) type x1 y nf w l p rx ry
    lassign $dev($last) type x2 y2 nf2 w2 l2 p2 rx2 ry2
    set h [expr {max($ry, $ry2) + 0.265}]
    rect nwell [expr {$x1 - $rx - 0.265}] [expr {$y - $h}] [expr {$x2 + $rx2 + 0.265}] [expr {$y + $h}]
}

# Matched row from x0 rightwards: dummy, half, replica, half, dummy.
# Returns the centre line of the right dummy's ring.
proc matched_row {prefix type x0 y main replica {extra {}}} {
    global fet gap_dummy gap_replica
    lassign $fet($main) nf w l
    lassign $fet($replica) rnf rw rl
    set left [expr {$nf / 2}]
    set hd [half_width 1 $l]
    set ha [half_width $left $l]
    set hb [half_width [expr {$nf - $left}] $l]
    set hr [half_width $rnf $rl]
    set xd1 [expr {$x0 + $hd}]
    set xa [expr {$xd1 + $hd + $gap_dummy + $ha}]
    set xr [expr {$xa + $ha + $gap_replica + $hr}]
    set xb [expr {$xr + $hr + $gap_replica + $hb}]
    set xd2 [expr {$xb + $hb + $gap_dummy + $hd}]
    mos ${prefix}d1 $type $xd1 $y 1 $w $l {*}$extra
    mos ${prefix}a $type $xa $y $left $w $l {*}$extra
    mos ${prefix}r $type $xr $y $rnf $rw $rl
    mos ${prefix}b $type $xb $y [expr {$nf - $left}] $w $l {*}$extra
    mos ${prefix}d2 $type $xd2 $y 1 $w $l {*}$extra
    dummy ${prefix}d1
    dummy ${prefix}d2
    expr {$xd2 + $hd}
}

# First and last column of a row's halves, widened by the strap overhang
proc span {prefix} {
    global dev
    list [expr {[column ${prefix}a 0] - 0.2}] \
        [expr {[column ${prefix}b [lindex $dev(${prefix}b) 3]] + 0.2}]
}

# Common-gate stage
proc draw_cg_stage {} {
    global cap res fet rdev pins dev cap_rows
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

    # Rb beside the rows and Rr to their left, each with its guard ring on the base rail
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

    # Gate feed Rg lies along the base rail, its g end next to the g vertical
    lassign $res(Rg1) n gw gl
    set y_rg [expr {$base2 + 0.5 + $gw / 2.0 + 0.65}]
    set x_rgc [expr {$x_g - 2.0 - $gl / 2.0 - 1.0}]
    resistor cgRg Rg1 $x_rgc $y_rg 1
    set x_vss [expr {$x_rgc - $gl / 2.0 - 2.73 - 2.0}]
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

    # Bypass switch MYg above Rg, its well on a vdd rail of its own
    lassign $fet(MYg) ynf yw yl
    set vr1 [expr {$y_rg + $gw / 2.0 + 0.65 + 0.5}]
    set vr2 [expr {$vr1 + 0.8}]
    set x_my [expr {$x_g - 3.0}]
    set y_my [expr {$vr2 + 0.5 + $yw / 2.0 + 0.915}]
    mos cgMYg pfet $x_my $y_my $ynf $yw $yl
    rect m1 [expr {$x_my - 1.5}] $vr1 [expr {$x_my + 1.8}] $vr2
    tie cgMYg $vr1
    set x_myv [expr {$x_my + 1.4}]
    stack $x_myv [expr {($vr1 + $vr2) / 2}] 1 3
    set y_bp [expr {$y_my + $yw / 2.0 + 1.6}]
    gate cgMYg [expr {$x_my - [lindex $dev(cgMYg) 7] - 0.55}] $y_bp

    # Cap array above the channel: Cv1, Cr1, Cg, Cin from left to right
    set top $at2
    foreach key {Rb Rr} {
        set top [expr {max($top, 0.6 + [lindex $res($key) 2] + 5.46)}]
    }
    set top [expr {max($top, $y_bp + 0.5)}]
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
    lassign [head cgRg 0 -1] x_rgi
    lassign [head cgRr [expr {[lindex $res(Rr) 0] - 1}] 1] x_rrt
    set x_myi [column cgMYg 0]
    wire m2 [expr {min($x_cr, $x_rgi)}] $t_icg $slot_right $t_icg 0.6
    wire m2 $x_cg $t_g $x_g $t_g 0.6
    wire m2 $x_cv $t_vcas $x_vcas $t_vcas 0.6
    wire m2 $x_rrt $t_xr $slot_left $t_xr 0.6
    strap_drop $x_cr $strap $t_icg
    strap_drop $x_cg $strap $t_g
    strap_drop $x_cv $strap $t_vcas

    # icg: replica gate slot, the far end of Rg and the source of MYg
    stack $slot_right $t_icg 2 3
    wire m3 $slot_right [dict get $rows exit] $slot_right $t_icg
    lassign [res_via cgRg 0 -1] hx hy
    stack $hx $t_icg 2 3
    wire m3 $hx $hy $hx $t_icg
    set y_myi [expr {$y_my + 1.0}]
    tap cgMYg 0 $y_myi 3
    stack $x_myi $t_icg 2 3
    wire m3 $x_myi $y_myi $x_myi $t_icg

    # xr: replica source slot and the top of Rr
    set ya [dict get $rows A y]
    stack $slot_left $t_xr 2 3
    wire m3 $slot_left [expr {$ya + 0.7}] $slot_left $t_xr
    lassign [res_via cgRr [expr {[lindex $res(Rr) 0] - 1}] 1] hx hy
    stack $hx $t_xr 2 3
    wire m3 $hx $hy $hx $t_xr

    # g: row A gate track, the near end of Rg and the drain of MYg
    set ta [expr {($at1 + $at2) / 2}]
    rect m1 $x_g $at1 [dict get $rows A left] $at2
    lassign [res_via cgRg 0 1 2] hx hy
    wire m2 $hx $hy $x_g $hy
    drop $x_g $t_g $ta 1
    stack $x_g $hy 2 3
    wire m3 $x_g $ta $x_g $hy
    set y_myg [expr {$y_my - 1.0}]
    set x_myg [tap cgMYg 1 $y_myg]
    wire m2 $x_myg $y_myg $x_g $y_myg
    stack $x_g $y_myg 2 3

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

    # vdd track under the bus for the well of MYg
    set vdd [expr {$bus - 7.7}]
    set x_ctb [expr {([lindex $outs 0] + [lindex $outs end]) / 2.0 + 2.4}]
    wire m2 $x_myv $vdd $x_ctb $vdd 0.6
    stack $x_myv $vdd 2 3
    wire m3 $x_myv [expr {($vr1 + $vr2) / 2}] $x_myv $vdd

    # Ports
    set cin [dict get $groups Cin]
    pin cg_stage rfin m3 [lindex $cin 0] [expr {$grid + 0.5}]
    pin cg_stage x m4 [lindex $cin end] $strap
    pin cg_stage cg_out m2 [lindex $outs 0] $bus
    pin cg_stage icg m2 $x_cr $t_icg
    pin cg_stage vcas m2 $x_cv $t_vcas
    pin cg_stage vss m1 $x_vss $base
    pin cg_stage vdd m2 $x_ctb $vdd
    pin cg_stage bypass_n m1 [expr {$x_my - [lindex $dev(cgMYg) 7] - 0.55}] $y_bp
    set pins(cg_stage,grid) $grid
    set pins(cg_stage,strap) $strap
    set pins(cg_stage,edge) $edge
    set pins(cg_stage,bus) [list $bus [lindex $outs 0] [lindex $outs end]]
    set pins(cg_stage,base) [list $base $x_vss $edge]
}

# Common-source stage
proc draw_cs_stage {} {
    global cap res fet rdev pins dev cap_rows gap_replica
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
    set ya [dict get $rows A y]
    set yb [dict get $rows B y]
    set x_g2 [expr {$left - 1.2}]
    set x_vcas [expr {$right + 2.0}]

    # Rails joined on the left, outside the g2 vertical
    set x_link [expr {$x_g2 - 1.2}]
    link_rails $rows $x_link

    # Bleed rows to the right: C holds MBC round MBRC, with its drains level
    # with the sources of row B, and D holds MB round MBR, with its drains
    # level with the sources of MBC
    lassign $fet(M2C) bnf bw
    lassign $fet(MBC) cnf cw
    lassign $fet(MB) dnf dw
    set yc [expr {$yb + ($bw - $cw) / 2.0}]
    set yd [expr {$yc + ($dw - $cw) / 2.0}]
    # MBC carries metal1 only over its band ends: its drain and source strips
    # then run side by side on local interconnect alone, which takes most of
    # their coupling off d2, at a few tens of mV of strip drop at its current
    set cover [expr {int(ceil(140.0 / $cw)) + 2}]
    set c_end [matched_row csC pfet [expr {$x_vcas + 1.5}] $yc MBC MBRC [list viadrn +$cover viasrc -$cover]]
    set d_end [matched_row csD pfet [expr {$c_end + $gap_replica}] $yd MB MBR]
    well csCd1 csCa
    well csCb csCd2
    well csDd1 csDd2
    set ryc [expr {$cw / 2.0 + 0.915}]
    set ryd [expr {$dw / 2.0 + 0.915}]

    # Gate tracks: vbleed_cas over row C, vbleed over row D
    foreach row {C D} y [list $yc $yd] ry [list $ryc $ryd] {
        set t1 [expr {$y + $ry + 0.35}]
        set t2 [expr {$y + $ry + 0.75}]
        set x1 [expr {[lindex $dev(cs${row}d1) 1] - [lindex $dev(cs${row}d1) 7]}]
        set x2 [expr {[lindex $dev(cs${row}d2) 1] + [lindex $dev(cs${row}d2) 7]}]
        rect m1 $x1 $t1 $x2 $t2
        foreach part {a r b} {
            lassign $dev(cs${row}$part) type xh yh nf wh lh p rxh
            gate cs${row}$part [expr {$xh - $rxh - 0.55}] $t2
        }
        set track($row) [list $x1 [expr {($t1 + $t2) / 2}]]
    }

    # Rails: row D on vdd, row C on sbc with MBRC on its own sbrc piece
    set r1 [expr {$yc - $ryc - 0.6}]
    set r2 [expr {$yc - $ryc + 0.2}]
    set rm [expr {($r1 + $r2) / 2}]
    lassign $dev(csCa) type xa y nf wa l p ha
    lassign $dev(csCr) type xr y nf wr l p hr
    lassign $dev(csCb) type xb y nf wb l p hb
    set x_sbc1 [expr {$xa - $ha - 1.0}]
    set x_sbc2 [expr {$xb + $hb + 1.0}]
    set x_sbrc [expr {$xr + $hr + 1.2}]
    rect m1 [expr {[lindex $dev(csCd1) 1] - 1.0}] $r1 [expr {$xa + $ha + 0.9}] $r2
    rect m1 [expr {$xr - $hr - 0.9}] $r1 [expr {$x_sbrc + 0.4}] $r2
    rect m1 [expr {$xb - $hb - 0.9}] $r1 [expr {[lindex $dev(csCd2) 1] + 1.0}] $r2
    set x_vdd_end [expr {$d_end + 1.0}]
    rect m1 [expr {[lindex $dev(csDd1) 1] - 1.0}] $r1 $x_vdd_end $r2
    foreach part {d1 a r b d2} {
        tie csC$part $r1
        tie csD$part $r1
    }

    # Bands: d2 on row C's upper band, continuing row B's; sbc on the lower
    # bands of C and D; sb on the upper band of D
    set cu1 [expr {$cw / 2.0 - 1.3}]
    set cu2 [expr {$cw / 2.0 - 0.2}]
    set du1 [expr {$dw / 2.0 - 1.3}]
    set du2 [expr {$dw / 2.0 - 0.2}]
    foreach half {a b} {
        columns csC$half 1 $cu1 $cu2
        columns csC$half 0 [expr {-$cu2}] [expr {-$cu1}]
        columns csD$half 1 [expr {-$du2}] [expr {-$du1}]
        columns csD$half 0 $du1 $du2
    }
    lassign [span csB] b_first b_last
    lassign [span csC] c_first c_last
    lassign [span csD] d_first d_last
    rect m2 $b_last [expr {$yc + $cu1}] $c_last [expr {$yc + $cu2}]
    set sbc1 [expr {$yc - $cu2}]
    set sbc2 [expr {$yc - $cu1}]
    rect m2 [expr {$x_sbc1 - 0.2}] $sbc1 $d_last $sbc2
    rect m2 $d_first [expr {$yd + $du1}] $d_last [expr {$yd + $du2}]
    foreach x [list $x_sbc1 $x_sbc2] {
        stack $x $rm 1 2
        wire m2 $x $rm $x [expr {($sbc1 + $sbc2) / 2}]
    }

    # Replica slices: d2r joins row B's replica source pad, sbrc runs from
    # MBRC to MBR and down to its rail piece, sbr leaves MBR upwards
    set d2r1 [expr {$yb + 0.3}]
    set d2r2 [expr {$yb + 1.1}]
    columns csCr 1 [expr {$d2r1 - $yc}] [expr {$d2r2 - $yc}]
    set rep_b [expr {[column csBr [lindex $dev(csBr) 3]] + 0.2}]
    rect m2 $rep_b $d2r1 [expr {[column csCr 5] + 0.2}] $d2r2
    set sr1 [expr {$yc + 0.3}]
    set sr2 [expr {$yc + 1.1}]
    columns csCr 0 0.3 1.1
    columns csDr 1 [expr {$sr1 - $yd}] [expr {$sr2 - $yd}]
    rect m2 [expr {[column csCr 0] - 0.2}] $sr1 [expr {[column csDr 3] + 0.2}] $sr2
    stack $x_sbrc $rm 1 3
    stack $x_sbrc [expr {($sr1 + $sr2) / 2}] 2 3
    wire m3 $x_sbrc $rm $x_sbrc [expr {($sr1 + $sr2) / 2}]
    columns csDr 0 0.3 1.1
    set x_dr [lindex $dev(csDr) 1]
    rect m2 [expr {[column csDr 0] - 0.2}] [expr {$yd + 0.3}] [expr {[column csDr 2] + 0.2}] [expr {$yd + 1.1}]
    stack $x_dr [expr {$yd + 0.7}] 2 3

    # Rdb array over the bleed rows, the replica unit over MBR
    lassign $res(Rdb) rn rw rl
    set count [expr {$rn + [lindex $res(Rdbr) 0] + 2}]
    set centre [expr {$count / 2}]
    set sb [expr {$yd + $ryd + 1.1}]
    set ring_low [expr {$sb + 1.0}]
    set y_rdb [expr {$ring_low + $rl / 2.0 + 2.73}]
    set x_rdb [expr {$x_dr - ($centre - ($count - 1) / 2.0) * ($rw + 0.48)}]
    resistor csRdb Rdb $x_rdb $y_rdb 0 $count
    lassign [res_ring csRdb] rhx rhy
    set ring_high [expr {$y_rdb + $rhy}]
    set vss_rdb [expr {$ring_high + 1.1}]
    res_tie csRdb $vss_rdb
    set vdd [expr {$ring_high + 0.8}]
    set xs {}
    for {set unit 0} {$unit < $count} {incr unit} {
        if {$unit == 0 || $unit == $count - 1} {
            res_ground csRdb $unit 1
            res_ground csRdb $unit -1
            continue
        }
        lassign [res_via csRdb $unit 1 2] hx hy
        wire m2 $hx $hy $hx $vdd
        if {$unit == $centre} {
            lassign [res_via csRdb $unit -1] hx hy
            wire m3 $hx $hy $hx [expr {$yd + 0.7}]
            continue
        }
        lassign [res_via csRdb $unit -1 2] hx hy
        wire m2 $hx $hy $hx $sb
        lappend xs $hx
    }
    lassign [head csRdb 1 -1] x_sb1
    lassign [head csRdb [expr {$count - 2}] -1] x_sb2
    wire m2 $x_sb1 $sb $x_sb2 $sb 0.45

    # sb: bars from row D's upper band, and the trim Csb beside row D
    foreach half {a b} {
        set x [lindex $dev(csD$half) 1]
        stack $x [expr {$yd + $du1 + 0.55}] 2 3
        stack $x $sb 2 3
        wire m3 $x [expr {$yd + $du1 + 0.55}] $x $sb
    }
    lassign $cap(Csb) cu sw sl
    set x_csb [expr {$d_end + 2.0 + $sw / 2.0 + 0.2}]
    set y_csb [expr {$yd - 1.0}]
    mim csCsb Csb $x_csb $y_csb
    stack $x_csb $sb 2 4
    wire m4 $x_csb $y_csb $x_csb $sb 1.0
    wire m2 $x_sb2 $sb $x_csb $sb 0.45
    set x_csbv [expr {$x_csb + $sw / 2.0 + 0.9}]
    stack $x_csbv $base 1 3
    wire m3 $x_csbv $base $x_csbv $y_csb

    # vdd: row D rail up the right side to the track over the Rdb array
    set x_vdd [expr {max($x_rdb + $rhx, $x_csbv + 1.0) + 1.2}]
    rect m1 [expr {$x_vdd_end - 0.2}] $r1 [expr {$x_vdd + 0.3}] $r2
    stack $x_vdd $rm 1 3
    stack $x_vdd $vdd 2 3
    wire m3 $x_vdd $rm $x_vdd $vdd

    # Start-up transmission gate left of the g2 vertical, above row A
    lassign $fet(MYgn) nnf nw nl
    lassign $fet(MYgp) pnf pw pl
    set y_tg [expr {$at2 + 3.0}]
    set x_p [expr {$x_g2 - 3.0}]
    set x_n [expr {$x_p - 4.5}]
    mos csMYgp pfet $x_p $y_tg $pnf $pw $pl
    mos csMYgn nfet $x_n $y_tg $nnf $nw $nl
    set tr1 [expr {$y_tg + $pw / 2.0 + 0.915 + 0.5}]
    set tr2 [expr {$tr1 + 0.8}]
    rect m1 [expr {$x_n - 1.4}] $tr1 [expr {$x_p - 2.1}] $tr2
    rect m1 [expr {$x_p - 1.6}] $tr1 [expr {$x_p + 1.5}] $tr2
    tie csMYgn $tr2
    tie csMYgp $tr2
    set y_join [expr {$y_tg - 2.3}]
    foreach name {csMYgn csMYgp} {
        lassign $dev($name) type x
        gate $name [expr {$x - [lindex $dev($name) 7] - 0.55}] $y_join
    }
    set y_g2 [expr {$y_tg + 0.3}]
    set y_ics [expr {$y_tg - 0.35}]
    set x_ng [expr {$x_n + 1.4}]
    rect m1 [column csMYgn 1] [expr {$y_g2 - 0.2}] $x_ng [expr {$y_g2 + 0.2}]
    stack $x_ng $y_g2 1 2
    tap csMYgp 1 $y_g2
    wire m2 $x_ng $y_g2 $x_g2 $y_g2
    stack $x_g2 $y_g2 2 3
    tap csMYgn 0 [expr {$y_tg - 0.22}]
    set x_tgi [tap csMYgp 0 [expr {$y_tg - 0.5}] 3]
    wire m2 [column csMYgn 0] $y_ics $x_tgi $y_ics
    set x_tgv [expr {$x_p + 1.1}]
    stack $x_tgv [expr {($tr1 + $tr2) / 2}] 1 2
    wire m2 $x_tgv [expr {($tr1 + $tr2) / 2}] $x_tgv $vdd
    wire m2 $x_tgv $vdd $x_vdd $vdd 0.45

    # Rg2 above everything, its left end on the g2 vertical, with a vss rail
    # above it that also takes the Rdb ring, the gate's nfet and the caps
    lassign $res(Rg2) n gw gl
    set y_rg [expr {max($vdd + 0.225, $tr2) + 0.6 + $gw / 2.0 + 0.65}]
    resistor csRg Rg2 [expr {$x_g2 + $gl / 2.0 + 1.0}] $y_rg 1
    set v1 [expr {$y_rg + $gw / 2.0 + 0.65 + 0.4}]
    set v2 [expr {$v1 + 0.8}]
    set vm [expr {($v1 + $v2) / 2}]
    res_tie csRg $v2
    set x_nv [expr {$x_n - 0.9}]
    set x_rdbv [expr {$x_rdb + $rhx - 1.0}]
    rect m1 [expr {$x_nv - 0.4}] $v1 [expr {$x_vdd + 1.5}] $v2
    stack $x_nv [expr {($tr1 + $tr2) / 2}] 1 3
    stack $x_nv $vm 1 3
    wire m3 $x_nv [expr {($tr1 + $tr2) / 2}] $x_nv $vm
    rect m1 [expr {$x_rdbv - 0.3}] [expr {$vss_rdb - 0.5}] [expr {$x_rdbv + 0.3}] $v2

    # Cap array: Cc over the g2 vertical, then Cr2 and Cv2
    set grid [expr {$v2 + 5.4}]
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

    # ics: replica gate slot, Cr2, the far end of Rg2 and the gate
    set x_cr [lindex [dict get $groups Cr2] 0]
    set x_cv [lindex [dict get $groups Cv2] 0]
    lassign [res_via csRg 0 1] x_ics hy
    wire m2 [expr {min($slot_right, $x_cr, $x_ics, $x_tgi)}] $t_ics [expr {max($slot_right, $x_cr, $x_ics)}] $t_ics 0.6
    set x_drop $x_cr
    if {abs($slot_right - $x_cr) < 1.0} {set x_drop $slot_right}
    strap_drop $x_drop $strap $t_ics
    stack $slot_right $t_ics 2 3
    wire m3 $slot_right [dict get $rows exit] $slot_right $t_ics
    stack $x_ics $t_ics 2 3
    wire m3 $x_ics $hy $x_ics $t_ics
    stack $x_tgi $t_ics 2 3
    wire m3 $x_tgi [expr {$y_tg - 0.5}] $x_tgi $t_ics

    # vcas: Cv2 to row B gate track
    wire m2 [expr {min($x_cv, $x_vcas)}] $t_vcas [expr {max($x_cv, $x_vcas)}] $t_vcas 0.6
    strap_drop $x_cv $strap $t_vcas
    set tb [expr {($bt1 + $bt2) / 2}]
    rect m1 [dict get $rows B right] $bt1 $x_vcas $bt2
    drop $x_vcas $t_vcas $tb 1

    # g2: coupling bottom plates, row A gate track, the near end of Rg2
    set ta [expr {($at1 + $at2) / 2}]
    rect m1 $x_g2 $at1 [dict get $rows A left] $at2
    res_via csRg 0 -1
    stack $x_g2 $ta 1 3
    wire m3 $x_g2 [expr {$grid + 1.0}] $x_g2 $ta

    # Cap bottom plates to the Rg2 rail
    set x_sheet [expr {[lindex $vss_columns end] + $w / 4.0}]
    stack $x_sheet $vm 1 3
    wire m3 $x_sheet $vm $x_sheet [expr {$grid + 1.0}]

    # Base rail out to Csb
    rect m1 [expr {$x_link - 0.3}] $base1 [expr {$x_csbv + 0.5}] $base2

    # Output bus under row B
    set bus [expr {$base1 - 2.0}]
    set outs [output_bus cs $rows $bus]

    # Ports
    pin cs_stage x m4 [lindex [dict get $groups Cc] 0] $strap
    pin cs_stage cs_out m2 [lindex $outs 0] $bus
    pin cs_stage ics m2 $x_cr $t_ics
    pin cs_stage vcas m2 $x_cv $t_vcas
    pin cs_stage vss m1 $x_link $base
    pin cs_stage vdd m3 $x_vdd $rm
    pin cs_stage vbleed m1 {*}$track(D)
    pin cs_stage vbleed_cas m1 {*}$track(C)
    pin cs_stage bypass m1 [expr {$x_n - [lindex $dev(csMYgn) 7] - 0.55}] $y_join
    pin cs_stage bypass_n m1 [expr {$x_p - [lindex $dev(csMYgp) 7] - 0.55}] $y_join
    set pins(cs_stage,grid) $grid
    set pins(cs_stage,strap) $strap
    set pins(cs_stage,first) [expr {[lindex [dict get $groups Cc] 0] - $w / 2.0 - 0.93}]
    set pins(cs_stage,bus) [list $bus [lindex $outs 0] [lindex $outs end]]
    set pins(cs_stage,base) [list $base $x_link [expr {$x_csbv + 0.5}]]
}

# Load units, range switches and the range pin filter
proc draw_load_switch {} {
    global cap res fet rdev dev pins load
    load load_switch
    lassign $res(RL) n rw rl
    set pitch [expr {$rw + 0.48}]

    # Unit order: each part spread evenly along one array, dummies at both ends
    set keys {}
    foreach part {R1A R1B R2A R2B} {
        for {set i 0} {$i < $load($part)} {incr i} {
            lappend keys [list [expr {($i + 0.5) / $load($part)}] $part]
        }
    }
    set roles [concat d [lmap key [lsort -real -index 0 $keys] {lindex $key 1}] d]
    set count [llength $roles]
    resistor ld RL 0 0 0 $count
    lassign [res_ring ld] hx ry

    # Tracks: outputs and vdd above the array, cg_out outermost with vdd
    # between the two outputs; the taps below
    set ys(cs_out) [expr {$ry + 0.75}]
    set ys(vdd) [expr {$ry + 2.25}]
    set ys(cg_out) [expr {$ry + 3.75}]
    set ys(t2) [expr {-$ry - 0.75}]
    set ys(t1) [expr {-$ry - 1.75}]
    array set nets {
        R1A {vdd t1} R1B {cg_out t1} R2A {vdd t2} R2B {cs_out t2}
    }
    foreach net [array names ys] {
        set xs($net) {}
    }
    for {set i 0} {$i < $count} {incr i} {
        set role [lindex $roles $i]
        if {$role eq "d"} {
            res_ground ld $i 1
            res_ground ld $i -1
            continue
        }
        foreach end {1 -1} net $nets($role) {
            lassign [res_via ld $i $end] x y
            stack $x $ys($net) 2 3
            wire m3 $x $y $x $ys($net)
            lappend xs($net) $x
        }
    }
    foreach net [array names ys] {
        set x1 [tcl::mathfunc::min {*}$xs($net)]
        set x2 [tcl::mathfunc::max {*}$xs($net)]
        if {$net eq "vdd"} {set x1 [expr {-$hx - 1.6}]}
        wire m2 $x1 $ys($net) $x2 $ys($net) [expr {$net in {cg_out cs_out} ? 0.3 : 0.45}]
        set spans($net) [list $x1 $x2]
    }

    # vss on the array's lower ring, out to the left
    set x_vss [expr {-$hx - 2.5}]
    set s1 [expr {-$ry - 0.5}]
    set s2 [expr {-$ry + 0.2}]
    res_tie ld $s1
    rect m1 [expr {$x_vss - 0.4}] $s1 [expr {-$hx + 0.2}] $s2

    # Range switches under the array, each drain barred up to its tap between
    # two units, sources up to a vdd rail over their rings
    lassign $fet(MS2) nf2 sw sl
    lassign $fet(MS1) nf1 sw1 sl1
    set h2 [half_width $nf2 $sl]
    set h1 [half_width $nf1 $sl1]
    set v2 [expr {$ys(t1) - 0.85}]
    set v1 [expr {$v2 - 0.8}]
    set sry [expr {$sw / 2.0 + 0.915}]
    set y_s [expr {$v1 - 0.5 - $sry}]
    set xs2 [expr {-1.6 - $h1}]
    set xs1 [expr {$xs2 + $h2 + 3.2 + $h1}]
    mos ldMS2 pfet $xs2 $y_s $nf2 $sw $sl
    mos ldMS1 pfet $xs1 [expr {$y_s + ($sw1 - $sw) / 2.0}] $nf1 $sw1 $sl1
    well ldMS2 ldMS1
    set x_vdd [expr {-$hx - 1.3}]
    set gy [expr {$y_s - $sry - 0.9}]
    foreach name {ldMS2 ldMS1} tap {t2 t1} {
        lassign $dev($name) type x y nf w l p rx
        set u1 [expr {$w / 2.0 - 1.3}]
        set u2 [expr {$w / 2.0 - 0.2}]
        columns $name 0 $u1 $u2
        columns $name 1 [expr {-$u2}] [expr {-$u1}]
        set first [expr {[column $name 0] - 0.2}]
        set last [expr {[column $name $nf] + 0.2}]
        rect m2 $first [expr {$y + $u1}] $last [expr {$y + $u2}]
        rect m2 $first [expr {$y - $u2}] $last [expr {$y - $u1}]
        tie $name $v2
        foreach k [list 0 $nf] {
            set xk [column $name $k]
            stack $xk [expr {($v1 + $v2) / 2}] 1 2
            wire m2 $xk [expr {$y + $u1}] $xk [expr {($v1 + $v2) / 2}] 0.4
        }
        set bars {}
        for {set k [expr {int(ceil(($x - $rx + 1.0) / $pitch))}]} {$k * $pitch < $x + $rx - 1.0} {incr k 2} {
            lappend bars [expr {$k * $pitch}]
        }
        foreach xb $bars {
            set band [expr {$y - ($u1 + $u2) / 2}]
            stack $xb $band 2 3
            stack $xb $ys($tap) 2 3
            wire m3 $xb $band $xb $ys($tap)
        }
        set join [expr {$x - $rx - 0.55}]
        gate $name $join $gy
        rect m1 [expr {$join - 0.15}] [expr {$y - $w / 2.0 - 0.435}] [expr {$join + 0.15}] [expr {$y + $w / 2.0 + 0.435}]
    }
    rect m1 [expr {$x_vdd - 0.3}] $v1 [expr {$xs1 + $h1}] $v2

    # vdd rail up to the vdd track at the left end
    stack $x_vdd [expr {($v1 + $v2) / 2}] 1 3
    stack $x_vdd $ys(vdd) 2 3
    wire m3 $x_vdd [expr {($v1 + $v2) / 2}] $x_vdd $ys(vdd)

    # Pull-up right of the array, its well on a vdd piece below it
    lassign $fet(MPU) pnf pw pl
    set ph [half_width $pnf $pl]
    set pry [expr {$pw / 2.0 + 0.915}]
    set x_pu [expr {$hx + 3.0 + $ph}]
    set y_pu [expr {$gy + 0.8 + 0.6 + $pry}]
    mos ldMPU pfet $x_pu $y_pu $pnf $pw $pl
    set p1 [expr {$y_pu - $pry - 0.6 - 0.4}]
    set p2 [expr {$p1 + 0.8}]
    set c0 [column ldMPU 0]
    set c1 [column ldMPU 1]
    rect m1 [expr {$c0 - 0.3}] $p1 [expr {$x_pu + $ph + 1.2}] $p2
    tie ldMPU $p1
    foreach c [list $c0 $c1] {
        rect m1 [expr {$c - 0.13}] [expr {$y_pu - 0.21}] [expr {$c + 0.13}] [expr {$y_pu + 0.21}]
        cut 1 [expr {$c - 0.13}] [expr {$y_pu - 0.13}] [expr {$c + 0.13}] [expr {$y_pu + 0.13}]
    }
    stack $c0 [expr {($p1 + $p2) / 2}] 1 2
    wire m2 $c0 $y_pu $c0 [expr {($p1 + $p2) / 2}]
    set x_pv [expr {$x_pu + $ph + 0.8}]
    stack $x_pv [expr {($p1 + $p2) / 2}] 1 2
    stack $x_pv [expr {($v1 + $v2) / 2}] 1 2
    wire m2 $x_pv [expr {($p1 + $p2) / 2}] $x_pv [expr {($v1 + $v2) / 2}]
    rect m1 [expr {$xs1 + $h1}] $v1 [expr {$x_pv + 0.3}] $v2

    # Pull-up gate to the vss rail, drain to the gate track
    set ypg [expr {$y_pu + $pw / 2.0 + 0.205}]
    rect m1 [expr {$x_pu - 0.2}] $ypg [expr {$x_pu + 0.2}] [expr {$ypg + 0.5}]
    stack $x_pu [expr {$ypg + 0.3}] 1 2
    rect m1 [expr {-$hx + 0.2}] $s1 [expr {$x_pu + 0.4}] $s2
    stack $x_pu [expr {($s1 + $s2) / 2}] 1 2
    wire m2 $x_pu [expr {$ypg + 0.3}] $x_pu [expr {($s1 + $s2) / 2}]

    # Pin filter capacitor right of the pull-up, bottom plate on vdd
    lassign $cap(Cf) cu cw cl
    set x_cf [expr {$x_pu + $ph + 2.5 + $cw / 2.0 + 0.2}]
    set y_cf [expr {$gy + 2.0 + $cl / 2.0 + 0.2}]
    mim ldCf Cf $x_cf $y_cf
    set x_cfb [expr {$x_cf + $cw / 2.0 + 0.9}]
    rect m1 $x_pv $v1 [expr {$x_cfb + 0.3}] $v2
    stack $x_cfb [expr {($v1 + $v2) / 2}] 1 3

    # Gate track: switch gates, pull-up drain, Cf top plate
    rect m1 [expr {[lindex $dev(ldMS2) 1] - $h2 - 0.9}] [expr {$gy - 0.2}] [expr {$x_cf + 0.5}] [expr {$gy + 0.2}]
    stack $c1 $gy 1 2
    wire m2 $c1 $y_pu $c1 $gy
    stack $x_cf $gy 1 4
    wire m4 $x_cf $gy $x_cf $y_cf 1.0

    # Pin filter resistor under the gate track, on a vss rail of its own
    lassign $res(Rf) n fw fl
    set across [expr {$fw / 2.0 + 0.65}]
    set y_rf [expr {$gy - 0.2 - 0.8 - $across}]
    set x_rf [expr {$x_cf - $fl / 2.0 - 1.0}]
    resistor ldRf Rf $x_rf $y_rf 1
    set b2 [expr {$y_rf - $across - 0.5}]
    set b1 [expr {$b2 - 0.8}]
    rect m1 [expr {$x_vss - 0.4}] $b1 [expr {$x_rf + $fl / 2.0 + 2.73}] $b2
    res_tie ldRf $b1
    lassign [head ldRf 0 1] hx_rf hy_rf
    rect m1 [expr {$hx_rf - 0.2}] $hy_rf [expr {$hx_rf + 0.2}] $gy
    lassign [res_via ldRf 0 -1 2] x_range y_range
    stack $x_vss [expr {($s1 + $s2) / 2}] 1 3
    stack $x_vss [expr {($b1 + $b2) / 2}] 1 3
    wire m3 $x_vss [expr {($s1 + $s2) / 2}] $x_vss [expr {($b1 + $b2) / 2}]

    pin load_switch range m2 $x_range $y_range
    pin load_switch cg_out m2 [lindex $spans(cg_out) 0] $ys(cg_out)
    pin load_switch cs_out m2 [lindex $spans(cs_out) 1] $ys(cs_out)
    pin load_switch vdd m2 $x_vdd $ys(vdd)
    pin load_switch vss m1 $x_vss [expr {($s1 + $s2) / 2}]
    set pins(load_switch,tracks) [list $ys(cs_out) $ys(vdd) $ys(cg_out) $pitch]
    set pins(load_switch,spans) [list $spans(cs_out) $spans(vdd) $spans(cg_out)]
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

# Nearest gap between two load units, where no unit's contact rises
proc between {x centre pitch} {
    expr {$centre + round(($x - $centre) / $pitch) * $pitch}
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
    set bottom [expr {min([lindex $cg 1], [lindex $cs 1] + $cs_y)}]
    set y_bp [expr {$bottom - 1.2}]
    set y_jog [expr {$bottom - 2.4}]
    lassign $pins(load_switch,tracks) t_cs t_vdd t_cg pitch
    set ld_x [expr {($x_cg_out + $x_cs_out) / 2.0}]
    set ld_y [expr {$bottom - 3.6 - $t_cg - 0.15}]
    instance cg_stage cg 0 0
    instance cs_stage cs $cs_x $cs_y
    instance load_switch load $ld_x $ld_y
    set t_cs [expr {$t_cs + $ld_y}]
    set t_vdd [expr {$t_vdd + $ld_y}]
    set t_cg [expr {$t_cg + $ld_y}]

    # x: input capacitor strap to the coupling capacitor strap
    set strap $pins(cg_stage,strap)
    set edge $pins(cg_stage,edge)
    rect m4 [expr {$edge - 4.0}] [expr {$strap - 0.3}] [expr {$edge + 5.0}] [expr {$strap + 0.3}]

    # Stage outputs straight down to their load tracks
    stack $x_cg_out $cg_bus 2 3
    stack $x_cg_out $t_cg 2 3
    wire m3 $x_cg_out $cg_bus $x_cg_out $t_cg
    set x_drop [between $x_cs_out $ld_x $pitch]
    if {abs($x_drop - $x_cs_out) < 1.0} {
        set x_drop [expr {$x_drop + ($x_drop < $x_cs_out ? -$pitch : $pitch)}]
    }
    wire m2 $x_cs_out $cs_bus $x_drop $cs_bus 0.8
    stack $x_drop $cs_bus 2 3
    stack $x_drop $t_cs 2 3
    wire m3 $x_drop $cs_bus $x_drop $t_cs

    # vdd: both stages down to the load's vdd track
    lassign $pins(cg_stage,vdd) layer x y
    set x_cgv [between [expr {$x - 0.8}] $ld_x $pitch]
    if {abs($x_cgv - $x) < 1.0} {set x_cgv [expr {$x_cgv - $pitch}]}
    if {abs($x_cgv - $x_cg_out) < 1.0} {set x_cgv [expr {$x_cgv - 2 * $pitch}]}
    wire m2 $x_cgv $y $x $y 0.6
    stack $x_cgv $y 2 3
    stack $x_cgv $t_vdd 2 3
    wire m3 $x_cgv $y $x_cgv $t_vdd
    lassign $pins(cs_stage,vdd) layer x y
    set x [expr {$x + $cs_x}]
    set y [expr {$y + $cs_y}]
    lassign [lindex $pins(load_switch,spans) 1] v1 v2
    set x_csv $x
    if {$x < $ld_x + $v2 + 1.0} {
        set x_csv [between $x $ld_x $pitch]
        stack $x $y_jog 2 3
        wire m2 $x $y_jog $x_csv $y_jog 0.6
        stack $x_csv $y_jog 2 3
    } else {
        wire m2 [expr {$ld_x + $v2}] $t_vdd $x $t_vdd 0.45
    }
    wire m3 $x $y $x [expr {$x_csv == $x ? $t_vdd : $y_jog}]
    wire m3 $x_csv $y_jog $x_csv $t_vdd
    stack $x_csv $t_vdd 2 3

    # vss: stage base rails to each other and to the load's vss rail
    lassign $pins(cg_stage,base) cg_base cg_left cg_right
    lassign $pins(cs_stage,base) cs_base cs_left cs_right
    set cs_base [expr {$cs_base + $cs_y}]
    set cs_left [expr {$cs_left + $cs_x}]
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
    stack $vx $vy 1 2
    wire m2 $x_vss $vy $vx $vy 0.8

    # bypass_n: the common-gate switch under both stages to the gate pair
    lassign $pins(cg_stage,bypass_n) layer x1 y1
    lassign $pins(cs_stage,bypass_n) layer x2 y2
    set x2 [expr {$x2 + $cs_x}]
    set y2 [expr {$y2 + $cs_y}]
    stack $x1 $y1 1 3
    stack $x1 $y_bp 2 3
    wire m3 $x1 $y1 $x1 $y_bp
    wire m2 $x1 $y_bp $x2 $y_bp 0.4
    stack $x2 $y_bp 2 3
    stack $x2 $y2 1 3
    wire m3 $x2 $y_bp $x2 $y2

    # Ports
    foreach {cell name port dx dy} [list \
        cg_stage rfin rfin 0 0 cg_stage x x 0 0 cg_stage icg icg 0 0 cg_stage vcas vcas_cg 0 0 \
        cs_stage ics ics $cs_x $cs_y cs_stage vcas vcas_cs $cs_x $cs_y \
        cs_stage vbleed vbleed $cs_x $cs_y cs_stage vbleed_cas vbleed_cas $cs_x $cs_y \
        cs_stage bypass bypass $cs_x $cs_y cs_stage bypass_n bypass_n $cs_x $cs_y \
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
