# ---------------------------------------------------------------------------
# cap_array.tcl       Layout of the channel's MIM capacitor arrays
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cap_array.tcl

set unit       14
set shunt      25
set gap        3.0
set strap      1.0
set bus_pitch  0.8
set channel_h  8.0
set bus_start  1.8
set shunt_gap  1.0
set gds_out    build/gds/cap_array.gds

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

proc tap {x0 y0 x1 y1} {
    foreach {layer grow} {psd 0.25 li 0.17 m1 0.15 psc 0.085 mcon 0.085} {
        rect $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
# The generator centres a unit on its bottom plate (metal3). The top plate's
# metal4 reaches the unit's left edge, the bottom plate's metal4 strip its
# right edge, so a unit turned sideways reaches its top plate to the right.
proc generate {cell size} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
}
generate cap_unit $unit
generate cap_shunt $shunt

# edges of a unit of the given size, from its centre. Magic places a unit by
# the boundary that the generator draws, which stops short of the bottom
# plate's strip, so a unit turned sideways is placed by that boundary's
# right edge.
proc bound_x {size} {return [expr {$size / 2.0 - 0.53}]}
proc plate_x {size} {return [expr {$size / 2.0 + 0.93}]}
proc plate_y {size} {return [expr {$size / 2.0 + 0.2}]}
proc top_x   {size} {return [expr {$size / 2.0 + 0.535}]}
proc top_y   {size} {return [expr {$size / 2.0 - 0.195}]}

proc place {cell size xc yc sideways} {
    set x [expr {$xc - ($sideways ? [bound_x $size] : [plate_x $size])}]
    set y [expr {$yc - [plate_y $size]}]
    box values [um $x] [um $y] [um $x] [um $y]
    if {$sideways} {
        getcell $cell h
    } else {
        getcell $cell
    }
}

# ---------------------------------------------------------------------------
# Summing array
# ---------------------------------------------------------------------------
# Six rows of six units inside a ring of dummies. Every unit is paired with
# its image half a turn about the centre, so Cin and Cd of each side share
# the array's centroid and Cf of the two sides sit on one diagonal beside it.
# The first row is the top one.
set pattern {
    {A B C D A B}
    {B A D C B A}
    {C D F A B c}
    {d B A G D C}
    {A B C D A B}
    {B A D C B A}
}
set kinds {
    A {sump cinp}  B {sumn cinn}  C {sump vsp}  c {sump vsp}
    D {sumn vsn}   d {sumn vsn}   F {sump outp} G {sumn outn}
    x {vss vss}
}

set columns 8
set rows    8
set pitch_x [expr {2 * [plate_x $unit] + $gap}]
set pitch_y [expr {2 * [plate_y $unit] + $channel_h}]

load cap_array

proc column_x {column} {
    global pitch_x columns
    return [expr {($column - ($columns - 1) / 2.0) * $pitch_x}]
}
proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

# metal4 straps run in the gaps: sump in odd gaps, sumn in even ones, where
# gap k lies left of column k
proc gap_x {k} {
    global pitch_x
    return [expr {[column_x $k] - $pitch_x / 2.0}]
}
proc gap_net {k} {
    return [expr {$k % 2 ? "sump" : "sumn"}]
}

set members {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set edge [expr {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1}]
        set kind [expr {$edge ? "x" : [lindex $pattern [expr {$rows - 2 - $row}] [expr {$column - 1}]]}]
        lassign [dict get $kinds $kind] top bottom
        set sideways [expr {!$edge && [gap_net $column] ne $top}]
        lappend members [list $row $column $kind $top $bottom $sideways]
        place cap_unit $unit [column_x $column] [row_y $row] $sideways
    }
}

# ---------------------------------------------------------------------------
# Bottom plates
# ---------------------------------------------------------------------------
# Each unit drops a metal3 tab from its centre into the channel below its row,
# onto a metal2 bus of its bottom net.
set buses {}
set reach {}
foreach member $members {
    lassign $member row column kind top bottom
    dict set used $row $bottom 1
}
dict for {row nets} $used {
    set y [expr {[row_y $row] - [plate_y $unit] - $channel_h + $bus_start}]
    foreach net [lsort [dict keys $nets]] {
        dict set buses $row $net $y
        set y [expr {$y + $bus_pitch}]
    }
}

foreach member $members {
    lassign $member row column kind top bottom
    set x [column_x $column]
    set y_bus [dict get $buses $row $bottom]
    wire m3 $x $y_bus $x [expr {[row_y $row] - [plate_y $unit] + 0.3}] 0.6
    via 2 $x $y_bus
    dict lappend reach "$row/$bottom" $x
}

