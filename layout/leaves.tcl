# ------------------------------------------------------------------------------
# leaves.tcl   Magic drawing of the macro's three leaf blocks
# ------------------------------------------------------------------------------

# ==============================================================================
# Device sizes
# ==============================================================================

# One row a device of the leaves' netlists: cell, instance, model, nets in
# the netlist's order (a cap_cmim's top plate first), w and l in um, and the
# number of equal copies drawn in parallel.
set devices {
    {lna_input   Cin    cap_cmim  {ti na}      29     29     1}
    {lna_input   Cb1    cap_cmim  {nb vss}     25.8   25.8   2}
    {lna_input   Rdb    rppd      {nb ndb}     20     0.5    1}
    {lna_input   Cdb    cap_cmim  {ndb vss}    25.8   25.8   2}
    {lna_output  Rser   rppd      {c2 c2r}     40     0.5    1}
    {lna_output  Ro     rppd      {no vdd}     2      2.6    1}
    {lna_output  Cout   cap_cmim  {no to}      10.4   10.4   1}
    {lna_decap   Cdd    cap_cmim  {vdd vss}    25.8   25.8   2}
    {lna_decap   Rdd    rppd      {vdd nddp}   14     0.5    1}
    {lna_decap   Cddp   cap_cmim  {nddp vss}   29.77  29.77  6}
}

set ports {
    lna_input   {ti na nb vss}
    lna_output  {c2 c2r no vdd to vss}
    lna_decap   {vdd vss}
}

# ==============================================================================
# Set-up
# ==============================================================================

set root   [file dirname [file dirname [file normalize [info script]]]]
set outdir [expr {[info exists ::env(LEAVES_GDS)] ? $::env(LEAVES_GDS) : "$root/build/gds"}]
source $root/layout/paint.tcl

drc off
units microns
snap internal

proc device {name} {
    foreach row $::devices {
        if {[lindex $row 1] eq $name} {return $row}
    }
    fail "no device $name in the size table"
}

# Lines between two ports of one leaf keep the length of their ladder in
# ip/, so that the macro draws each line at its simulated length.
set length_lp   [ladder_length XLp]
set length_tlo1 [ladder_length Xtlo1]

# Each strap and cap feed is printed as drawn: its length along the current
# and its width across it (um), from which the R and L that stand outside
# each leaf in the netlists are sized.
proc report {name length width layer} {
    strap leaves.tcl $name $length $width $layer
}

# ==============================================================================
# Capacitors
# ==============================================================================

# Clearances from a MIM edge (um): the top plate's TopMetal1 sits 0.2 inside
# it, so a TopMetal1 collar starts 1.5 out (TM1.b); the TopVia1 ring lies
# between 1.9 and 2.6 out, on Metal5 grown to 2.8. The TopMetal2 over the
# collar keeps 5 um from the TopMetal2 on the top plates (TM2.bR, runs over
# 50 um), so the TopVia2 ring lies between 5.2 and 7.2 out.
set collar_in   1.5
set tv1_in      1.9
set tv1_out     2.6
set m5_out      2.8
set tv2_in      5.2
set collar_out  7.2

# caps of one device in a grid, left MIM edge x_left and top MIM edge
# y_top; returns the MIM boxes
proc cap_grid {name x_left y_top columns {gap_x 1.4} {gap_y 1.4}} {
    lassign [device $name] - - - - side - copies
    set boxes {}
    for {set i 0} {$i < $copies} {incr i} {
        set column [expr {$i % $columns}]
        set row    [expr {$i / $columns}]
        set x1 [expr {$x_left + $column * ($side + $gap_x)}]
        set y2 [expr {$y_top - $row * ($side + $gap_y)}]
        set part [expr {$copies == 1 ? $name : "${name}_$i"}]
        generate $part cap_cmim [list w $side l $side]
        place $part [expr {$x1 + $side / 2.0}] [expr {$y2 - $side / 2.0}]
        lappend boxes [list $x1 [expr {$y2 - $side}] [expr {$x1 + $side}] $y2]
    }
    return $boxes
}

