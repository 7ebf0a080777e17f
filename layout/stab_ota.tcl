# ---------------------------------------------------------------------------
# stab_ota.tcl        Layout of the stabilizer's degenerated OTA
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/stab_ota.tcl

# ---------------------------------------------------------------------------
# Device units
# ---------------------------------------------------------------------------
# Every unit is one generator call. A schematic device is the sum of its
# units, with the schematic's finger width, length and finger count.
#
#   cell         type  w     l     nf    units
set units {
    tail         nfet  7     2     4     {XM4 XM5, 4 each}
    tail_diode   nfet  7     2     2     {XM3}
    pair         nfet  4     1     2     {XM6 XM7, 2 each, and end dummies}
    second       nfet  7     4     5     {XM12 XM13, 5 each}
    second_copy  nfet  7     4     2     {XM14A XM14B XM15A XM15B}
    boost_copy   nfet  7     4     1     {XM16 XM17, 2 each}
    cm_sink      nfet  7     8     3     {XM27A XM27B XM27C}
    switch_n     nfet  2     0.5   2     {XM18 XM19}
    buffer_n     nfet  0.42  0.15  1     {XM20 XM22}
    p5           pfet  7     4     5     {XM8 XM9, 10 each, XM1 XM2, 4 each}
    first_copy   pfet  7     4     1     {XM10 XM11, 2 each}
    bypass7      pfet  7     4     7     {XM10B XM11B}
    bypass6      pfet  7     4     6     {XM10B XM11B}
    stack        pfet  7     4     3     {XM24 XM25 XM26 levels}
    switch_p     pfet  2     0.5   2     {XM28 XM29}
    boost_p      pfet  2     1     1     {XM30 XM31}
    buffer_p     pfet  0.84  0.15  1     {XM21 XM23}
}

set strip_length 251
set strip_pitch  0.83
set strip_offset 1.5
set gap          1.0
set gds_out      build/gds/stab_ota.gds

# The upper row of a cross-coupled pair stands half a finger pitch right of
# the lower one. Equal columns would put both rows' odd-stripe links of a
# two-finger unit on one line.
set shift        2.145

# ---------------------------------------------------------------------------
# Geometry helpers
# ---------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc wire {layer x0 y0 x1 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# centre snapped first, so that a via keeps its full size
proc square {x y half} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc via {level x y} {
    square $x $y [dict get {1 0.13 2 0.14 3 0.16} $level]
    sky130::via${level}_draw
}

proc tag {net layer x y} {
    square $x $y 0.1
    label $net c $layer
}

proc generate {cell device settings} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $settings]
}

proc cell_box {} {
    select top cell
    return [lmap value [box values] {expr {$value * 0.005}}]
}

# metal1 pad, via1 and metal2 pad on one stripe
proc stripe_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ---------------------------------------------------------------------------
# Transistor units
# ---------------------------------------------------------------------------
# Even stripes form terminal a and odd stripes terminal b, each strapped in
# metal2, and a metal1 ring joins the gate contacts at both ends. A unit keeps
# every stripe of a terminal as a link point, so a link can step aside from
# another in the same channel. The 0.15 um buffer devices have stripes too
# close for two links, so each stripe is led out sideways in metal1 and the
# gate leaves from its end contact.
proc draw_unit {name type w l nf} {
    global geometry
    generate stab_$name ${type}_01v8 [list w $w l $l nf $nf guard 0]

    set pitch [expr {$l + 0.29}]
    set span  [expr {$nf * $pitch / 2.0}]
    set gate  [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]

    if {$pitch < 0.75} {
        foreach side {-1 1} {
            rect m1 [expr {$side * 0.2}] -0.18 [expr {$side * 1.48}] 0.18
            stripe_via [expr {$side * 0.6}] 0
            stripe_via [expr {$side * 1.35}] 0
            rect m1 -0.2 [expr {$side * ($gate - 0.115)}] 0.2 [expr {$side * ($gate + 0.2)}]
        }
        set a_points {{-0.6 0} {-1.35 0}}
        set b_points {{0.6 0} {1.35 0}}
        set gate_low  [list [list 0 [expr {$gate + 0.1}]]]
        set gate_high [list [list 0 [expr {-$gate - 0.1}]]]
    } else {
        foreach y [list $gate -$gate] {
            wire m1 [expr {-$span - 0.85}] $y [expr {$span + 0.85}] $y 0.23
        }
        set bar [expr {$span + 0.65}]
        foreach x [list -$bar $bar] {
            wire m1 $x -$gate $x $gate 0.4
        }

        set ya [expr {-$w / 4.0}]
        set yb [expr {$w / 4.0}]
        set a_points {}
        set b_points {}
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {-$span + $i * $pitch}]
            if {$i % 2} {
                stripe_via $x $yb
                lappend b_points [list $x $yb]
            } else {
                stripe_via $x $ya
                lappend a_points [list $x $ya]
            }
        }
        set last [expr {$nf - $nf % 2}]
        set odd  [expr {$nf % 2 ? $nf : $nf - 1}]
        wire m2 -$span $ya [expr {-$span + $last * $pitch}] $ya 0.26
        wire m2 [expr {-$span + $pitch}] $yb [expr {-$span + $odd * $pitch}] $yb 0.26
        set gate_low  [list [list -$bar $gate] [list $bar $gate]]
        set gate_high [list [list $bar -$gate] [list -$bar -$gate]]
    }

    lassign [cell_box] left lower right upper
    dict set geometry $name [dict create pitch $pitch a $a_points b $b_points \
        gate_low $gate_low gate_high $gate_high left $left right $right lower $lower upper $upper]
}

