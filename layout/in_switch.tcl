# ---------------------------------------------------------------------------
# in_switch.tcl       Layout of the input switches and pin bias
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/in_switch.tcl

# ---------------------------------------------------------------------------
# Device units
# ---------------------------------------------------------------------------
#   cell      type  w     l     nf   devices
set units {
    series_n  nfet  5     0.15  16   {XM1 XM3}
    series_p  pfet  5     0.15  16   {XM2 XM4}
    switch_n  nfet  2     0.15  1    {XM5 XM7 XM9 XM11}
    switch_p  pfet  4     0.15  1    {XM6 XM8 XM10 XM12}
    diode     nfet  0.42  4     1    {XM23 XM24 XM25 XM26}
    charge    nfet  0.42  8     1    {XM27 XM28 XM29 XM30}
    buffer_n  nfet  0.42  0.5   1    {XM13}
    buffer_p  pfet  0.84  0.5   1    {XM14}
    drive_n   nfet  1     0.5   1    {XM15}
    drive_p   pfet  2     0.5   1    {XM16}
    late_n    nfet  0.42  0.15  1    {XM17}
    late_p    pfet  0.42  8     1    {XM18}
    sonb_n    nfet  1     1     1    {XM19}
    sonb_p    pfet  4     0.5   1    {XM20}
    son_n     nfet  2     0.5   1    {XM21}
    son_p     pfet  2     1     1    {XM22}
}

set top           in_switch
set divider_pitch 1.5
set gds_out       build/gds/in_switch.gds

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

# A gate on metal3 leaves from the bar at the far end from the stripe links,
# so that it can cross a tap ring.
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
            link_gate $channel $g $xc [expr {$above ? $yc - $gate : $yc + $gate}]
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
set xm5  {switch_n  inp      rp       byp}
set xm7  {switch_n  inn      rn       byp}
set xm9  {switch_n  cinp     mid      byp}
set xm11 {switch_n  cinn     mid      byp}
set xm6  {switch_p  inp      rp       bypb}
set xm8  {switch_p  inn      rn       bypb}
set xm10 {switch_p  cinp     mid      bypb}
set xm12 {switch_p  cinn     mid      bypb}
set xm23 {diode     cinp     vsum_ref cinp}
set xm25 {diode     cinn     vsum_ref cinn}
set xm24 {diode     cinp     vsum_ref vsum_ref}
set xm26 {diode     cinn     vsum_ref vsum_ref}
set xm27 {charge    inp      prep     precharge}
set xm29 {charge    inn      pren     precharge}
set xm28 {charge    prep     vsum_ref precharge}
set xm30 {charge    pren     vsum_ref precharge}
set xm13 {buffer_n  vss      bypb     bypass}
set xm14 {buffer_p  vdd      bypb     bypass}
set xm15 {drive_n   vss      byp      bypb}
set xm16 {drive_p   vdd      byp      bypb}
set xm17 {late_n    vss      late     byp}
set xm18 {late_p    vdd      late     byp}
set xm19 {sonb_n    vss      sonb     late}
set xm20 {sonb_p    vdd      sonb     late}
set xm21 {son_n     vss      son      sonb}
set xm22 {son_p     vdd      son      sonb}

# divider strips at the bottom, side by side, each with its switch end on
# the left and mid on the right
generate ${top}_divider res_high_po_0p35 [list l 250 guard 0]
set divider_span [expr {2 * [lindex [cell_box] 3]}]
load $top
set x_left  [expr {-$divider_span / 2.0 + 1.08}]
set x_right [expr {$divider_span / 2.0 - 1.08}]
foreach k {0 1} {
    box values [um [expr {-$divider_span / 2.0}]] [um [expr {$k * $divider_pitch - 0.175}]] \
        [um [expr {-$divider_span / 2.0}]] [um [expr {$k * $divider_pitch - 0.175}]]
    getcell ${top}_divider 90
}
set y [channel low [expr {$divider_pitch + 2.5}] \
    {rp rn mid cinp inp vss inn cinn vsum_ref prep pren precharge bypass bypb byp late sonb son}]