proc bbox_of {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# TopVia2 over each top plate, inside its TopMetal1 by the via's enclosure
proc top_vias {boxes} {
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        rect via6 [expr {$x1 + 0.7}] [expr {$y1 + 0.7}] [expr {$x2 - 0.7}] [expr {$y2 - 0.7}]
    }
}

# Bottom plates joined on Metal5 and taken up all round by a ring of
# TopVia1, a TopMetal1 collar and a ring of TopVia2 to TopMetal2. gaps lists
# {side from to}: stretches of the TopVia2 ring left out where a TopMetal2
# signal crosses the collar (sides w e s n, along the side's own axis).
proc collar {box gaps} {
    global collar_in tv1_in tv1_out m5_out tv2_in collar_out
    lassign $box x1 y1 x2 y2
    rect m5 [expr {$x1 - $m5_out}] [expr {$y1 - $m5_out}] [expr {$x2 + $m5_out}] [expr {$y2 + $m5_out}]
    ring m6 $box $collar_in $collar_out {}
    ring via5 $box $tv1_in $tv1_out {}
    ring via6 $box $tv2_in $collar_out $gaps
}

proc ring {layer box inner outer gaps} {
    lassign $box x1 y1 x2 y2
    set sides [list \
        w [list [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 - $inner}] [expr {$y2 + $outer}]] \
        e [list [expr {$x2 + $inner}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]] \
        s [list [expr {$x1 - $inner}] [expr {$y1 - $outer}] [expr {$x2 + $inner}] [expr {$y1 - $inner}]] \
        n [list [expr {$x1 - $inner}] [expr {$y2 + $inner}] [expr {$x2 + $inner}] [expr {$y2 + $outer}]]]
    foreach {side area} $sides {
        lassign $area a b c d
        set vertical [expr {$side in {w e}}]
        set pieces [list [expr {$vertical ? $b : $a}] [expr {$vertical ? $d : $c}]]
        foreach gap $gaps {
            lassign $gap gap_side from to
            if {$gap_side ne $side} {continue}
            set kept {}
            foreach {p q} $pieces {
                if {$to <= $p || $from >= $q} {
                    lappend kept $p $q
                    continue
                }
                if {$from > $p} {lappend kept $p $from}
                if {$to < $q} {lappend kept $to $q}
            }
            set pieces $kept
        }
        foreach {p q} $pieces {
            if {$q - $p < 2.0} {continue}
            if {$vertical} {rect $layer $a $p $c $q} else {rect $layer $p $b $q $d}
        }
    }
}

# ==============================================================================
# Resistors
# ==============================================================================

# rppd with both heads carried on Metal3 and Metal4 plates of the
# resistor's full width, up and down tall, so that the current spreads
# along the head there rather than on the generator's 0.37 um Metal2;
# returns the upper and the lower plate.
proc resistor {name xc yc up down} {
    lassign [device $name] - - - - w l
    generate $name rppd [list w $w l $l bar 0 guard 0]
    place $name $xc $yc
    set head [expr {$l / 2.0 + 0.24}]
    set half [expr {$w / 2.0}]
    set plates {}
    foreach sign {1 -1} height [list $up $down] {
        set yh [expr {$yc + $sign * $head}]
        rect via2 [expr {$xc - $half + 0.2}] [expr {$yh - 0.1}] [expr {$xc + $half - 0.2}] [expr {$yh + 0.1}]
        set plate [list [expr {$xc - $half + 0.05}] [expr {$yh - $sign * 0.1}] [expr {$xc + $half - 0.05}] [expr {$yh + $sign * $height}]]
        rect m3 {*}$plate
        lassign $plate p1 q1 p2 q2
        if {abs($q2 - $q1) > 1.2} {
            rect m4 {*}$plate
            set inner [expr {$yh + $sign * 0.5}]
            rect via3 [expr {$p1 + 0.3}] $inner [expr {$p2 - 0.3}] [expr {$yh + $sign * ($height - 0.3)}]
        }
        lappend plates $plate
    }
    return $plates
}