foreach {name type w l nf note} $units {
    draw_unit $name $type $w $l $nf
}

# ---------------------------------------------------------------------------
# Rows, channels and links
# ---------------------------------------------------------------------------
# A row member is {cell a-net b-net gate-net}. Rows are centred on x = 0
# unless given their left edge. Each terminal drops a straight link to its
# net's metal2 bus in a channel: metal3 from a stripe, metal1 from the gate
# ring. A row below its channel links from its units' left ends and a row
# above from their right ends; a link that would run beside another one
# takes the next stripe of its terminal.
load stab_ota
set placed {}
set buses  {}
set reach  {}
set runs   {}

proc row_width {members} {
    global geometry gap
    set width [expr {-$gap}]
    foreach member $members {
        set geo [dict get $geometry [lindex $member 0]]
        set width [expr {$width + [dict get $geo right] - [dict get $geo left] + $gap}]
    }
    return $width
}

proc place_row {row bottom members {left ""}} {
    global geometry placed gap
    set width [row_width $members]
    set lower 0
    foreach member $members {
        set lower [expr {min($lower, [dict get $geometry [lindex $member 0] lower])}]
    }
    if {$left eq ""} {
        set left [expr {-$width / 2.0}]
    }
    set yc [expr {$bottom - $lower}]
    set x $left
    set top $bottom
    foreach member $members {
        lassign $member cell a b g
        set geo [dict get $geometry $cell]
        set xc [expr {$x - [dict get $geo left]}]
        set yb [expr {$yc + [dict get $geo lower]}]
        box values [um $x] [um $yb] [um $x] [um $yb]
        getcell stab_$cell
        lappend placed [list $row $cell $xc $yc $a $b $g]
        set x [expr {$xc + [dict get $geo right] + $gap}]
        set top [expr {max($top, $yc + [dict get $geo upper])}]
    }
    return [list $left $bottom [expr {$left + $width}] $top]
}

proc channel {name bottom nets {pitch 0.8}} {
    global buses
    set y [expr {$bottom - $pitch}]
    foreach net $nets {
        set y [expr {$y + $pitch}]
        dict set buses $name $net $y
    }
    return $y
}

proc touch {channel net x} {
    global reach
    dict lappend reach "$channel/$net" $x
}

# true when a vertical run on layer at x from y0 to y1 keeps clear of every run so far
proc clear {layer x y0 y1} {
    global runs
    foreach run $runs {
        lassign $run other xo lo hi
        if {$other ne $layer || abs($x - $xo) >= 0.75} continue
        if {min($y0, $y1) < $hi + 0.5 && max($y0, $y1) > $lo - 0.5} {
            return 0
        }
    }
    return 1
}