via 1 $x_left 0
link low rp $x_left 0
wire m1 $x_left $divider_pitch [expr {$x_left - 1.0}] $divider_pitch 0.3
via 1 [expr {$x_left - 1.0}] $divider_pitch
link low rn [expr {$x_left - 1.0}] $divider_pitch
wire m1 $x_right 0 $x_right $divider_pitch 0.3
via 1 $x_right $divider_pitch
link low mid $x_right $divider_pitch

# nmos switches, pin bias and drivers over the shared channel
set row [list $xm5 $xm7 $xm9 $xm11 $xm23 $xm25 $xm24 $xm26 $xm27 $xm29 $xm28 $xm30 \
             $xm13 $xm15 $xm17 $xm19 $xm21]
set nmos_box [place_row nmos [expr {$y + 1.2}] $row]
link_row nmos low
set p_top [expr {[lindex $nmos_box 3] + 2.0}]

# pmos switches and drivers in the vdd well
set y_well [expr {$p_top + 3.0}]
set y [channel high [expr {$y_well + 1.5}] \
    {mid cinp inp vdd inn cinn rp rn bypass bypb byp late sonb son}]
set row [list $xm6 $xm8 $xm10 $xm12 $xm14 $xm16 $xm18 $xm20 $xm22]
set pmos_box [place_row pmos [expr {$y + 1.2}] $row]
link_row pmos high
set well_top [expr {[lindex $pmos_box 3] + 2.0}]

# series switches in their own wells above their channel
set y [channel series [expr {$well_top + 2.5}] {son cinp inp vdd inn cinn sonb}]
set y_series [expr {$y + 5.1 + 3.5}]
set members [list $xm1 $xm3 $xm2 $xm4]
foreach name {s1 s3 s2 s4} member $members {
    place_row $name $y_series [list $member] 1.0 [expr {([lsearch $members $member] - 1.5) * 24.0}]
    link_row $name series m3
}
isolated_well [unit_box s1] inp series
isolated_well [unit_box s3] inn series
pin_well [unit_box s2] inp series
pin_well [unit_box s4] inn series

# ---------------------------------------------------------------------------
# Rings and trunks
# ---------------------------------------------------------------------------
set inner [expr {$divider_span / 2.0 + 2.0}]
set well_inner [expr {[lindex $pmos_box 2] + 2.0}]
ring p -$inner -2.0 $inner $p_top
well_ring -$well_inner $y_well $well_inner $well_top
foreach {channel net x} [list low vss -$inner high vdd -$well_inner] {
    via 1 $x [dict get $buses $channel $net]
    touch $channel $net $x
}

# Trunks stand just beyond the rows and wells, which keeps the buses short.
# The pins and plates run on the left in the order cinp inp vdd inn cinn, as
# they do in every channel, so that a supply shields the pins from each other
# and each p net has its n twin's neighbours.
set x_rows [expr {max([lindex $nmos_box 2], [lindex [unit_box s4] 2] + 4.0) + 3.0}]
foreach side {-1 1} nets {{cinp inp vdd inn cinn rp rn} {mid byp bypb late bypass son sonb}} {
    set x $x_rows
    foreach net $nets {
        set channels {}
        foreach channel {low high series} {
            if {[dict exists $buses $channel $net]} {
                lappend channels $channel
            }
        }
        dict set trunk_x $net [expr {$side * $x}]
        trunk $net [expr {$side * $x}] $channels
        set x [expr {$x + 1.5}]
    }
}

draw_buses

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
set index 1
foreach {channel net} {high vdd low vss} {
    tag $net m2 [tcl::mathfunc::min {*}[dict get $reach "$channel/$net"]] [dict get $buses $channel $net]
    port make $index
    incr index
}
foreach net {inp inn cinp cinn bypass} {
    tag $net m3 [dict get $trunk_x $net] [dict get $buses high $net]
    port make $index
    incr index
}
foreach net {vsum_ref precharge} {
    tag $net m2 [tcl::mathfunc::min {*}[dict get $reach "low/$net"]] [dict get $buses low $net]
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
