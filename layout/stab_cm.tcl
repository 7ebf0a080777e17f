# ---------------------------------------------------------------------------
# stab_cm.tcl         Layout of the summing-node common-mode control
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/stab_cm.tcl

# ---------------------------------------------------------------------------
# Device units
# ---------------------------------------------------------------------------
#   cell     type  w     l     nf   units
set units {
    bias     pfet  7     4     5    {XM1 4, XM2 8, XM10 1}
    sense    pfet  2     6     1    {XM3 XM4 XM5 XM6}
    mirror   nfet  7     8     4    {XM7 XM9}
    diode    nfet  7     8     5    {XM8, 2}
}

set top     stab_cm
set gds_out build/gds/stab_cm.gds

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

proc square {x y half} {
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

# ---------------------------------------------------------------------------
# Transistor units
# ---------------------------------------------------------------------------
# A multi-finger unit has its even stripes as terminal a and its odd stripes
# as terminal b, each strapped in metal2, and a metal1 gate ring. A single
# finger leaves sideways on metal1 to a pin beyond each stripe, since its two
# stripes are too close for two metal3 links.
proc draw_unit {name type w l nf} {
    global geometry top
    generate ${top}_$name ${type}_01v8 [list w $w l $l nf $nf guard 0]

    set pitch [expr {$l + 0.29}]
    set span  [expr {$nf * $pitch / 2.0}]
    set gate  [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]

    if {$nf == 1} {
        set pin [expr {$span + 0.75}]
        wire m1 -$span 0 -$pin 0 0.26
        wire m1 $span 0 $pin 0 0.26

        # the generator's gate pads are under the metal1 minimum area, so
        # each grows away from the channel
        foreach sign {1 -1} {
            rect m1 -0.145 [expr {$sign * ($gate - 0.115)}] 0.145 [expr {$sign * ($gate + 0.25)}]
        }
        lassign [cell_box] left lower right upper
        dict set geometry $name [dict create kind single pitch $pitch span $span gate $gate pin $pin \
            x0 $left y0 $lower left [expr {min($left, -$pin - 0.35)}] right [expr {max($right, $pin + 0.35)}] \
            lower $lower upper $upper]
        return
    }

    set ya [expr {-$w / 4.0}]
    set yb [expr {$w / 4.0}]

    # gate ring
    foreach y [list $gate -$gate] {
        wire m1 [expr {-$span - 0.85}] $y [expr {$span + 0.85}] $y 0.23
    }
    foreach x [list [expr {-$span - 0.65}] [expr {$span + 0.65}]] {
        wire m1 $x -$gate $x $gate 0.4
    }

    # stripe straps
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {-$span + $i * $pitch}]
        set y [expr {$i % 2 ? $yb : $ya}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    set last [expr {$nf - $nf % 2}]
    set odd  [expr {$nf % 2 ? $nf : $nf - 1}]
    wire m2 -$span $ya [expr {-$span + $last * $pitch}] $ya 0.26
    wire m2 [expr {-$span + $pitch}] $yb [expr {-$span + $odd * $pitch}] $yb 0.26

    lassign [cell_box] left lower right upper
    dict set geometry $name [dict create kind strap pitch $pitch span $span gate $gate ya $ya yb $yb \
        last $last odd $odd x0 $left y0 $lower left $left right $right lower $lower upper $upper]
}

foreach {name type w l nf note} $units {
    draw_unit $name $type $w $l $nf
}

# ---------------------------------------------------------------------------
# Rows, channels and links
# ---------------------------------------------------------------------------
# A row member is {cell a-net b-net gate-net}. Rows are centred on x = 0, and
# each terminal drops a straight link to its net's metal2 bus in a channel.
load $top
set placed {}
set buses  {}
set reach  {}

proc place_row {row bottom members {gap 1.0} {shift 0.0}} {
    global geometry placed top
    set width [expr {-$gap}]
    set lower 0
    foreach member $members {
        set geo [dict get $geometry [lindex $member 0]]
        set width [expr {$width + [dict get $geo right] - [dict get $geo left] + $gap}]
        set lower [expr {min($lower, [dict get $geo lower])}]
    }
    set yc [expr {$bottom - $lower}]
    set x [expr {$shift - $width / 2.0}]
    set upper $bottom
    foreach member $members {
        lassign $member cell a b g
        set geo [dict get $geometry $cell]
        set xc [expr {$x - [dict get $geo left]}]
        set x0 [expr {$xc + [dict get $geo x0]}]
        set y0 [expr {$yc + [dict get $geo y0]}]
        box values [um $x0] [um $y0] [um $x0] [um $y0]
        getcell ${top}_$cell
        lappend placed [list $row $cell $xc $yc $a $b $g]
        set x [expr {$xc + [dict get $geo right] + $gap}]
        set upper [expr {max($upper, $yc + [dict get $geo upper])}]
    }
    return [list [expr {$shift - $width / 2.0}] $bottom [expr {$shift + $width / 2.0}] $upper]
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

proc link {channel net x y} {
    global buses
    set target [dict get $buses $channel $net]
    wire m3 $x $y $x $target
    via 2 $x $y
    via 2 $x $target
    touch $channel $net $x
}

proc link_gate {channel net x y} {
    global buses
    set target [dict get $buses $channel $net]
    wire m1 $x $y $x $target 0.26
    via 1 $x $target
    touch $channel $net $x
}

proc link_row {row channel} {
    global geometry placed buses
    foreach unit $placed {
        lassign $unit name cell xc yc a b g
        if {$name ne $row} continue
        dict with geometry $cell {}
        set above [expr {[dict get $buses $channel $a] < $yc}]

        if {$kind eq "single"} {
            foreach {net x} [list $a [expr {$xc - $pin}] $b [expr {$xc + $pin}]] {
                via 1 $x $yc
                link $channel $net $x $yc
            }
            link_gate $channel $g $xc [expr {$above ? $yc - $gate : $yc + $gate}]
            continue
        }

        if {$above} {
            set xa [expr {$xc - $span + $last * $pitch}]
            set xb [expr {$xa - $pitch}]
            set xg [expr {$xc + $span + 0.65}]
            set yg [expr {$yc - $gate}]
        } else {
            set xa [expr {$xc - $span}]
            set xb [expr {$xa + $pitch}]
            set xg [expr {$xc - $span - 0.65}]
            set yg [expr {$yc + $gate}]
        }
        link $channel $a $xa [expr {$yc + $ya}]
        link $channel $b $xb [expr {$yc + $yb}]
        link_gate $channel $g $xg $yg
    }
}

proc draw_buses {} {
    global buses reach
    dict for {channel nets} $buses {
        dict for {net y} $nets {
            if {![dict exists $reach "$channel/$net"]} continue
            set xs [dict get $reach "$channel/$net"]
            wire m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        }
    }
}

proc trunk {net x channels} {
    global buses
    set ys {}
    foreach channel $channels {
        set y [dict get $buses $channel $net]
        touch $channel $net $x
        via 2 $x $y
        lappend ys $y
    }
    wire m3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys] 0.6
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

proc well_ring {x0 y0 x1 y1} {
    rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    ring n $x0 $y0 $x1 $y1
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
set xm1  {bias   vdd  ib     ib}
set xm2  {bias   vdd  tail   ib}
set xm10 {bias   vdd  cmc    ib}
set xm3  {sense  tail sense  sum_p}
set xm4  {sense  tail sense  sum_n}
set xm5  {sense  tail cmc    vsum_ref}
set xm6  {sense  tail cmc    vsum_ref}
set xm7  {mirror vss  sense  sense}
set xm9  {mirror vss  cmc    sense}
set xm8  {diode  vss  cmc    cmc}

# mirror pair in the middle of the nmos row, the cmc diode split about it
set y 0.0
set nmos_box [place_row nmos $y [list $xm8 $xm7 $xm9 $xm8]]
set y [channel nmos [expr {[lindex $nmos_box 3] + 1.2}] {vss sense cmc}]
set p_top [expr {$y + 1.5}]
link_row nmos nmos

# sense pair in its own well on tail, the summing nodes on the tracks
# nearest their gates
set y_sense [expr {$p_top + 3.5}]
set y [channel sense [expr {$y_sense + 1.5}] {sense cmc tail vsum_ref sum_n sum_p}]
set sense_box [place_row sense [expr {$y + 1.2}] [list $xm5 $xm3 $xm4 $xm6]]
link_row sense sense

# bias mirror, two rows around one channel; the short upper row stands over
# the first six units of the lower, so that their links alternate as in a
# pair of full rows
set y_bias [expr {[lindex $sense_box 3] + 5.5}]
set bias_box [place_row bias_low [expr {$y_bias + 2.0}] [list $xm2 $xm1 $xm2 $xm10 $xm2 $xm1 $xm2]]
set y [channel bias [expr {[lindex $bias_box 3] + 1.2}] {vdd ib tail cmc}]
set shift [expr {([dict get $geometry bias left] - [dict get $geometry bias right] - 1.0) / 2.0}]
set box [place_row bias_high [expr {$y + 1.2}] [list $xm2 $xm1 $xm2 $xm2 $xm1 $xm2] 1.0 $shift]
lset bias_box 3 [lindex $box 3]
link_row bias_low bias
link_row bias_high bias

# ---------------------------------------------------------------------------
# Rings and trunks
# ---------------------------------------------------------------------------
set x_core 0
foreach extent [list $nmos_box $bias_box] {
    set x_core [expr {max($x_core, [lindex $extent 2])}]
}
set inner [expr {$x_core + 2.0}]
set sense_inner [expr {[lindex $sense_box 2] + 2.0}]
ring p -$inner -2.0 $inner $p_top
well_ring -$sense_inner $y_sense $sense_inner [expr {[lindex $sense_box 3] + 2.0}]
well_ring -$inner $y_bias $inner [expr {[lindex $bias_box 3] + 2.0}]

foreach {channel net x} [list nmos vss -$inner sense tail -$sense_inner bias vdd -$inner] {
    via 1 $x [dict get $buses $channel $net]
    touch $channel $net $x
}

set x [expr {$inner + 2.0}]
foreach {net side channels} {sense -1 {nmos sense} cmc 1 {nmos sense bias} tail -1 {sense bias}} {
    set xt [expr {$side * $x}]
    dict set trunk_x $net $xt
    trunk $net $xt $channels
    if {$side > 0} continue
    set x [expr {$x + 1.5}]
}

draw_buses

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
set index 1
foreach {channel net} {bias vdd nmos vss} {
    tag $net m2 -$inner [dict get $buses $channel $net]
    port make $index
    incr index
}
foreach {channel net} {sense sum_p sense sum_n sense vsum_ref} {
    tag $net m2 [tcl::mathfunc::min {*}[dict get $reach "$channel/$net"]] [dict get $buses $channel $net]
    port make $index
    incr index
}
tag cmc m3 [dict get $trunk_x cmc] [dict get $buses sense cmc]
port make $index
incr index
tag ib m2 [tcl::mathfunc::min {*}[dict get $reach "bias/ib"]] [dict get $buses bias ib]
port make $index

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
file mkdir [file dirname $gds_out]
select top cell
puts "stab_cm size: [box width] x [box height]"
gds write $gds_out
quit -noprompt
