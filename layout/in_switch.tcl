# ---------------------------------------------------------------------------
# in_switch.tcl       Layout of the input switches and pin common mode
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/in_switch.tcl

# ---------------------------------------------------------------------------
# Device units
# ---------------------------------------------------------------------------
#   cell      type  w     l     nf   devices
set units {
    series_n  nfet  5     0.15  16   {XM1 XM3}
    series_p  pfet  5     0.15  16   {XM2 XM4}
    short_n   nfet  2     0.15  1    {XM5 XM7}
    short_p   pfet  4     0.15  1    {XM6 XM8}
    diode     nfet  0.42  4     1    {XM9 XM10 XM11 XM12}
    hold      nfet  0.42  1     1    {XM13}
    logic_n   nfet  0.42  0.15  1    {XM14 XM15 XM22 XM28}
    logic_p   pfet  0.42  0.15  1    {XM16 XM17 XM42}
    buffer_n  nfet  0.42  0.5   1    {XM18}
    buffer_p  pfet  0.84  0.5   1    {XM19}
    drive_n   nfet  1     0.5   1    {XM20}
    drive_p   pfet  2     0.5   1    {XM21}
    late_p    pfet  0.42  8     1    {XM23}
    sonb_n    nfet  1     1     1    {XM24}
    sonb_p    pfet  4     0.5   1    {XM25}
    son_n     nfet  2     0.5   1    {XM26}
    son_p     pfet  2     1     1    {XM27}
    invert_p  pfet  0.84  0.15  1    {XM29}
    enable_p  pfet  2     0.15  1    {XM30 XM51}
    tail_p    pfet  2     2     1    {XM31 XM49 XM50 XM52}
    sense_p   pfet  4     1     1    {XM32 to XM35, XM53 to XM56}
    mirror_n  nfet  1     2     1    {XM36 XM37 XM57 XM58}
    share_p   pfet  1.2   2     1    {XM38}
    output_p  pfet  2     20    1    {XM39 XM40 XM41}
    tail_n    nfet  1     16    1    {XM43}
    enable_n  nfet  1     0.15  1    {XM44}
    follower  nfet  10    1     1    {XM45 to XM48}
}

set top     in_switch
set gds_out build/gds/in_switch.gds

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

    # the generator spreads 0.15 um fingers to 0.48 um for their gate contacts
    set pitch [expr {$nf > 1 ? max($l + 0.29, 0.48) : $l + 0.29}]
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
    set step [expr {$pitch >= 0.75 ? 1 : 3}]
    dict set geometry $name [dict create kind strap pitch $pitch span $span gate $gate ya $ya yb $yb \
        last $last odd $odd step $step x0 $left y0 $lower left $left right $right lower $lower upper $upper]
}

foreach {name type w l nf note} $units {
    draw_unit $name $type $w $l $nf
}

# ---------------------------------------------------------------------------
# Rows, channels and links
# ---------------------------------------------------------------------------
# A row member is {cell a-net b-net gate-net}. Rows start at x = 0, beside
# the pin trunks, and each terminal drops a straight link to its net's metal2
# bus in a channel.
load $top
set placed {}
set buses  {}
set reach  {}

