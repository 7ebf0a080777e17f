# ---------------------------------------------------------------------------
# bias_gen.tcl        Layout of the constant-gm bias generator
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_gen.tcl

# ---------------------------------------------------------------------------
# Device units
# ---------------------------------------------------------------------------
# Every unit is one generator call. A schematic device is the sum of its
# units, with the schematic's finger width, length and finger count.
#
#   cell        type  w     l     nf    units
set units {
    mirror      nfet  1     4     5     {XM8 XM11 XM20, 4 each, XM9 XM17, 16 each}
    mirror_end  nfet  1     4     2     {ends of the mirror rows}
    stack       nfet  1     4     1     {XM21 to XM50}
    kick        nfet  1     4     4     {XM79 XM81 XM83}
    ncascode    nfet  10    8     2     {XM7 XM13}
    replica     nfet  16    16    2     {XM16}
    load        nfet  12    2     1     {XM58 XM59}
    nlogic      nfet  1     0.15  1     {switches and clamps}
    nlogic_min  nfet  0.42  0.15  1     {inverters and NOR}
    npull       nfet  0.42  1     1     {XM61 XM68 XM69}
    core        pfet  1     1     5     {XM3 XM4 XM12, 4 each}
    core_end    pfet  1     1     2     {ends of the core rows}
    source      pfet  7     2     2     {XM14 3, XM18 4}
    source_end  pfet  7     2     2     {ends of the source row}
    pcascode    pfet  1     0.5   10    {XM5 XM6 XM10, XM15 3, XM19 4}
    tail        pfet  1     1     20    {XM55, 6}
    buffer      pfet  1     0.25  20    {XM56 XM57, 6 each}
    buffer_end  pfet  1     0.25  4     {ends of the buffer row}
    plogic      pfet  1     0.15  1     {switches and clamps}
    plogic_min  pfet  0.42  0.15  1     {XM60}
}

set resistors {
    XR1     10      1   {nr vss}
    XR3     46      1   {rn vss}
    XR2     36      1   {vdd rp}
    XR7     70      2   {vref vref1 vref_b}
    XR6     70      5   {vref_t vref_t1 vref_t2 vref_t3 vref_t4 vref}
    XR5     56.5    10  {vocm vocm1 vocm2 vocm3 vocm4 vocm5 vocm6 vocm7 vocm8 vocm9 vocm_b}
    XR4     72.5    6   {vocm_t vocm_t1 vocm_t2 vocm_t3 vocm_t4 vocm_t5 vocm}
}

set strip_pitch 0.83
set cap_size    7
set gap         1.0
set gds_out     build/gds/bias_gen.gds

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

