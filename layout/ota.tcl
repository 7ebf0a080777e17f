# ---------------------------------------------------------------------------
# ota.tcl             Layout of the folded-cascode OTA core
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl

# ---------------------------------------------------------------------------
# Device units
# ---------------------------------------------------------------------------
# Every unit is one generator call. A schematic device is the sum of its
# units, with the schematic's finger width, length and finger count.
#
#   cell        type  w     l     nf    units
set units {
    pair        pfet  1     0.25  100   {XM1 XM2, 8 each}
    pair_dummy  pfet  1     0.25  4     {ends of the pair rows}
    tail        pfet  10    2     10    {XM0, 8}
    top         pfet  10    2     3     {XM9 XM10, 2 each}
    sink        nfet  10    16    5     {XM3 XM4, 8 each}
    ncascode    nfet  10    3     4     {XM5 XM6, 2 each}
    pcascode    pfet  1     0.5   20    {XM7 XM8, 4 each}
    top_cm      pfet  5     1     2     {XM11 XM12, 2 each}
    cm_ref      pfet  7     4     2     {XM13}
    cm_mirror   pfet  7     4     8     {XM14, 2}
    cm_diode    nfet  5     1     16    {XM15 XM16, 2 each}
    cm_pair     nfet  5     1     8     {XM17 XM18, 2 each}
    cm_load     pfet  5     1     2     {XM19 XM20, 2 each}
}

set divider_length 250
set divider_pitch  0.83
set divider_offset 1.5
set cap_size       8
set gap            1.0
set gds_out        build/gds/ota.gds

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

# one kit device, drawn flat into its own cell
proc generate {cell device settings} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $settings]
}

# bounding box of the edit cell in um, from Magic's 5 nm units
proc cell_box {} {
    select top cell
    return [lmap value [box values] {expr {$value * 0.005}}]
}