proc place_row {row bottom left members {gap 1.0}} {
    global geometry placed top
    set lower 0
    foreach member $members {
        set lower [expr {min($lower, [dict get $geometry [lindex $member 0] lower])}]
    }
    set yc [expr {$bottom - $lower}]
    set x $left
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
    return [list $left $bottom [expr {$x - $gap}] $upper]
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

# A gate on metal3 can cross a tap ring. A multi-finger unit takes it from
# the bar at the far end from the stripe links.
proc link_row {row channel {gate_layer m1}} {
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
            set yg [expr {$above ? $yc - $gate : $yc + $gate}]
            if {$gate_layer eq "m3"} {
                via 1 $xc $yg
                link $channel $g $xc $yg
            } else {
                link_gate $channel $g $xc $yg
            }
            continue
        }

        set side [expr {$above ? 1 : -1}]
        if {$gate_layer eq "m3"} {
            set side [expr {-$side}]
        }
        if {$above} {
            set xa [expr {$xc - $span + $last * $pitch}]
            set xb [expr {$xa - $step * $pitch}]
            set yg [expr {$yc - $gate}]
        } else {
            set xa [expr {$xc - $span}]
            set xb [expr {$xa + $step * $pitch}]
            set yg [expr {$yc + $gate}]
        }
        set xg [expr {$xc + $side * ($span + 0.65)}]
        link $channel $a $xa [expr {$yc + $ya}]
        link $channel $b $xb [expr {$yc + $yb}]
        if {$gate_layer eq "m3"} {
            via 1 $xg $yg
            link $channel $g $xg $yg
        } else {
            link_gate $channel $g $xg $yg
        }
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
# Wells of the series switches
# ---------------------------------------------------------------------------
# Each series NMOS sits in a p-well isolated by deep n-well, with the pin's
# p-tap ring inside and the n-well ring to vdd outside. Each series PMOS has
# an n-well of its own on the pin. Both rings tie down to the channel below.
proc isolated_well {box pin channel} {
    lassign $box x0 y0 x1 y1
    set deep 3.5
    ring p [expr {$x0 - 1.5}] [expr {$y0 - 1.5}] [expr {$x1 + 1.5}] [expr {$y1 + 1.5}]
    rect dnwell [expr {$x0 - $deep}] [expr {$y0 - $deep}] [expr {$x1 + $deep}] [expr {$y1 + $deep}]
    rect nwell [expr {$x0 - $deep - 0.5}] [expr {$y0 - $deep - 0.5}] [expr {$x1 + $deep + 0.5}] [expr {$y1 + $deep + 0.5}]
    set inside [expr {$deep - 1.2}]
    box values [um [expr {$x0 - $inside}]] [um [expr {$y0 - $inside}]] [um [expr {$x1 + $inside}]] [um [expr {$y1 + $inside}]]
    erase nwell
    paint pwell
    set tap [expr {$deep - 0.35}]
    ring n [expr {$x0 - $tap}] [expr {$y0 - $tap}] [expr {$x1 + $tap}] [expr {$y1 + $tap}]

    via 1 [expr {$x0 - 1.5}] [expr {$y0 - 1.5}]
    link $channel $pin [expr {$x0 - 1.5}] [expr {$y0 - 1.5}]
    via 1 [expr {$x0 - $tap}] [expr {$y0 - $tap}]
    link $channel vdd [expr {$x0 - $tap}] [expr {$y0 - $tap}]
}

proc pin_well {box pin channel} {
    lassign $box x0 y0 x1 y1
    well_ring [expr {$x0 - 1.5}] [expr {$y0 - 1.5}] [expr {$x1 + 1.5}] [expr {$y1 + 1.5}]
    via 1 [expr {$x0 - 1.5}] [expr {$y0 - 1.5}]
    link $channel $pin [expr {$x0 - 1.5}] [expr {$y0 - 1.5}]
}

proc unit_box {name} {
    global placed geometry
    foreach unit $placed {
        lassign $unit row cell xc yc
        if {$row ne $name} continue
        dict with geometry $cell {}
        return [list [expr {$xc + $left}] [expr {$yc + $lower}] [expr {$xc + $right}] [expr {$yc + $upper}]]
    }
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# p side before n side in every matched pair, both in one orientation
set xm1  {series_n  inp      cinp     son}
set xm3  {series_n  inn      cinn     son}
set xm2  {series_p  inp      cinp     sonb}
set xm4  {series_p  inn      cinn     sonb}
set xm5  {short_n   cinp     mid      byp}
set xm7  {short_n   cinn     mid      byp}
set xm6  {short_p   cinp     mid      bypb}
set xm8  {short_p   cinn     mid      bypb}
set xm9  {diode     inp      mid      inp}
set xm11 {diode     inn      mid      inn}
set xm10 {diode     inp      mid      mid}
set xm12 {diode     inn      mid      mid}
set xm13 {hold      vsum_ref mid      hold}
set xm14 {logic_n   hn       hold     bias_en}
set xm15 {logic_n   vss      hn       byp}
set xm16 {logic_p   vdd      hold     bias_en}
set xm17 {logic_p   vdd      hold     byp}
set xm18 {buffer_n  vss      bypb     bypass}
set xm19 {buffer_p  vdd      bypb     bypass}
set xm20 {drive_n   vss      byp      bypb}
set xm21 {drive_p   vdd      byp      bypb}
set xm22 {logic_n   vss      late     byp}
set xm23 {late_p    vdd      late     byp}
set xm24 {sonb_n    vss      sonb     late}
set xm25 {sonb_p    vdd      sonb     late}
set xm26 {son_n     vss      son      sonb}
set xm27 {son_p     vdd      son      sonb}
set xm28 {logic_n   vss      preb     precharge}
set xm29 {invert_p  vdd      preb     precharge}
set xm30 {enable_p  vdd      vpu      preb}
set xm31 {tail_p    vpu      ptail    vbp}
set xm32 {sense_p   ptail    pa       inp}
set xm33 {sense_p   ptail    pa       inn}
set xm34 {sense_p   ptail    vss      vsum_ref}
set xm35 {sense_p   ptail    vss      vsum_ref}
set xm36 {mirror_n  vss      pa       pa}
set xm37 {mirror_n  vss      up       pa}
set xm38 {share_p   vpu      up       vbp}
set xm39 {output_p  up       vdd      up}
set xm40 {output_p  inp      vdd      up}
set xm41 {output_p  inn      vdd      up}
set xm42 {logic_p   vdd      up       precharge}
set xm43 {tail_n    nen      ntail    vbn}
set xm44 {enable_n  vss      nen      byp}
set xm45 {follower  ntail    fn       inp}
set xm46 {follower  ntail    fn       inn}
set xm47 {follower  ntail    mid      mid}
set xm48 {follower  ntail    mid      mid}
set xm49 {tail_p    vdd      fn       fn}
set xm50 {tail_p    vdd      mid      fn}
set xm51 {enable_p  vdd      qen      bypb}
set xm52 {tail_p    qen      qtail    vbp}
set xm53 {sense_p   qtail    fp       inp}
set xm54 {sense_p   qtail    fp       inn}
set xm55 {sense_p   qtail    mid      mid}
set xm56 {sense_p   qtail    mid      mid}
set xm57 {mirror_n  vss      fp       fp}
set xm58 {mirror_n  vss      mid      fp}

# Each channel has the pins and plates on a wider pitch next to its row,
# and below them first the tracks that stay clear of the pin devices.
set y [channel nmos 0.0 {vbn ntail up fp pa qtail ptail fn vsum_ref mid nen byp \
    precharge preb son sonb late bypass bypb bias_en hold hn}]
set y [channel nmos [expr {$y + 1.6}] {cinp inp vss inn cinn} 1.2]

# The pin devices come first in the nmos row, then both tail-bodied quads in
# wells of their own, pin sense in the middle of each. The quads stand 1.8 um
# higher than the row so that their rings clear the channel, and their gates
# leave on metal3 across the rings.
set y_row [expr {$y + 1.2}]
set box [place_row pins $y_row 0.0 [list $xm5 $xm7 $xm9 $xm11 $xm10 $xm12 $xm47 $xm45 $xm46 $xm48]]
link_row pins nmos
set x [lindex $box 2]
set nmos_top [lindex $box 3]
set sense_box {}
foreach name {ptail qtail} members [list [list $xm34 $xm32 $xm33 $xm35] [list $xm55 $xm53 $xm54 $xm56]] \
        space {4.0 7.0} {
    set box [place_row $name [expr {$y_row + 1.8}] [expr {$x + $space}] $members]
    link_row $name nmos m3
    dict set sense_box $name $box
    set x [lindex $box 2]
    set nmos_top [expr {max($nmos_top, [lindex $box 3])}]
}
set box [place_row nmos $y_row [expr {$x + 4.0}] [list $xm43 $xm44 $xm13 $xm36 $xm37 $xm57 $xm58 \
    $xm14 $xm15 $xm18 $xm20 $xm22 $xm24 $xm26 $xm28]]
link_row nmos nmos
set nmos_right [lindex $box 2]
set p_top [expr {max($nmos_top, [lindex $box 3]) + 2.0}]

# pmos channel and row in the vdd well, the pull-up outputs side by side
# and their mirror diode next to them
set y_well [expr {$p_top + 3.0}]
set y [channel pmos [expr {$y_well + 1.5}] {qtail ptail fn up bypb precharge vbp mid preb \
    son sonb late bypass byp bias_en hold vpu qen}]
set y [channel pmos [expr {$y + 1.6}] {cinp inp vdd inn cinn} 1.2]
set row [list $xm6 $xm8 $xm40 $xm41 $xm39 $xm42 $xm30 $xm31 $xm38 $xm49 $xm50 $xm51 $xm52 \
             $xm16 $xm17 $xm19 $xm21 $xm23 $xm25 $xm27 $xm29]
set pmos_box [place_row pmos [expr {$y + 1.2}] 0.0 $row]
link_row pmos pmos
set well_top [expr {[lindex $pmos_box 3] + 2.0}]

# Series switches in their own wells above their channel. The deep n-wells
# of XM1 and XM3 stand 7 um apart (6.3 um needed), and the n-well of XM2
# 4.9 um from the deep n-well of XM3 (4.5 um needed).
set y [channel series [expr {$well_top + 2.5}] {son}]
set y [channel series [expr {$y + 1.6}] {cinp inp vdd inn cinn} 1.2]
set y [channel series [expr {$y + 1.6}] {sonb}]
set y_series [expr {$y + 5.1 + 3.5}]
set x 4.5
foreach name {s1 s3 s2 s4} member [list $xm1 $xm3 $xm2 $xm4] space {14.0 10.5 6.0 0.0} {
    set box [place_row $name $y_series $x [list $member]]
    link_row $name series m3
    set x [expr {[lindex $box 2] + $space}]
}
isolated_well [unit_box s1] inp series
isolated_well [unit_box s3] inn series
pin_well [unit_box s2] inp series
pin_well [unit_box s4] inn series

# ---------------------------------------------------------------------------
# Rings and trunks
# ---------------------------------------------------------------------------
ring p -2.0 -2.0 [expr {$nmos_right + 2.0}] $p_top
well_ring -2.0 $y_well [expr {[lindex $pmos_box 2] + 2.0}] $well_top
foreach {channel net} {nmos vss pmos vdd} {
    via 1 -2.0 [dict get $buses $channel $net]
    touch $channel $net -2.0
}
dict for {net box} $sense_box {
    lassign $box x0 y0 x1 y1
    well_ring [expr {$x0 - 2.0}] [expr {$y0 - 2.0}] [expr {$x1 + 2.0}] [expr {$y1 + 2.0}]
    via 1 [expr {$x0 - 2.0}] [expr {$y0 - 2.0}]
    link nmos $net [expr {$x0 - 2.0}] [expr {$y0 - 2.0}]
}

# The pins and plates run in the order cinp inp vdd inn cinn among the
# trunks and in every channel, with vss in place of vdd where a channel has
# no vdd.
set x_right [expr {max($nmos_right, [lindex $pmos_box 2]) + 3.0}]
foreach {side x nets} [list -1 3.0      {cinp inp vdd inn cinn mid vsum_ref up fn pa fp ptail qtail vbp vbn} \
                             1 $x_right {vss byp bypb late sonb son bypass precharge preb hold bias_en}] {
    foreach net $nets {
        set channels {}
        foreach channel {nmos pmos series} {
            if {[dict exists $buses $channel $net]} {
                lappend channels $channel
            }
        }
        dict set trunk_x $net [expr {$side * $x}]
        trunk $net [expr {$side * $x}] $channels
        set x [expr {$x + 1.5}]
    }
}

# vdd runs on down beside the pin trunks to shield them below the vdd well
set x [dict get $trunk_x vdd]
wire m3 $x [dict get $buses nmos inp] $x [dict get $buses pmos vdd] 0.6

# Both pin buses of a channel get the same length, and the supply track
# between them runs their whole length. inn starts 3 um further out at its
# trunk, so inp runs on as far beyond its last device.
foreach {channel shield} {nmos vss pmos vdd series vdd} {
    set lengths {}
    foreach net {inp inn} {
        set xs [dict get $reach "$channel/$net"]
        dict set start $net [tcl::mathfunc::min {*}$xs]
        lappend lengths [expr {[tcl::mathfunc::max {*}$xs] - [dict get $start $net]}]
    }
    set length [tcl::mathfunc::max {*}$lengths]
    foreach net {inp inn} {
        touch $channel $net [expr {[dict get $start $net] + $length}]
    }
    touch $channel $shield [dict get $start inn]
    touch $channel $shield [expr {[dict get $start inp] + $length}]
}

draw_buses

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
# every port on its bus, just inside its trunk
set index 1
foreach {net channel} {vdd pmos vss nmos inp pmos inn pmos cinp pmos cinn pmos bypass pmos
                       vsum_ref nmos precharge pmos bias_en pmos vbp pmos vbn nmos} {
    set x [dict get $trunk_x $net]
    tag $net m2 [expr {$x > 0 ? $x - 0.75 : $x + 0.75}] [dict get $buses $channel $net]
    port make $index
    incr index
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
file mkdir [file dirname $gds_out]
select top cell
puts "in_switch size: [box width] x [box height]"
gds write $gds_out
quit -noprompt