# a wire of the given width between two points on one axis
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
# Even stripes form terminal a and odd stripes terminal b, each strapped in
# metal2, and the gate is a metal1 ring. A single finger keeps both pads on
# its centre line, since a 0.42 um finger has no room for two strap levels.
proc draw_unit {name type w l nf} {
    global geometry
    generate bias_$name ${type}_01v8 [list w $w l $l nf $nf guard 0]

    set pitch [expr {max($l + 0.29, 0.48)}]
    set span  [expr {$nf * $pitch / 2.0}]
    set gate  [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    set ya    [expr {$nf == 1 ? 0.0 : -$w / 4.0}]
    set yb    [expr {$nf == 1 ? 0.0 : $w / 4.0}]

    # gate ring
    foreach y [list $gate -$gate] {
        wire m1 [expr {-$span - 0.85}] $y [expr {$span + 0.85}] $y 0.23
    }
    foreach x [list [expr {-$span - 0.65}] [expr {$span + 0.65}]] {
        wire m1 $x -$gate $x $gate 0.4
    }

    # stripe pads and straps
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {-$span + $i * $pitch}]
        set y [expr {$i % 2 ? $yb : $ya}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        if {$nf == 1} {
            rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        } else {
            rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    set last [expr {$nf - $nf % 2}]
    set odd  [expr {$nf % 2 ? $nf : $nf - 1}]
    if {$nf > 1} {
        wire m2 -$span $ya [expr {-$span + $last * $pitch}] $ya 0.26
        wire m2 [expr {-$span + $pitch}] $yb [expr {-$span + $odd * $pitch}] $yb 0.26
    }

    lassign [cell_box] left lower right upper
    set step [expr {$pitch >= 0.75 ? 1 : 3}]
    dict set geometry $name [dict create nf $nf pitch $pitch span $span gate $gate ya $ya yb $yb \
        last $last odd $odd step $step left $left right $right lower $lower upper $upper]
}

foreach {name type w l nf note} $units {
    draw_unit $name $type $w $l $nf
}

# ---------------------------------------------------------------------------
# Rows, channels and links
# ---------------------------------------------------------------------------
# A row member is {cell a-net b-net gate-net}. Rows are centred on x = 0.
# Each terminal drops a straight link to its net's metal2 bus in a channel:
# metal3 from a stripe pad, metal1 from a side bar of the gate ring. A row
# below its channel links from its units' left ends, a row above from their
# right ends, so two rows can share one channel. Nets listed in chained join
# a unit's b pad to the next unit's a pad in metal2 and take no link.
load bias_gen
set placed  {}
set buses   {}
set reach   {}
set chained {}

proc place_row {row bottom members {start {}}} {
    global geometry placed gap
    set width [expr {-$gap}]
    set lower 0
    foreach member $members {
        set geo [dict get $geometry [lindex $member 0]]
        set width [expr {$width + [dict get $geo right] - [dict get $geo left] + $gap}]
        set lower [expr {min($lower, [dict get $geo lower])}]
    }
    if {$start eq ""} {
        set start [expr {-$width / 2.0}]
    }
    set yc [expr {$bottom - $lower}]
    set x $start
    set top $bottom
    foreach member $members {
        lassign $member cell a b g
        set geo [dict get $geometry $cell]
        set xc [expr {$x - [dict get $geo left]}]
        set yb [expr {$yc + [dict get $geo lower]}]
        box values [um $x] [um $yb] [um $x] [um $yb]
        getcell bias_$cell
        lappend placed [list $row $cell $xc $yc $a $b $g]
        set x [expr {$xc + [dict get $geo right] + $gap}]
        set top [expr {max($top, $yc + [dict get $geo upper])}]
    }
    return [list $start $bottom [expr {$start + $width}] $top]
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

proc link_row {row channel} {
    global geometry placed buses chained
    set previous {}
    foreach unit $placed {
        lassign $unit name cell xc yc a b g
        if {$name ne $row} continue
        dict with geometry $cell {}
        set above [expr {[dict get $buses $channel $g] < $yc}]
        if {$nf == 1} {
            set xa [expr {$xc - $span}]
            set xb [expr {$xc + $span}]
        } elseif {$above} {
            set xa [expr {$xc - $span + $last * $pitch}]
            set xb [expr {$xa - $step * $pitch}]
        } else {
            set xa [expr {$xc - $span}]
            set xb [expr {$xa + $step * $pitch}]
        }
        if {$above} {
            set xg [expr {$xc + $span + 0.65}]
            set yg [expr {$yc - $gate}]
        } else {
            set xg [expr {$xc - $span - 0.65}]
            set yg [expr {$yc + $gate}]
        }

        # chain from the previous unit's b pad
        if {$a in $chained} {
            lassign $previous xp yp
            wire m2 $xp $yp $xp [expr {$yc + $ya}] 0.26
            wire m2 $xp [expr {$yc + $ya}] $xa [expr {$yc + $ya}] 0.26
            tag $a m2 $xp [expr {$yc + $ya}]
        }
        set previous [list $xb [expr {$yc + $yb}]]

        set links {}
        if {$a eq $b} {
            # a dummy's two terminals share one link
            wire m3 $xa [expr {$yc + $ya}] $xa [expr {$yc + $yb}]
            wire m3 $xa [expr {$yc + $yb}] $xb [expr {$yc + $yb}]
            via 2 $xb [expr {$yc + $yb}]
            lappend links $a $xa [expr {$yc + $ya}]
        } else {
            if {$a ni $chained} {
                lappend links $a $xa [expr {$yc + $ya}]
            }
            if {$b ni $chained} {
                # a narrow single finger takes its b link beyond the ring
                if {$nf == 1 && $pitch < 0.75} {
                    set xj [expr {$xc + $span + 0.95}]
                    wire m2 $xb $yc $xj $yc 0.26
                    set xb $xj
                }
                lappend links $b $xb [expr {$yc + $yb}]
            }
        }
        foreach {net x y} $links {
            set target [dict get $buses $channel $net]
            wire m3 $x $y $x $target
            via 2 $x $y
            via 2 $x $target
            touch $channel $net $x
        }
        set target [dict get $buses $channel $g]
        wire m1 $xg $yg $xg $target
        via 1 $xg $target
        touch $channel $g $xg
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

proc tap {kind x0 y0 x1 y1 {layers all}} {
    set diff    [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set stack   [list $diff 0.25 li 0.17 $contact 0.085]
    if {$layers eq "all"} {
        lappend stack m1 0.15 mcon 0.085
    }
    foreach {layer grow} $stack {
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

proc top_of {extent} {
    return [lindex $extent 3]
}

# ---------------------------------------------------------------------------
# Members
# ---------------------------------------------------------------------------
set xm8     {mirror vss ng ng}
set xm9     {mirror nr nd ng}
set xm11    {mirror vss vbpc ng}
set xm17    {mirror vss vbp ng}
set xm20    {mirror vss ibcmfb ng}
set ndummy  {mirror_end vss vss vss}
set xm3     {core vdd na vpg}
set xm4     {core vdd nb vpg}
set xm12    {core vdd vbnc vpg}
set pdummy  {core_end vdd vdd vdd}
set xm14    {source vdd np vbp}
set xm18    {source vdd vbpx vbp}
set sdummy  {source_end vdd vdd vdd}
set xm5     {pcascode na ng vbpc}
set xm6     {pcascode nb vpg vbpc}
set xm10    {pcascode rp vbpc vbpc}
set xm15    {pcascode np vbn vbpc}
set xm19    {pcascode vbpx vbp vbpc}
set xm55    {tail vdd btail vpg}
set xm56    {buffer btail bd vref}
set xm57    {buffer btail vsum_ref vsum_ref}
set bdummy  {buffer_end btail btail btail}

# three ten-unit stacks, every unit drain on the left
set stacks {}
foreach out {ibstab_p ibstab_n ibcm} {
    lappend stacks [list stack $out ${out}_1 ng]
    for {set k 1} {$k < 9} {incr k} {
        lappend stacks [list stack ${out}_$k ${out}_[expr {$k + 1}] ng]
        lappend chained ${out}_$k
    }
    lappend stacks [list stack ${out}_9 vss ng]
    lappend chained ${out}_9
}
lappend chained kick_p kick_n kick_c kickp

# ---------------------------------------------------------------------------
# NMOS floorplan
# ---------------------------------------------------------------------------
set y_nmos 0.0

# nA sinks and their BIAS kicks
set y [expr {$y_nmos + 2.0}]
set row [list {*}$stacks \
    {nlogic ibstab_p kick_p precharge} {kick kick_p vss ng} \
    {nlogic ibstab_n kick_n precharge} {kick kick_n vss ng} \
    {nlogic ibcm kick_c precharge}     {kick kick_c vss ng}]
set sink_box [place_row sinks $y $row]
set y [channel sinks [expr {[top_of $sink_box] + 1.0}] {ibstab_p ibstab_n ibcm precharge ng vss}]
link_row sinks sinks

# NMOS mirrors, common centroid over four rows around two channels
set y_tap_mirror_low [expr {$y + 1.2}]
set order0 [list $xm9 $xm17 $xm9 $xm17 $xm8 $xm11 $xm20 $xm17 $xm9 $xm17 $xm9]
set order1 [list $xm17 $xm9 $xm17 $xm9 $xm11 $xm20 $xm8 $xm9 $xm17 $xm9 $xm17]
set mirror_nets {vss nr nd ng vbpc vbp ibcmfb}
set mirror_box [place_row m0 [expr {$y_tap_mirror_low + 1.2}] [list $ndummy {*}$order0 $ndummy]]
set y [channel mirror_low [expr {[top_of $mirror_box] + 1.0}] $mirror_nets]
set box [place_row m1 [expr {$y + 1.0}] [list $ndummy {*}$order1 $ndummy]]
set y_tap_mirror [expr {[top_of $box] + 1.2}]
set box [place_row m2 [expr {$y_tap_mirror + 1.2}] [list $ndummy {*}[lreverse $order1] $ndummy]]
set y [channel mirror_high [expr {[top_of $box] + 1.0}] $mirror_nets]
set box [place_row m3 [expr {$y + 1.0}] [list $ndummy {*}[lreverse $order0] $ndummy]]
lset mirror_box 3 [top_of $box]
foreach {row channel} {m0 mirror_low m1 mirror_low m2 mirror_high m3 mirror_high} {
    link_row $row $channel
}

# ---------------------------------------------------------------------------
# Resistors, start-up capacitor, cascodes and logic
# ---------------------------------------------------------------------------
# The resistors, the capacitor and the remaining NMOS share one row and one
# channel above it. Every resistor is a serpentine of equal strips in one
# column, linked in metal1 at alternate ends. Its terminals leave sideways
# and rise in metal3, each at its own distance from the column.
set strip_lengths {}
foreach {name length count nets} $resistors {
    if {$length ni $strip_lengths} {
        lappend strip_lengths $length
        generate bias_strip_[string map {. p} $length] res_high_po_0p35 [list l $length guard 0]
        dict set strip_span $length [expr {2 * [lindex [cell_box] 3]}]
    }
}
generate bias_cap cap_mim_m3_1 [list w $cap_size l $cap_size]
lassign [cell_box] cap_left cap_lower cap_right cap_upper
load bias_gen

set x_core [expr {max([lindex $sink_box 2], [lindex $mirror_box 2])}]
set x_strip [expr {-$x_core + 14.0}]
set y_tap_upper [expr {[top_of $mirror_box] + 1.2}]
set y_row [expr {$y_tap_upper + 1.2}]
set y_strip [expr {$y_row + 0.5}]
set k 0
set terminals {left {} right {}}
foreach {name length count nets} $resistors {
    set span [dict get $strip_span $length]
    set x_left  [expr {$x_strip + 1.08}]
    set x_right [expr {$x_strip + $span - 1.08}]
    for {set j 0} {$j < $count} {incr j} {
        set yk [expr {$y_strip + $k * $strip_pitch}]
        box values [um $x_strip] [um [expr {$yk - 0.175}]] [um $x_strip] [um [expr {$yk - 0.175}]]
        getcell bias_strip_[string map {. p} $length] 90
        set start [expr {$j % 2 ? $x_right : $x_left}]
        set end   [expr {$j % 2 ? $x_left : $x_right}]
        if {$j == 0} {
            dict lappend terminals [expr {$start == $x_left ? "left" : "right"}] [list [lindex $nets 0] $start $yk]
        }
        if {$j == $count - 1} {
            dict lappend terminals [expr {$end == $x_left ? "left" : "right"}] [list [lindex $nets end] $end $yk]
        } else {
            set y_next [expr {$yk + $strip_pitch}]
            wire m1 $end $yk $end $y_next 0.3
            tag [lindex $nets [expr {$j + 1}]] m1 $end [expr {($yk + $y_next) / 2.0}]
        }
        incr k
    }
}
set y_strip_top [expr {$y_strip + ($k - 1) * $strip_pitch}]

# capacitor right of the column, top plate on vdd
set x_cap [expr {$x_strip + [dict get $strip_span 72.5] + 10.0 - $cap_left}]
set y_cap [expr {$y_row - $cap_lower}]
box values [um [expr {$x_cap + $cap_left}]] [um $y_row] [um [expr {$x_cap + $cap_left}]] [um $y_row]
getcell bias_cap
set y_link [expr {$y_cap + $cap_upper + 1.4}]

set row {
    {ncascode nd vpg vbnc}          {ncascode rn vbnc vbnc}         {replica vss vbn vbn}
    {load vss bd bd}                {load vss vsum_ref bd}
    {nlogic_min vss enb bias_en}    {nlogic vss vocm_b bias_en}     {nlogic vss vref_b bias_en}
    {npull vss sense ng}            {nlogic_min vss senseb sense}   {nlogic_min vss kick senseb}
    {nlogic_min vss kick enb}       {npull vss vpg kick}            {npull vss vbpc kick}
    {nlogic vss ng enb}             {nlogic vss vbn enb}            {nlogic vss vbnc enb}
    {nlogic vss vocm enb}           {nlogic vss vsum_ref enb}
}
set x_row [expr {$x_cap + $cap_right + 4.0}]
set upper_box [place_row upper $y_row $row $x_row]

# the 16 um replica fingers need a tap on both sides, so a strip without
# metal1 runs under the gate links
set y_tap_replica [expr {[top_of $upper_box] + 1.0}]
set y [expr {max($y_tap_replica + 1.2, $y_strip_top + 1.5, $y_link + 1.6)}]
set y [channel upper $y {nd vpg vbnc rn vss vbn bd vsum_ref bias_en enb vocm_b vref_b sense ng senseb
                         kick vbpc vocm nr vdd rp vocm_t vref_t vref}]
link_row upper upper
set bus_y [dict get $buses upper]

foreach side {left right} sign {-1 1} {
    set i 0
    foreach terminal [dict get $terminals $side] {
        lassign $terminal net x yk
        set x_rise [expr {$x + $sign * (1.6 + 1.0 * $i)}]
        set x_via1 [expr {$x_rise - $sign * 0.6}]
        wire m1 $x $yk $x_via1 $yk 0.3
        via 1 $x_via1 $yk
        wire m2 $x_via1 $yk $x_rise $yk 0.26
        via 2 $x_rise $yk
        wire m3 $x_rise $yk $x_rise [dict get $bus_y $net]
        via 2 $x_rise [dict get $bus_y $net]
        touch upper $net $x_rise
        incr i
    }
}

set xt [expr {$x_cap - $cap_size / 2.0 + 2.25}]
rect m4 [expr {$xt - 0.75}] [expr {$y_link - 2.6}] [expr {$xt + 0.75}] [expr {$y_link + 0.4}]
via 3 $xt $y_link
wire m3 $xt $y_link $xt [dict get $bus_y vdd]
via 2 $xt [dict get $bus_y vdd]
touch upper vdd $xt
set xb [expr {$x_cap + $cap_size / 2.0 - 3.0}]
wire m3 $xb [expr {$y_link - 2.6}] $xb [dict get $bus_y sense]
via 2 $xb [dict get $bus_y sense]
touch upper sense $xb
set nmos_top [expr {$y + 1.2}]

# ---------------------------------------------------------------------------
# PMOS floorplan
# ---------------------------------------------------------------------------
set y_pmos [expr {$nmos_top + 4.5}]

# logic and clamps, XM14 against the replica XM18 interdigitated, cascodes
set row [list \
    {plogic vdd enb bias_en}        {plogic vdd vocm_t enb}         {plogic vdd vref_t enb} \
    {plogic_min vdd sense bias_en}  {plogic vdd senseb sense}       {plogic vdd kickp senseb} \
    {plogic kickp kick enb}         {plogic vdd vpg bias_en}        {plogic vdd vbp bias_en} \
    {plogic vdd vbpc bias_en} \
    $sdummy $xm18 $xm14 $xm18 $xm14 $xm18 $xm14 $xm18 $sdummy \
    $xm19 $xm15 $xm19 $xm5 $xm10 $xm6 $xm19 $xm15 $xm19 $xm15]
set lower_box [place_row lower [expr {$y_pmos + 2.0}] $row]
set y [channel lower [expr {[top_of $lower_box] + 1.0}] \
    {vdd bias_en enb vocm_t vref_t sense senseb kick vpg vbp vbpc np vbpx na ng nb rp vbn}]
link_row lower lower

# PMOS core pair and the vbnc source, common centroid over two rows
set y_tap_core [expr {$y + 1.2}]
set order [list $xm3 $xm4 $xm12 $xm3 $xm4 $xm12]
set core_box [place_row c0 [expr {$y_tap_core + 1.2}] [list $pdummy {*}$order $pdummy]]
set y [channel core [expr {[top_of $core_box] + 1.0}] {vdd na nb vbnc vpg}]
set box [place_row c1 [expr {$y + 1.0}] [list $pdummy {*}[lreverse $order] $pdummy]]
lset core_box 3 [top_of $box]
link_row c0 core
link_row c1 core

# buffer tail
set y_tap_tail [expr {[top_of $core_box] + 1.2}]
set tail_box [place_row tail [expr {$y_tap_tail + 1.2}] [lrepeat 6 $xm55]]
set y [channel tail [expr {[top_of $tail_box] + 1.0}] {vdd btail vpg}]
link_row tail tail
set pmos_top [expr {$y + 1.2}]

# buffer pair in its own well on btail
set y_buffer [expr {$pmos_top + 4.5}]
set order [list $xm56 $xm57 $xm57 $xm56 $xm56 $xm57]
set buffer_box [place_row buffer [expr {$y_buffer + 2.0}] [list $bdummy {*}$order {*}[lreverse $order] $bdummy]]
set y [channel buffer [expr {[top_of $buffer_box] + 1.0}] {btail bd vref vsum_ref}]
link_row buffer buffer
set buffer_top [expr {$y + 1.2}]

# ---------------------------------------------------------------------------
# Rings, taps and wells
# ---------------------------------------------------------------------------
foreach extent [list $upper_box $lower_box $core_box $tail_box $buffer_box] {
    set x_core [expr {max($x_core, [lindex $extent 2])}]
}
set x_core [expr {max($x_core, $x_cap + $cap_right)}]
set inner [expr {$x_core + 2.0}]

ring p -$inner $y_nmos $inner $nmos_top
foreach y_tap [list $y_tap_mirror_low $y_tap_mirror $y_tap_upper] {
    tap p -$inner $y_tap $inner $y_tap
}
tap p [expr {$x_row - 1.0}] $y_tap_replica $inner $y_tap_replica li

well_ring -$inner $y_pmos $inner $pmos_top
foreach y_tap [list $y_tap_core $y_tap_tail] {
    tap n -$inner $y_tap $inner $y_tap
}
well_ring -$inner $y_buffer $inner $buffer_top

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------
# Every net that meets more than one channel, and every port, has a metal3
# trunk outside the rings, with its buses run out to it.
set ports {vdd vss bias_en vbp vbpc vbnc vbn vocm vsum_ref ibstab_p ibstab_n ibcm ibcmfb precharge}
set left_trunks  {vss ng nd nr ibcmfb vbnc rn bd enb vocm_b sense kick vocm_t rp na btail ibstab_p ibcm}
set right_trunks {vdd vpg vbpc vbp vbn vsum_ref bias_en vref_b senseb vocm vref_t np vbpx nb vref ibstab_n precharge}

proc trunk {net x} {
    global buses
    set ys {}
    dict for {channel nets} $buses {
        if {![dict exists $nets $net]} continue
        set y [dict get $nets $net]
        touch $channel $net $x
        via 2 $x $y
        lappend ys $y
    }
    wire m3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys] 0.6
    return [tcl::mathfunc::min {*}$ys]
}

foreach nets [list $left_trunks $right_trunks] side {-1 1} {
    set x [expr {$inner + 3.0}]
    foreach net $nets {
        dict set trunk_x $net [expr {$side * $x}]
        dict set trunk_y $net [trunk $net [expr {$side * $x}]]
        set x [expr {$x + 1.2}]
    }
}

# each ring tied where a bus of its own net crosses its trunk side
foreach {channel net} {sinks vss mirror_low vss mirror_high vss upper vss
                       lower vdd core vdd tail vdd buffer btail} {
    via 1 [expr {[dict get $trunk_x $net] < 0 ? -$inner : $inner}] [dict get $buses $channel $net]
}

draw_buses

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
set index 1
foreach net $ports {
    tag $net m3 [dict get $trunk_x $net] [dict get $trunk_y $net]
    port make $index
    incr index
}
foreach net [concat $left_trunks $right_trunks] {
    if {$net ni $ports} {
        tag $net m3 [dict get $trunk_x $net] [dict get $trunk_y $net]
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
file mkdir [file dirname $gds_out]
select top cell
puts "bias_gen size: [box width] x [box height]"
gds write $gds_out
quit -noprompt