# ==============================================================================
# Shunt group
# ==============================================================================

# A pair of shunt caps whose top plates take the line's end on their west
# edge at x = 0, y = 0 (and, with east, a second line on their east edge),
# and a damper below: the resistor in a window under the pair, and its caps
# in rows under it. Every bottom plate goes to the TopMetal2 ring.
# Returns the resistor's tap on the pair's net, a Metal5 tab off its upper
# stack.
proc shunt_group {main resistor damper columns east} {
    global collar_in tv2_in collar_out
    lassign [device $main] - - - nets a
    lassign $nets net
    lassign [device $resistor] - - - rnets rw
    lassign $rnets - damper_net
    lassign [device $damper] - - - - b - copies

    # the pair, straddling the line's axis
    set boxes [cap_grid $main 0.2 [expr {0.7 + $a}] 1 1.4 1.4]
    set pair [bbox_of $boxes]
    lassign $pair x1 y1 x2 y2
    top_vias $boxes
    rect m7 0 [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    set xc [expr {($x1 + $x2) / 2.0}]

    # window: the resistor's plates, with a stack to TopMetal2 on each, the
    # pair's tongue down to the upper one and the damper's up to the lower
    set yr [expr {$y1 - $collar_out - 2.2 - 2.9}]
    lassign [resistor $resistor $xc $yr 2.7 2.7] upper lower
    set x_tap  [expr {$xc - 4.0}]
    set x_damp [expr {$xc + 4.0}]
    set y_tap  [expr {$yr + 1.9}]
    set y_damp [expr {$yr - 1.9}]
    stack $x_tap $y_tap 3 7 0.4 0.4
    stack $x_damp $y_damp 3 7 0.4 0.4
    rect m5 [expr {$x_tap - 2.2}] [expr {$y_tap - 0.35}] $x_tap [expr {$y_tap + 0.35}]
    rect m7 [expr {$x_tap - 2.0}] [expr {$y_tap - 1.0}] [expr {$x_tap + 2.0}] [expr {$y1 - 0.2}]

    # damper caps in rows under the window, centred under the pair; rows sit
    # 5 um apart on TopMetal2 (TM2.bR) and share one bridge at the tongue
    set rows [expr {int(ceil(double($copies) / $columns))}]
    set width [expr {$columns * $b + ($columns - 1) * 1.4}]
    set top [expr {$y_damp - 1.0 - 2.2 - $collar_out}]
    set damper_boxes [cap_grid $damper [expr {$xc - $width / 2.0}] $top $columns 1.4 6.4]
    set group [bbox_of $damper_boxes]
    lassign $group u1 v1 u2 v2
    top_vias $damper_boxes
    for {set row 0} {$row < $rows} {incr row} {
        set row_boxes [lrange $damper_boxes [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
        lassign [bbox_of $row_boxes] p1 q1 p2 q2
        rect m7 [expr {$p1 + 0.7}] [expr {$q1 + 0.7}] [expr {$p2 - 0.7}] [expr {$q2 - 0.7}]
    }
    rect m7 [expr {$x_damp - 2.0}] [expr {$v1 + 0.7}] [expr {$x_damp + 2.0}] [expr {$y_damp + 1.0}]

    # collars, open where a TopMetal2 signal crosses them
    set entry [list w -13 13]
    set gaps [list $entry [list s [expr {$x_tap - 5.0}] [expr {$x_tap + 5.0}]]]
    if {$east} {lappend gaps [list e -13 13]}
    collar $pair $gaps
    collar $group [list [list n [expr {$x_damp - 5.0}] [expr {$x_damp + 5.0}]]]

    # the two collars joined on TopMetal2 by a column under each side of the
    # pair's collar, so that each collar stays one TopMetal1 frame
    set width_ring [expr {$collar_out - $tv2_in}]
    if {$u1 > $x1 || $u2 < $x2} {fail "$damper narrower than $main"}
    foreach a [list [expr {$x1 - $collar_out}] [expr {$x2 + $tv2_in}]] {
        rect m7 $a [expr {$v2 + $tv2_in}] [expr {$a + $width_ring}] [expr {$y1 - $tv2_in}]
    }

    # feeds
    set perimeter [expr {2 * ($x2 - $x1 + $y2 - $y1)}]
    report ${main}_$net [expr {$x2 - $x1}] [expr {$y2 - $y1}] TM2
    report ${main}_vss [expr {($tv2_in + $collar_out - 1.9 - 2.6) / 2.0}] $perimeter TM1
    report ${resistor}_$net [expr {$y1 - 0.2 - $y_tap}] 4.0 TM2
    report ${resistor}_${net}_head [expr {$rw / 2.0}] 2.7 M3
    report ${resistor}_${damper_net}_head [expr {$rw / 2.0}] 2.7 M3
    report ${resistor}_$damper_net [expr {$y_damp - $v2 - 0.7}] 4.0 TM2
    report ${damper}_$damper_net [expr {$u2 - $u1}] [expr {$v2 - $v1}] TM2
    report ${damper}_vss [expr {($tv2_in + $collar_out - 1.9 - 2.6) / 2.0}] [expr {2 * ($u2 - $u1 + $v2 - $v1)}] TM1

    # vss on the pair's collar, north side
    label_at vss m7 $xc [expr {$y2 + ($tv2_in + $collar_out) / 2.0}]
    return [list [expr {$x_tap - 1.8}] $y_tap]
}

# ==============================================================================
# lna_input
# ==============================================================================

# The junction of Ls, Lp and Cin (na) at the origin, Cin below it in the
# line to the pad, and the Cb1 pair at Lp's far end, x = Lp's length.
cellname create lna_input
load lna_input
set contacts {}

# junction, on TopMetal2 over a TopMetal1 plate fed from Cin's bottom plate
lassign [device Cin] - - - - side
rect m7 -8 -8 8 8
rect m6 -8 -8 8 8
rect via6 -7 -7 7 7
set y_cin [expr {-8.0 - 2.0}]
set boxes [cap_grid Cin [expr {-$side / 2.0}] $y_cin 1]
lassign [lindex $boxes 0] x1 y1 x2 y2
rect m5 -8 [expr {$y2 + 0.6}] 8 7.0
rect via5 -7 -6.5 7 6.5
top_vias $boxes
rect m7 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
label_at na m7 0 0
label_at ti m7 0 [expr {$y1 + 0.2}]
report Cin_na [expr {-$y_cin}] 16.0 M5
report Cin_ti [expr {$y2 - $y1}] [expr {$x2 - $x1}] TM2

# Cb1 and the damper, the pair's west edge at Lp's far end
set origin [list $length_lp 0]
set tap [shunt_group Cb1 Rdb Cdb 2 0]
label_at nb m7 0 0
label_at nb m5 {*}$tap
set origin {0 0}
paint_contacts

# ==============================================================================
# lna_output
# ==============================================================================

# c2 at the origin where the core's c2 exit ends, Rser across it, and the
# c2r feed up to tlo1; the junction no a line's length above, with Cout
# above it towards the pad and Ro under its corner towards the supply.
cellname create lna_output
load lna_output
set contacts {}

lassign [device Rser] - - - - w_ser l_ser
set y_ser 8.0
set exit_half 1.4
lassign [resistor Rser 0 $y_ser 5.6 6.5] upper lower
lassign $lower - - - y_low
rect m3 -$exit_half -0.2 $exit_half $y_low
lassign $upper u1 v1 u2 v2
stack_rect -15 [expr {$v1 + 0.5}] 15 $v2 4 7
set y_c2r [expr {$v2 + 13.0}]
rect m7 -8 $v2 8 $y_c2r
label_at c2 m3 0 0
label_at c2r m7 0 $y_c2r
report Rser_c2 [expr {$w_ser / 2.0}] [expr {$y_ser - $y_low}] M3/M4
report Rser_c2r [expr {$w_ser / 2.0}] [expr {$v2 - $v1}] M3/M4
report c2r_access [expr {$y_c2r - ($v1 + $v2) / 2.0}] 16.0 TM2

# junction no
set y_no [expr {$y_c2r + $length_tlo1}]
rect m7 -8 [expr {$y_no - 8}] 8 [expr {$y_no + 8}]
rect m6 -8 [expr {$y_no - 8}] 8 [expr {$y_no + 8}]
rect via6 -7 [expr {$y_no - 7}] 7 [expr {$y_no + 7}]
label_at no m7 0 $y_no

# Cout above, its top plate on no and its bottom plate carried up to 'to'
lassign [device Cout] - - - - side
set boxes [cap_grid Cout [expr {-$side / 2.0}] [expr {$y_no + 10.0 + $side}] 1]
lassign [lindex $boxes 0] x1 y1 x2 y2
top_vias $boxes
rect m7 -8 [expr {$y_no + 8}] 8 [expr {$y2 - 0.2}]
rect m5 [expr {$x1 - 0.6}] $y2 [expr {$x2 + 0.6}] [expr {$y2 + 8.2}]
rect m6 -8 [expr {$y2 + 1.8}] 8 [expr {$y2 + 8.2}]
rect via5 [expr {$x1 - 0.2}] [expr {$y2 + 2.3}] [expr {$x2 + 0.2}] [expr {$y2 + 7.7}]
rect via6 -7 [expr {$y2 + 4.2}] 7 [expr {$y2 + 8.2}]
set y_to [expr {$y2 + 8.2}]
label_at to m7 0 $y_to
report Cout_no [expr {$y1 - $y_no}] 16.0 TM2
report Cout_to [expr {$y_to - $y2}] [expr {$x2 - $x1 + 1.2}] M5

# Ro under the junction's lower left corner: no from its upper head, vdd
# on Metal5 from its lower one
lassign [device Ro] - - - - w_ro l_ro
set x_ro -5.0
set head [expr {$l_ro / 2.0 + 0.24}]
set y_ro [expr {$y_no - 8.0 + 1.5 - $head}]
generate Ro rppd [list w $w_ro l $l_ro bar 0 guard 0]
place Ro $x_ro $y_ro
foreach sign {1 -1} {
    set yh [expr {$y_ro + $sign * $head}]
    rect m2 [expr {$x_ro - $w_ro / 2.0 + 0.07}] $yh [expr {$x_ro + $w_ro / 2.0 - 0.07}] [expr {$yh + $sign * 1.6}]
}
stack $x_ro [expr {$y_ro + $head + 1.2}] 2 7 0.4 0.4
set y_vdd [expr {$y_ro - $head - 1.2}]
stack $x_ro $y_vdd 2 5 0.4 0.4
rect m5 [expr {$x_ro - 1.0}] [expr {$y_vdd - 0.5}] [expr {$x_ro + 1.0}] [expr {$y_vdd + 0.5}]
label_at vdd m5 $x_ro $y_vdd
report Ro_no 1.2 $w_ro M2
report Ro_vdd 1.2 $w_ro M2

# vss on its own TopMetal2, where the macro's ground covers it
rect m7 30 [expr {$y_no - 4}] 36 [expr {$y_no + 4}]
label_at vss m7 33 $y_no
paint_contacts

# ==============================================================================
# lna_decap
# ==============================================================================

# The Cdd pair takes Lo on its east edge and tvdd on its west edge, at the
# origin; the damper hangs below.
cellname create lna_decap
load lna_decap
set contacts {}
set tap [shunt_group Cdd Rdd Cddp 3 1]
paint_contacts
label_at vdd m7 0 0
lassign [device Cdd] - - - - side
label_at vdd m7 [expr {$side + 0.4}] 0
label_at vdd m5 {*}$tap

# ==============================================================================
# Ports and output
# ==============================================================================

foreach {cell names} $ports {
    load $cell
    set index 1
    foreach net $names {
        box values 0 0 0 0
        if {[catch {findlabel $net}]} {fail "$cell: port $net has no label"}
        port make $index
        incr index
    }
    select top cell
    puts "leaves.tcl: $cell [box values] (um)"
    gds write $outdir/${cell}_magic.gds
}
quit -noprompt