# A dummy's top plate is joined to its bottom plate across the unit's right
# edge, so each dummy is shorted and rests on vss.
foreach member $members {
    lassign $member row column kind
    if {$kind ne "x"} continue
    set x [column_x $column]
    set y [row_y $row]
    rect m4 [expr {$x + $unit / 2.0 - 1.2}] [expr {$y - $unit / 2.0 + 1.0}] \
        [expr {$x + [plate_x $unit] - 0.1}] [expr {$y + $unit / 2.0 - 1.0}]
}

# ---------------------------------------------------------------------------
# Top plates
# ---------------------------------------------------------------------------
set y_top    [expr {[row_y [expr {$rows - 1}]] + [plate_y $unit] + 2.0}]
set y_bottom [expr {[row_y 0] - [plate_y $unit] - $channel_h - 2.0}]
set links {}
foreach member $members {
    lassign $member row column kind top bottom sideways
    if {$kind eq "x"} continue
    set x [column_x $column]
    set y [row_y $row]
    set k [expr {$sideways ? $column + 1 : $column}]
    set xg [gap_x $k]
    set xe [expr {$x + ($sideways ? 1 : -1) * ([top_x $unit] - 0.3)}]
    rect m4 $xg [expr {$y - 2.0}] $xe [expr {$y + 2.0}]
    dict lappend links $k $y
}

# sumn reaches one gap fewer among the units, so an open strap in the last
# gap gives it the same wiring load as sump
dict set links $columns [dict get $links 2]
dict for {k ys} $links {
    set xg [gap_x $k]
    if {[gap_net $k] eq "sump"} {
        wire m4 $xg [tcl::mathfunc::min {*}$ys] $xg $y_top $strap
    } else {
        wire m4 $xg $y_bottom $xg [tcl::mathfunc::max {*}$ys] $strap
    }
}
set gaps [lsort -integer [dict keys $links]]
foreach net {sump sumn} y [list $y_top $y_bottom] {
    set xs {}
    foreach k $gaps {
        if {[gap_net $k] eq $net} {lappend xs [gap_x $k]}
    }
    wire m4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 1.6
    dict set sum_ends $net [list [tcl::mathfunc::min {*}$xs] $y]
}

# ---------------------------------------------------------------------------
# Shunt array
# ---------------------------------------------------------------------------
# Eight columns of ten units below the summing array, vsp on the left half,
# vsn on the right. Columns alternate sideways, so pairs face each other with
# their top plates and the others with their bottom strips. The bottom
# plates are one metal3 sheet on vss.
set shunt_columns 8
set shunt_rows    10
set shunt_pitch_x [expr {2 * [plate_x $shunt] + $shunt_gap}]
set shunt_pitch_y [expr {2 * [plate_y $shunt] + $shunt_gap}]
set y_shunt_bus   [expr {$y_bottom - 4.0}]
set y_shunt_top   [expr {$y_shunt_bus - 3.0}]

proc shunt_x {column} {
    global shunt_pitch_x shunt_columns
    return [expr {($column - ($shunt_columns - 1) / 2.0) * $shunt_pitch_x}]
}
proc shunt_y {row} {
    global shunt_pitch_y y_shunt_top shunt
    return [expr {$y_shunt_top - [plate_y $shunt] - $row * $shunt_pitch_y}]
}

for {set column 0} {$column < $shunt_columns} {incr column} {
    for {set row 0} {$row < $shunt_rows} {incr row} {
        place cap_shunt $shunt [shunt_x $column] [shunt_y $row] [expr {$column % 2 == 0}]
    }
}
set shunt_left   [expr {[shunt_x 0] - [plate_x $shunt]}]
set shunt_right  [expr {[shunt_x [expr {$shunt_columns - 1}]] + [plate_x $shunt]}]
set shunt_bottom [expr {[shunt_y [expr {$shunt_rows - 1}]] - [plate_y $shunt]}]
rect m3 $shunt_left $shunt_bottom $shunt_right $y_shunt_top

# top plates: facing pairs joined across, every column joined down and up to
# its side's bus
for {set column 0} {$column < $shunt_columns} {incr column 2} {
    set x0 [expr {[shunt_x $column] + [top_x $shunt] - 0.3}]
    set x1 [expr {[shunt_x [expr {$column + 1}]] - [top_x $shunt] + 0.3}]
    for {set row 0} {$row < $shunt_rows} {incr row} {
        set y [shunt_y $row]
        rect m4 $x0 [expr {$y - 4.0}] $x1 [expr {$y + 4.0}]
    }
}
for {set column 0} {$column < $shunt_columns} {incr column} {
    set x [shunt_x $column]
    rect m4 [expr {$x - 2.0}] [shunt_y [expr {$shunt_rows - 1}]] [expr {$x + 2.0}] $y_shunt_bus
}
foreach net {vsp vsn} first {0 4} {
    set x0 [shunt_x $first]
    set x1 [shunt_x [expr {$first + 3}]]
    wire m4 [expr {$x0 - 2.0}] $y_shunt_bus [expr {$x1 + 2.0}] $y_shunt_bus 1.6
}