proc claim {layer x y0 y1} {
    global runs
    lappend runs [list $layer $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
}

proc pick {layer points xc yc target} {
    foreach point $points {
        lassign $point dx dy
        set x [expr {$xc + $dx}]
        set y [expr {$yc + $dy}]
        if {[clear $layer $x $y $target]} {
            claim $layer $x $y $target
            return [list $x $y]
        }
    }
    error "no clear $layer link from [llength $points] points at x = $xc, y = $yc"
}

proc link_row {row channel} {
    global geometry placed buses
    foreach unit $placed {
        lassign $unit name cell xc yc a b g
        if {$name ne $row} continue
        set geo [dict get $geometry $cell]
        set above [expr {[dict get $buses $channel $a] < $yc}]
        set a_points [dict get $geo a]
        set b_points [dict get $geo b]
        set gate_points [dict get $geo [expr {$above ? "gate_high" : "gate_low"}]]
        if {$above} {
            set a_points [lreverse $a_points]
            set b_points [lreverse $b_points]
        }

        set target [dict get $buses $channel $a]
        lassign [pick m3 $a_points $xc $yc $target] xa ya
        set links [list $a $xa $ya]

        # a dummy's two terminals share one link through a metal3 jumper
        if {$a eq $b} {
            set pitch [dict get $geo pitch]
            set xb [expr {$xa + ($above ? -$pitch : $pitch)}]
            set yb [expr {$yc + [lindex $b_points 0 1]}]
            wire m3 $xa $ya $xa $yb
            wire m3 $xa $yb $xb $yb
            via 2 $xb $yb
        } else {
            set target [dict get $buses $channel $b]
            lappend links $b {*}[pick m3 $b_points $xc $yc $target]
        }
        foreach {net x y} $links {
            set target [dict get $buses $channel $net]
            wire m3 $x $y $x $target
            via 2 $x $y
            via 2 $x $target
            touch $channel $net $x
        }

        set target [dict get $buses $channel $g]
        lassign [pick m1 $gate_points $xc $yc $target] xg yg
        wire m1 $xg $yg $xg $target
        via 1 $xg $target
        touch $channel $g $xg
    }
}

proc draw_buses {ports} {
    global buses reach
    dict for {channel nets} $buses {
        dict for {net y} $nets {
            if {![dict exists $reach "$channel/$net"]} continue
            set xs [dict get $reach "$channel/$net"]
            set x0 [tcl::mathfunc::min {*}$xs]
            wire m2 $x0 $y [tcl::mathfunc::max {*}$xs] $y
            if {$net ni $ports} {
                tag $net m2 $x0 $y
            }
        }
    }
}

# vertical metal3 at x through every named bus of its net, claimed so that
# links keep clear of it
proc trunk {net x channels {width 0.6}} {
    global buses
    set ys {}
    foreach channel $channels {
        set y [dict get $buses $channel $net]
        touch $channel $net $x
        via 2 $x $y
        lappend ys $y
    }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    claim m3 $x $y0 $y1
    wire m3 $x $y0 $x $y1 $width
}

proc unit_left {row cell} {
    global geometry placed
    foreach unit $placed {
        lassign $unit name kind xc
        if {$name eq $row && $kind eq $cell} {
            return [expr {$xc + [dict get $geometry $cell left]}]
        }
    }
    error "no $cell in row $row"
}

proc tap {kind x0 y0 x1 y1} {
    set diff    [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {layer grow} [list $diff 0.25 li 0.17 m1 0.15 $contact 0.085 mcon 0.085] {
        rect $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
}

proc ring {kind x0 y0 x1 y1} {
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        tap $kind $a0 $b0 $a1 $b1
    }
}

# ---------------------------------------------------------------------------
# Units of each device
# ---------------------------------------------------------------------------
#   name   cell        a     b     gate    name   cell        a     b     gate
foreach {name cell a b gate} {
    xm3    tail_diode  vss   tref  tref    xm4    tail        vss   s1    tref
    xm5    tail        vss   s2    tref    xm6    pair        s1    d1    inp
    xm7    pair        s2    d2    inn     dummy  pair        vss   vss   vss
    xm12   second      vss   e1    e1      xm13   second      vss   e2    e2
    xm14a  second_copy m14_1 f1    e1      xm14b  second_copy vss   m14_1 e1
    xm15a  second_copy m15_1 out   e2      xm15b  second_copy vss   m15_1 e2
    xm16   boost_copy  b1    f1b   e1      xm17   boost_copy  b2    out   e2
    xm18   switch_n    vss   b1    bon     xm19   switch_n    vss   b2    bon
    xm20   buffer_n    vss   boff  boost   xm22   buffer_n    vss   bon   boff
    xm27a  cm_sink     m27_1 out   cmc     xm27b  cm_sink     m27_2 m27_1 cmc
    xm27c  cm_sink     vss   m27_2 cmc     xm24a  stack       m24_1 f1    f1
    xm24b  stack       m24_2 m24_1 f1      xm24c  stack       vdd   m24_2 f1
    xm25a  stack       m25_1 out   f1      xm25b  stack       m25_2 m25_1 f1
    xm25c  stack       vdd   m25_2 f1      xm10b7 bypass7     p10   e1    d1
    xm10b6 bypass6     p10   e1    d1      xm11b7 bypass7     p11   e2    d2
    xm11b6 bypass6     p11   e2    d2      xm28   switch_p    vdd   p10   boff
    xm29   switch_p    vdd   p11   boff    xm30   boost_p     vdd   f1b   f1b
    xm31   boost_p     vdd   out   f1b     xm21   buffer_p    vdd   boff  boost
    xm23   buffer_p    vdd   bon   boff    xm8    p5          vdd   d1    d1
    xm9    p5          vdd   d2    d2      xm10   first_copy  vdd   e1    d1
    xm11   first_copy  vdd   e2    d2      xm1    p5          vdd   ib    ib
    xm2    p5          vdd   tref  ib      xm26a  stack       m26_1 out   ib
    xm26b  stack       m26_2 m26_1 ib      xm26c  stack       m26_3 m26_2 ib
    xm26d  stack       m26_4 m26_3 ib      xm26e  stack       m26_5 m26_4 ib
    xm26f  stack       vdd   m26_5 ib
} {
    set $name [list $cell $a $b $gate]
}

# ---------------------------------------------------------------------------
# NMOS floorplan
# ---------------------------------------------------------------------------
# Tail sinks and the input pair share one channel, each in a common-centroid
# row, with dummies at the ends of the pair.
set y 3.0
set tail_box [place_row tail $y [list $xm4 $xm5 $xm5 $xm4 $xm3 $xm4 $xm5 $xm5 $xm4]]
set y [channel in [expr {[lindex $tail_box 3] + 1.0}] {inp d1 s1 tref vss s2 d2 inn}]
set pair_box [place_row pair [expr {$y + 1.0}] [list $dummy $xm6 $xm7 $xm7 $xm6 $dummy]]

set y_tap_pair [expr {[lindex $pair_box 3] + 1.5}]
set y [channel res [expr {$y_tap_pair + 1.5}] {s1 s2}]

# Degeneration strips alternate between the two halves. Each half starts at
# its source on the left of the two lowest strips and ends at rmid on the
# left of the two highest, so both halves are wired alike.
generate stab_strip res_high_po_0p35 [list l $strip_length guard 0]
set strip_span [expr {2 * [lindex [cell_box] 3]}]

load stab_ota
set y_strip [expr {$y + 2.0}]
for {set k 0} {$k < 8} {incr k} {
    set x [expr {-$strip_span / 2.0 + ($k % 2 ? -1 : 1) * $strip_offset}]
    set yk [expr {$y_strip + $k * $strip_pitch}]
    box values [um $x] [um [expr {$yk - 0.175}]] [um $x] [um [expr {$yk - 0.175}]]
    getcell stab_strip 90
    dict set strips $k [list [expr {$x + 1.08}] [expr {$x + $strip_span - 1.08}] $yk]
}
set strip_top [expr {$y_strip + 7 * $strip_pitch + 0.5}]

proc strip_end {k side} {
    global strips
    lassign [dict get $strips $k] left right y
    return [list [expr {$side eq "left" ? $left : $right}] $y]
}

# series links, XR1 to XR4 on even strips and XR8 to XR5 on odd ones
foreach {from to side net} {
    0 2 right r1   2 4 left r2   4 6 right r3
    1 3 right r7   3 5 left r6   5 7 right r5
} {
    lassign [strip_end $from $side] x y0
    lassign [strip_end $to $side] x y1
    wire m1 $x $y0 $x $y1 0.3
    tag $net m1 $x [expr {($y0 + $y1) / 2.0}]
}
lassign [strip_end 6 left] x_even y6
lassign [strip_end 7 left] x_odd y7
wire m1 $x_odd $y6 $x_even $y6 0.3
wire m1 $x_odd $y6 $x_odd $y7 0.3
tag rmid m1 [expr {$x_odd + 1.0}] $y6

foreach {k net} {0 s1 1 s2} {
    lassign [strip_end $k left] x yk
    set x_link [expr {$x - 0.68}]
    set target [dict get $buses res $net]
    wire m1 $x $yk $x_link $yk 0.3
    wire m1 $x_link $yk $x_link $target 0.3
    via 1 $x_link $target
    touch res $net $x_link
}

# Second division: the diodes XM12 and XM13 alternate over two rows, and
# their copies sit beside them cross-coupled, so each copy and its diode are
# as far apart on both sides. Both rows start from one left edge, the upper
# one shifted, so that the columns line up.
set mirror_n1 [list $xm12 $xm13 $xm12 $xm13 $xm12 $xm14a $xm15a $xm16 $xm17 $xm18 $xm19 $xm20 $xm22]
set mirror_n2 [list $xm13 $xm12 $xm13 $xm12 $xm13 $xm15b $xm14b $xm17 $xm16 $xm27a $xm27b $xm27c]
set y_tap_strip [expr {$strip_top + 1.5}]
set y [expr {$y_tap_strip + 2.0}]
set left [expr {-(max([row_width $mirror_n1], [row_width $mirror_n2]) + $shift) / 2.0}]
set mirror_box [place_row n1 $y $mirror_n1 $left]
set y [channel mirror [expr {[lindex $mirror_box 3] + 1.0}] \
    {vss e1 e2 m14_1 m15_1 f1 out f1b b1 b2 bon boff boost cmc m27_1 m27_2}]
set box [place_row n2 [expr {$y + 1.0}] $mirror_n2 [expr {$left + $shift}]]
lset mirror_box 2 [expr {max([lindex $mirror_box 2], [lindex $box 2])}]
lset mirror_box 3 [lindex $box 3]
set nmos_top [lindex $mirror_box 3]

# ---------------------------------------------------------------------------
# PMOS floorplan
# ---------------------------------------------------------------------------
# Output stacks XM24 and XM25 and the bypass copies XM10B and XM11B are
# cross-coupled over the two rows of one channel, with the boost legs and
# switches at the right.
set bypass_p1 [list $xm24a $xm25a $xm24b $xm10b7 $xm11b6 $xm28 $xm29]
set bypass_p2 [list $xm25b $xm24c $xm25c $xm11b7 $xm10b6 $xm30 $xm31 $xm21 $xm23]
set y [expr {$nmos_top + 7.0}]
set left [expr {-(max([row_width $bypass_p1], [row_width $bypass_p2]) + $shift) / 2.0}]
set pmos_box [place_row b1 $y $bypass_p1 $left]
set y [channel bypass [expr {[lindex $pmos_box 3] + 1.0}] \
    {vdd f1 out m24_1 m24_2 m25_1 m25_2 p10 p11 e1 e2 d1 d2 boff f1b bon boost}]
set box [place_row b2 [expr {$y + 1.0}] $bypass_p2 [expr {$left + $shift}]]
lset pmos_box 2 [expr {max([lindex $pmos_box 2], [lindex $box 2])}]

# First division: XM8 and XM9 in two mirrored rows of ten units, each row
# with one finger of XM10 and XM11 in its centre.
set divider_d1 [list $xm8 $xm9 $xm9 $xm8 $xm8 $xm10 $xm11 $xm9 $xm9 $xm8 $xm8 $xm9]
set divider_d2 [list $xm9 $xm8 $xm8 $xm9 $xm9 $xm11 $xm10 $xm8 $xm8 $xm9 $xm9 $xm8]
set left [expr {-([row_width $divider_d1] + $shift) / 2.0}]
set y_tap_divider [expr {[lindex $box 3] + 1.5}]
set box [place_row d1 [expr {$y_tap_divider + 1.5}] $divider_d1 $left]
lset pmos_box 0 [expr {min([lindex $pmos_box 0], [lindex $box 0])}]
set y [channel divider [expr {[lindex $box 3] + 1.0}] {vdd d1 d2 e1 e2}]
set box [place_row d2 [expr {$y + 1.0}] $divider_d2 [expr {$left + $shift}]]
lset pmos_box 0 [expr {min([lindex $pmos_box 0], [lindex $box 0])}]
lset pmos_box 2 [expr {max([lindex $pmos_box 2], [lindex $box 2])}]

# ib diode, tail copy and the fixed source's stack
set y_tap_bias [expr {[lindex $box 3] + 1.5}]
set bias_p1 [list $xm1 $xm2 $xm2 $xm1 $xm26a $xm26b $xm26c]
set bias_p2 [list $xm2 $xm1 $xm1 $xm2 $xm26d $xm26e $xm26f]
set left [expr {-([row_width $bias_p1] + $shift) / 2.0}]
set box [place_row i1 [expr {$y_tap_bias + 1.5}] $bias_p1 $left]
set y [channel bias [expr {[lindex $box 3] + 1.0}] {vdd ib tref out m26_1 m26_2 m26_3 m26_4 m26_5}]
set box [place_row i2 [expr {$y + 1.0}] $bias_p2 [expr {$left + $shift}]]
lset pmos_box 0 [expr {min([lindex $pmos_box 0], [lindex $box 0])}]
lset pmos_box 2 [expr {max([lindex $pmos_box 2], [lindex $box 2])}]
lset pmos_box 3 [lindex $box 3]

# ---------------------------------------------------------------------------
# Spines and links
# ---------------------------------------------------------------------------
# The nets of the boosted loop rise through the middle instead of running
# out to side trunks: their wiring sets poles near that loop's crossing. The
# d and e spines sit clear of the single-stripe links of the pair, the copies
# and XM10, XM11, and f1b rises in the gap left of XM28.
set x_f1b [expr {[unit_left b1 switch_p] - $gap / 2.0}]
foreach {net x channels} [list \
    d1  -10.9   {in bypass divider} \
    d2   10.9   {in bypass divider} \
    e1  -12.6   {mirror bypass divider} \
    e2   12.6   {mirror bypass divider} \
    f1b $x_f1b  {mirror bypass}] {
    trunk $net $x $channels 0.4
}
foreach {row channel} {tail in pair in n1 mirror n2 mirror b1 bypass b2 bypass
                       d1 divider d2 divider i1 bias i2 bias} {
    link_row $row $channel
}

# ---------------------------------------------------------------------------
# Rings and wells
# ---------------------------------------------------------------------------
# One p-tap ring holds all NMOS rows and the strips, with tap strips between
# its groups, and one n-well ring all PMOS rows.
set x_core [expr {$strip_span / 2.0 + $strip_offset}]
foreach extent [list $tail_box $pair_box $mirror_box $pmos_box] {
    set x_core [expr {max($x_core, abs([lindex $extent 0]), abs([lindex $extent 2]))}]
}
set inner [expr {$x_core + 2.0}]

ring p -$inner [expr {[lindex $tail_box 1] - 2.0}] $inner [expr {$nmos_top + 2.0}]
foreach y [list $y_tap_pair $y_tap_strip] {
    tap p -$inner $y $inner $y
}
set well_bottom [expr {[lindex $pmos_box 1] - 2.0}]
set well_top    [expr {[lindex $pmos_box 3] + 2.0}]
rect nwell [expr {-$inner - 0.6}] [expr {$well_bottom - 0.6}] [expr {$inner + 0.6}] [expr {$well_top + 0.6}]
ring n -$inner $well_bottom $inner $well_top
foreach y [list $y_tap_divider $y_tap_bias] {
    tap n -$inner $y $inner $y
}

# each ring tied where a bus of its own net crosses its side
foreach {channel net side} {in vss -1 mirror vss -1 bypass vdd 1 divider vdd 1 bias vdd 1} {
    via 1 [expr {$side * $inner}] [dict get $buses $channel $net]
}

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------
# The nets left to the sides; both sources take the left, where the strips
# begin.
set trunks {
    s1      out     {in res}                    {mirror bypass bias}
    s2      bon     {in res}                    {mirror bypass}
    f1      boff    {mirror bypass}             {mirror bypass}
    tref    boost   {in bias}                   {mirror bypass}
    vss     vdd     {in mirror}                 {bypass divider bias}
}
set x [expr {$inner + 3.0}]
foreach {left right left_channels right_channels} $trunks {
    foreach net [list $left $right] channels [list $left_channels $right_channels] side {-1 1} {
        dict set trunk_x $net [expr {$side * $x}]
        trunk $net [expr {$side * $x}] $channels
    }
    set x [expr {$x + 1.5}]
}

set ports {vdd vss inp inn out cmc ib boost}
draw_buses $ports

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
set index 1
foreach {net where} {vdd trunk vss trunk inp in inn in out trunk cmc mirror ib bias boost trunk} {
    if {$where eq "trunk"} {
        set y [dict get $buses [expr {$net eq "vss" ? "in" : "bypass"}] $net]
        tag $net m3 [dict get $trunk_x $net] $y
    } else {
        set y [dict get $buses $where $net]
        tag $net m2 [tcl::mathfunc::min {*}[dict get $reach "$where/$net"]] $y
    }
    port make $index
    incr index
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
file mkdir [file dirname $gds_out]
select top cell
puts "stab_ota size: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
gds write $gds_out
quit -noprompt