# ---------------------------------------------------------------------------
# Transistor units
# ---------------------------------------------------------------------------
# Even stripes form terminal a and odd stripes terminal b, each strapped in
# metal2. The gate is a metal1 ring, because the generator contacts 0.25 um
# fingers at alternate ends.
proc draw_unit {name type w l nf} {
    global geometry
    generate ota_$name ${type}_01v8 [list w $w l $l nf $nf guard 0]

    set pitch [expr {$l + 0.29}]
    set span  [expr {$nf * $pitch / 2.0}]
    set gate  [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    set ya    [expr {-$w / 4.0}]
    set yb    [expr {$w / 4.0}]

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
    dict set geometry $name [dict create pitch $pitch span $span gate $gate ya $ya yb $yb \
        last $last step $step left $left right $right lower $lower upper $upper]
}

foreach {name type w l nf note} $units {
    draw_unit $name $type $w $l $nf
}

# ---------------------------------------------------------------------------
# Rows, channels and links
# ---------------------------------------------------------------------------
# A row member is {cell a-net b-net gate-net}. Rows are centred on x = 0.
# Each terminal drops a straight link to its net's metal2 bus in a channel:
# metal3 from a stripe strap, metal1 from a side bar of the gate ring. A row
# below its channel links from its units' left ends, a row above from their
# right ends, so two rows can share one channel.
load ota
set placed {}
set buses  {}
set reach  {}

proc place_row {row bottom members} {
    global geometry placed gap
    set width [expr {-$gap}]
    set lower 0
    foreach member $members {
        set geo [dict get $geometry [lindex $member 0]]
        set width [expr {$width + [dict get $geo right] - [dict get $geo left] + $gap}]
        set lower [expr {min($lower, [dict get $geo lower])}]
    }
    set yc [expr {$bottom - $lower}]
    set x [expr {-$width / 2.0}]
    set top $bottom
    foreach member $members {
        lassign $member cell a b g
        set geo [dict get $geometry $cell]
        set xc [expr {$x - [dict get $geo left]}]
        set yb [expr {$yc + [dict get $geo lower]}]
        box values [um $x] [um $yb] [um $x] [um $yb]
        getcell ota_$cell
        lappend placed [list $row $cell $xc $yc $a $b $g]
        set x [expr {$xc + [dict get $geo right] + $gap}]
        set top [expr {max($top, $yc + [dict get $geo upper])}]
    }
    return [list [expr {-$width / 2.0}] $bottom [expr {$width / 2.0}] $top]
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
    global geometry placed buses
    foreach unit $placed {
        lassign $unit name cell xc yc a b g
        if {$name ne $row} continue
        dict with geometry $cell {}
        set above [expr {[dict get $buses $channel $a] < $yc}]
        if {$above} {
            set xa [expr {$xc - $span + $last * $pitch}]
            set xb [expr {$xa - $step * $pitch}]
            set xg [expr {$xc + $span + 0.65}]
            set yg [expr {$yc - $gate}]
        } else {
            set xa [expr {$xc - $span}]
            set xb [expr {$xa + $step * $pitch}]
            set xg [expr {$xc - $span - 0.65}]
            set yg [expr {$yc + $gate}]
        }
        set links [list $a $xa [expr {$yc + $ya}] $b $xb [expr {$yc + $yb}]]

        # a dummy's two terminals share one link
        if {$a eq $b} {
            wire m3 $xa [expr {$yc + $ya}] $xa [expr {$yc + $yb}]
            wire m3 $xa [expr {$yc + $yb}] $xb [expr {$yc + $yb}]
            via 2 $xb [expr {$yc + $yb}]
            set links [lrange $links 0 2]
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

# vertical metal3 at x through every named bus of its net
proc trunk {net x channels {ends {}}} {
    global buses
    set ys $ends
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
# Matched devices are placed symmetrically about x = 0 and the p and n nets
# leave on opposite sides, so both halves see the same wiring.
set xm1     {pair tail foldn inp}
set xm2     {pair tail foldp inn}
set dummy   {pair_dummy tail tail tail}
set xm3     {sink vss foldn vbn}
set xm4     {sink vss foldp vbn}
set xm5     {ncascode outn foldn vbnc}
set xm6     {ncascode outp foldp vbnc}
set xm15    {cm_diode vss cmbias cmbias}
set xm16    {cm_diode vss cmtail cmbias}
set xm17    {cm_pair cmtail cmd cms}
set xm18    {cm_pair cmtail vcmfb vocm}
set xm7     {pcascode topn outn vbpc}
set xm8     {pcascode topp outp vbpc}
set xm11    {top_cm vdd topn vcmfb}
set xm12    {top_cm vdd topp vcmfb}
set xm13    {cm_ref vdd ibcmfb ibcmfb}
set xm14    {cm_mirror vdd cmbias ibcmfb}
set xm19    {cm_load vdd cmd cmd}
set xm20    {cm_load vdd vcmfb vcmfb}
set xm0     {tail vdd tail vbp}
set xm9     {top vdd topn vbp}
set xm10    {top vdd topp vbp}

# input pair, cross-coupled over two rows, inputs at the channel's edges
set y 5.0
set pair_box [place_row f1 $y [list $dummy {*}[lrepeat 4 $xm1 $xm2] $dummy]]
set y [channel pair [expr {[lindex $pair_box 3] + 1.2}] {inp foldn tail foldp inn} 1.2]
set box [place_row f2 [expr {$y + 1.2}] [list $dummy {*}[lrepeat 4 $xm2 $xm1] $dummy]]
lset pair_box 3 [lindex $box 3]
link_row f1 pair
link_row f2 pair

# folding sinks, interdigitated over four rows around two channels
set y [expr {[lindex $pair_box 3] + 8.5}]
set sink_box [place_row s1 $y [lrepeat 2 $xm3 $xm4]]
set y [channel sink_low [expr {[lindex $sink_box 3] + 1.0}] {foldn vbn vss foldp}]
set box [place_row s2 [expr {$y + 1.0}] [lrepeat 2 $xm4 $xm3]]
set y_sink_tap [expr {[lindex $box 3] + 1.0}]
set box [place_row s3 [expr {$y_sink_tap + 1.0}] [lrepeat 2 $xm4 $xm3]]
set y [channel sink_high [expr {[lindex $box 3] + 1.0}] {foldn vbn vss foldp}]
set box [place_row s4 [expr {$y + 1.0}] [lrepeat 2 $xm3 $xm4]]
lset sink_box 3 [lindex $box 3]
foreach {row channel} {s1 sink_low s2 sink_low s3 sink_high s4 sink_high} {
    link_row $row $channel
}

# nmos cascodes in the middle, CMFB tail and pair on both sides
set y [expr {[lindex $sink_box 3] + 6.0}]
set row [list $xm15 $xm16 $xm17 $xm18 $xm5 $xm6 $xm6 $xm5 $xm18 $xm17 $xm16 $xm15]
set nmos_box [place_row n1 $y $row]
set y [channel nmos [expr {[lindex $nmos_box 3] + 1.0}] \
    {vss cmbias cmtail cmd vcmfb cms vocm vbnc foldn outn outp foldp}]
link_row n1 nmos

# ---------------------------------------------------------------------------
# Common-mode divider and capacitors
# ---------------------------------------------------------------------------
# Strips alternate between the p and n dividers. Each divider starts at its
# own output's side and meets cms at the opposite end, so the two mirror.
set y [channel divider [expr {$y + 1.2}] {out cms}]
dict set buses divider outp [dict get $buses divider out]
dict set buses divider outn [dict get $buses divider out]

generate ota_divider res_high_po_0p35 [list l $divider_length guard 0]
set divider_span [expr {2 * [lindex [cell_box] 3]}]

generate ota_cap cap_mim_m3_1 [list w $cap_size l $cap_size]
lassign [cell_box] cap_left cap_lower cap_right cap_upper

load ota
set y_divider [expr {$y + 2.0}]
for {set k 0} {$k < 12} {incr k} {
    set x [expr {-$divider_span / 2.0 + ($k % 2 ? -1 : 1) * $divider_offset}]
    set yk [expr {$y_divider + $k * $divider_pitch}]
    box values [um $x] [um [expr {$yk - 0.175}]] [um $x] [um [expr {$yk - 0.175}]]
    getcell ota_divider 90
    dict set strips $k [list [expr {$x + 1.08}] [expr {$x + $divider_span - 1.08}] $yk]
}

proc strip_end {k side} {
    global strips
    lassign [dict get $strips $k] left right y
    return [list [expr {$side eq "left" ? $left : $right}] $y]
}

# series links
foreach {from to side net} {
    0 2 left  cmp1   2 4 right cmp2   4 6 left  cmp3   6 8 right cmp4   8 10 left  cmp5
    1 3 right cmn1   3 5 left  cmn2   5 7 right cmn3   7 9 left  cmn4   9 11 right cmn5
} {
    lassign [strip_end $from $side] x y0
    lassign [strip_end $to $side] x y1
    wire m1 $x $y0 $x $y1 0.3
    tag $net m1 $x [expr {($y0 + $y1) / 2.0}]
}

# outputs enter at the bottom strips, cms leaves from the top ones
set bus_out [dict get $buses divider out]
set bus_cms [dict get $buses divider cms]
foreach {k side net sign} {0 right outp 1  1 left outn -1  10 right cms 1  11 left cms -1} {
    lassign [strip_end $k $side] x yk
    set x_link [expr {$x + $sign * ($net eq "cms" ? 1.5 : 0.68)}]
    wire m1 $x $yk $x_link $yk 0.3
    wire m1 $x_link $yk $x_link [dict get $buses divider $net] 0.3
    via 1 $x_link [dict get $buses divider $net]
    touch divider $net $x_link
}

# one capacitor beyond each end, top plate on its output
set y_cap [expr {$y + 10.5}]
set x_cap [expr {$divider_span / 2.0 + $divider_offset + 3.0 - $cap_left}]
foreach {xc net} [list -$x_cap outn $x_cap outp] {
    box values [um [expr {$xc + $cap_left}]] [um [expr {$y_cap + $cap_lower}]] \
        [um [expr {$xc + $cap_left}]] [um [expr {$y_cap + $cap_lower}]]
    getcell ota_cap
    set xt [expr {$xc - $cap_size / 2.0 + 2.25}]
    set y_link [expr {$y_cap - $cap_upper - 1.4}]
    rect m4 [expr {$xt - 0.75}] [expr {$y_link + 2.6}] [expr {$xt + 0.75}] [expr {$y_link - 0.4}]
    via 3 $xt $y_link
    wire m3 $xt $y_link $xt $bus_out
    via 2 $xt $bus_out
    touch divider $net $xt
    set xb [expr {$xc + $cap_size / 2.0 - 3.0}]
    wire m3 $xb [expr {$y_link + 2.6}] $xb $bus_cms
    via 2 $xb $bus_cms
    touch divider cms $xb
}
set nmos_top [expr {max($y_divider + 12 * $divider_pitch, $y_cap + $cap_upper)}]

# ---------------------------------------------------------------------------
# PMOS rows
# ---------------------------------------------------------------------------
# cascodes and top sources mirrored about the CMFB reference in the middle
set y [expr {$nmos_top + 6.5}]
set row [list $xm20 $xm19 $xm14 $xm11 $xm12 $xm7 $xm8 $xm8 $xm7 $xm13 \
             $xm7 $xm8 $xm8 $xm7 $xm12 $xm11 $xm14 $xm19 $xm20]
set pmos_box [place_row p1 $y $row]
set y [channel pmos_low [expr {[lindex $pmos_box 3] + 1.0}] \
    {ibcmfb cmbias cmd vcmfb vbpc topn outn outp topp vdd}]
link_row p1 pmos_low
set y [channel pmos_high [expr {$y + 1.2}] {topn vbp tail vdd topp}]
set box [place_row p2 [expr {$y + 1.0}] [list $xm9 $xm10 {*}[lrepeat 8 $xm0] $xm10 $xm9]]
lset pmos_box 3 [lindex $box 3]
link_row p2 pmos_high

# ---------------------------------------------------------------------------
# Rings and wells
# ---------------------------------------------------------------------------
set x_core [expr {$divider_span / 2.0 + $divider_offset}]
foreach extent [list $pair_box $sink_box $nmos_box $pmos_box] {
    set x_core [expr {max($x_core, [lindex $extent 2])}]
}
set x_core [expr {max($x_core, $x_cap + $cap_right)}]
set inner [expr {$x_core + 2.0}]
set outer [expr {$x_core + 4.5}]

set pair_ring [list -$inner [expr {[lindex $pair_box 1] - 2.0}] $inner [expr {[lindex $pair_box 3] + 2.0}]]
well_ring {*}$pair_ring
ring p -$outer [expr {[lindex $pair_ring 1] - 2.5}] $outer [expr {[lindex $pair_ring 3] + 2.5}]
ring p -$inner [expr {[lindex $sink_box 1] - 2.0}] $inner [expr {[lindex $sink_box 3] + 2.0}]

# the middle sink rows are too far from the ring for latch-up, so a tap
# strip runs between them
tap p -$inner $y_sink_tap $inner $y_sink_tap
ring p -$inner [expr {[lindex $nmos_box 1] - 2.0}] $inner [expr {$nmos_top + 2.0}]
well_ring -$inner [expr {[lindex $pmos_box 1] - 2.0}] $inner [expr {[lindex $pmos_box 3] + 2.0}]

# each ring tied where a bus of its own net crosses its side
foreach {channel net side} {pair tail -1 sink_low vss -1 sink_high vss -1 nmos vss -1 pmos_low vdd 1 pmos_high vdd 1} {
    via 1 [expr {$side * $inner}] [dict get $buses $channel $net]
}

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------
# p and n nets at equal distances on either side, inputs innermost
set y_top [expr {[lindex $pmos_box 3] + 4.0}]
set trunks {
    inp     inn     {pair}                              {pair}
    foldn   foldp   {pair sink_low sink_high nmos}      {pair sink_low sink_high nmos}
    outn    outp    {nmos divider pmos_low}             {nmos divider pmos_low}
    topn    topp    {pmos_low pmos_high}                {pmos_low pmos_high}
    vss     vdd     {sink_low sink_high nmos}           {pmos_low pmos_high}
    tail    vcmfb   {pair pmos_high}                    {nmos pmos_low}
    cms     cmbias  {nmos divider}                      {nmos pmos_low}
    cmd     vbn     {nmos pmos_low}                     {sink_low sink_high}
}
set ends [dict create inp 0.0 inn 0.0 vss 0.0 vdd $y_top]
set x [expr {$outer + 3.0}]
foreach {left right left_channels right_channels} $trunks {
    foreach net [list $left $right] channels [list $left_channels $right_channels] side {-1 1} {
        dict set trunk_x $net [expr {$side * $x}]
        trunk $net [expr {$side * $x}] $channels [expr {[dict exists $ends $net] ? [dict get $ends $net] : {}}]
    }
    set x [expr {$x + 1.5}]
}

# outer pair ring to vss
set y_tie [expr {([lindex $pair_ring 1] + [lindex $pair_box 1]) / 2.0}]
wire m2 -$outer $y_tie [dict get $trunk_x vss] $y_tie
via 1 -$outer $y_tie
via 2 [dict get $trunk_x vss] $y_tie

draw_buses

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
set index 1
foreach {net y} [list vdd $y_top vss 0.0 inp 0.0 inn 0.0 \
                     outp [dict get $buses nmos outp] outn [dict get $buses nmos outn]] {
    tag $net m3 [dict get $trunk_x $net] $y
    port make $index
    incr index
}
foreach {channel net} {pmos_high vbp pmos_low vbpc nmos vbnc sink_low vbn nmos vocm pmos_low ibcmfb} {
    tag $net m2 [tcl::mathfunc::min {*}[dict get $reach "$channel/$net"]] [dict get $buses $channel $net]
    port make $index
    incr index
}
foreach {channel net} {pair tail pair foldn pair foldp pmos_low topn pmos_low topp nmos cms
                       nmos vcmfb nmos cmd nmos cmbias nmos cmtail} {
    tag $net m2 [tcl::mathfunc::max {*}[dict get $reach "$channel/$net"]] [dict get $buses $channel $net]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
file mkdir [file dirname $gds_out]
select top cell
puts "ota size: [box width] x [box height]"
gds write $gds_out
quit -noprompt