# bottom strips that face each other joined on vss
for {set column 1} {$column < $shunt_columns - 1} {incr column 2} {
    set x0 [expr {[shunt_x $column] + $shunt / 2.0 + 0.43}]
    set x1 [expr {[shunt_x [expr {$column + 1}]] - $shunt / 2.0 - 0.43}]
    for {set row 0} {$row < $shunt_rows} {incr row} {
        set y [shunt_y $row]
        rect m4 $x0 [expr {$y - $shunt / 2.0}] $x1 [expr {$y + $shunt / 2.0}]
    }
}

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------
# p nets and vss leave on the left, n nets on the right, each bus running
# from its farthest tab to its trunk.
set x_array [expr {[column_x [expr {$columns - 1}]] + [plate_x $unit] + 2.0}]
set x_array [expr {max($x_array, $shunt_right + 2.0)}]
set trunk_nets {vss -1 cinp -1 outp -1 vsp -1 cinn 1 outn 1 vsn 1}
set offset {-1 0 1 0}
foreach {net side} $trunk_nets {
    dict incr offset $side
    set index [dict get $offset $side]
    dict set trunk_x $net [expr {$side * ($x_array + $index * 1.6)}]
}

dict for {row nets} $buses {
    dict for {net y} $nets {
        set xs [dict get $reach "$row/$net"]
        set xt [dict get $trunk_x $net]
        wire m2 [tcl::mathfunc::min $xt {*}$xs] $y [tcl::mathfunc::max $xt {*}$xs] $y
        via 2 $xt $y
        dict lappend trunk_ys $net $y
    }
}

# the shunt nets reach their top-plate buses, vss the bottom sheet
foreach net {vsp vsn} {
    set xt [dict get $trunk_x $net]
    set xb [expr {$net eq "vsp" ? [shunt_x 0] - 2.0 : [shunt_x 7] + 2.0}]
    wire m4 $xt $y_shunt_bus $xb $y_shunt_bus 1.6
    via 3 $xt $y_shunt_bus
    dict lappend trunk_ys $net $y_shunt_bus
}
set xt [dict get $trunk_x vss]
wire m3 $xt [expr {$y_shunt_top - 6.0}] $shunt_left [expr {$y_shunt_top - 6.0}] 3.0
dict lappend trunk_ys vss [expr {$y_shunt_top - 6.0}]

set y_ports [expr {$y_top + 3.0}]
dict for {net ys} $trunk_ys {
    set xt [dict get $trunk_x $net]
    wire m3 $xt [tcl::mathfunc::min {*}$ys] $xt $y_ports 0.8
}

# ---------------------------------------------------------------------------
# Substrate ring
# ---------------------------------------------------------------------------
set ring_x [expr {[dict get $trunk_x vsn] + 3.0}]
set ring_top [expr {$y_ports + 2.0}]
set ring_bottom [expr {$shunt_bottom - 3.0}]
foreach {x0 y0 x1 y1} [list -$ring_x $ring_bottom $ring_x $ring_bottom  -$ring_x $ring_top $ring_x $ring_top \
                           -$ring_x $ring_bottom -$ring_x $ring_top  $ring_x $ring_bottom $ring_x $ring_top] {
    tap $x0 $y0 $x1 $y1
}
set xt [dict get $trunk_x vss]
wire m1 -$ring_x $ring_bottom $xt $ring_bottom 0.6
via 1 $xt $ring_bottom
wire m2 $xt $ring_bottom $xt [expr {$ring_bottom + 0.8}]
via 2 $xt [expr {$ring_bottom + 0.8}]
wire m3 $xt [expr {$ring_bottom + 0.8}] $xt [expr {$y_shunt_top - 6.0}] 0.8

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
set index 1
foreach net {sump sumn} {
    lassign [dict get $sum_ends $net] x y
    tag $net m4 $x $y
    port make $index
    incr index
}
foreach net {cinp cinn outp outn vsp vsn vss} {
    tag $net m3 [dict get $trunk_x $net] $y_ports
    port make $index
    incr index
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
file mkdir [file dirname $gds_out]
select top cell
puts "cap_array size: [box width] x [box height]"
gds write $gds_out
quit -noprompt
