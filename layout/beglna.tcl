# ------------------------------------------------------------------------------
# beglna.tcl   Magic assembly of the LNA macro
# ------------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set build [expr {[info exists ::env(BEGLNA_BUILD)] ? $::env(BEGLNA_BUILD) : "$root/build/gds"}]
set lef   [expr {[info exists ::env(BEGLNA_LEF)] ? $::env(BEGLNA_LEF) : "$root/build/beglna.lef"}]
source $root/layout/paint.tcl
source $build/pins.tcl

drc off
units microns
snap internal

# ==============================================================================
# Cross-section
# ==============================================================================

# The S-CPW of every line and coil, read from the field solver's structures
# so that the drawing and the solved line cannot drift apart (um).
proc structure {name} {
    set file [open $::root/em/structures.py]
    set text [read $file]
    close $file
    if {![regexp -line "^$name\\s*=\\s*(\[0-9.\]+)" $text - value]} {fail "em/structures.py has no $name"}
    return $value
}

set half_signal [expr {[structure SIGNAL] / 2.0}]
set edge_gap    [expr {$half_signal + [structure GAP]}]
set edge_ground [expr {$edge_gap + [structure GROUND]}]
set strip       [structure STRIP]
set strip_pitch [structure PITCH]
set strip_reach [expr {$edge_gap + [structure OVERLAP]}]
set rail_in     [expr {$strip_reach + [structure RAIL_GAP]}]
set via_pitch   [structure VIA_PITCH]
set tm1_space   1.64

# Ground slits (Slt.a, Slt.b, Slt.f, Slt.h4): a row along each ground of a
# line, between its TopVia2 stitches and its outer edge, 3 um wide and 18 um
# long with 4 um of metal between slits.
set slit_in     [expr {($rail_in + $edge_ground) / 2.0 + 0.45 + 1.1}]
set slit_width  3.0
set slit_length 18.0
set slit_pitch  22.0

# pads: TopMetal2 with the passivation opening 7 um inside, the exit that
# the kit recommends (Pad.fR) and more than Pas.c asks
set pad         60.0
set pad_pitch   100.0
set glass_in    7.0
set dc_gap      12.0

# ==============================================================================
# Cells
# ==============================================================================

gds readonly true
gds rescale false
foreach cell {lna_core lna_input lna_output lna_decap} {
    gds read $build/$cell.gds
    if {[cellname list exists $cell] == 0} {fail "no cell $cell in $build/$cell.gds"}
}
cellname create beglna_macro
load beglna_macro

# a label of a drawn cell: x y layer and its metal's extent across it
proc label_of {cell name {layer ""}} {
    if {![info exists ::pins($cell,$name)]} {fail "$cell has no label $name"}
    foreach entry $::pins($cell,$name) {
        if {$layer eq "" || [lindex $entry 2] eq $layer} {return $entry}
    }
    fail "$cell has no label $name on $layer"
}

# every drawn cell's boxes moved by its placement
set placed {}
proc instance {cell x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell child 0 0
    identify $cell
    select clear
    set ::at($cell) [list [g $x] [g $y]]
    lappend ::placed $cell
}

proc moved {cell box} {
    lassign $::at($cell) dx dy
    set out {}
    foreach {x y} [lrange $box 0 3] {lappend out [expr {$x + $dx}] [expr {$y + $dy}]}
    return [concat $out [lrange $box 4 end]]
}

proc point {cell name {layer ""}} {
    lassign [label_of $cell $name $layer] x y
    lassign $::at($cell) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# ==============================================================================
# Floorplan
# ==============================================================================

foreach {key instance} {tli1 Xtli1 ls XLs lp XLp tlo1 Xtlo1 lo XLo tlo2 Xtlo2 tvdd Xtvdd} {
    set length($key) [ladder_length $instance]
}

# The core at its own origin. Its RF pins are at its left end, b1 on the
# lower edge and c2 up into the free corner above the cascode; the bias
# and supply pins end on Metal4 at its right-hand edge.
instance lna_core 0 0
lassign $bbox(lna_core) core_x1 core_y1 core_x2 core_y2
lassign [label_of lna_core b1] x_in y_b1_pin - b1_x1 - b1_x2
lassign [label_of lna_core e1] - y_e1_pin - e1_x1 - e1_x2
lassign [label_of lna_core c2] x_out y_c2
lassign [label_of lna_core gb2] - y_gb2

# Input: b1's stack under the core, Ls down to the junction na, Cin below
# it towards the pad and Lp to the right under the core, far enough down
# that Lp's grounds clear the core.
set y_b1 [expr {$core_y1 - 9.0}]
set y_na [expr {$y_b1 - $length(ls)}]
if {$y_na + $edge_ground > $core_y1 - $tm1_space} {fail "Lp's grounds reach the core"}
lassign [label_of lna_input na] na_x na_y
instance lna_input [expr {$x_in - $na_x}] [expr {$y_na - $na_y}]
lassign [point lna_input ti] - y_ti
lassign [point lna_input nb m7] x_nb y_nb
lassign [point lna_input nb m5] x_bias y_bias

# Output: lna_output on c2, the junction no above, Lo to the left, Cout
# and tlo2 up to the pad; lna_decap at Lo's far end, tvdd to the supply pad.
lassign [label_of lna_output c2] c2_x c2_y
instance lna_output [expr {$x_out - $c2_x}] [expr {$y_c2 - $c2_y}]
lassign [point lna_output c2r] - y_c2r
lassign [point lna_output no] - y_no
lassign [point lna_output to] - y_to
lassign [point lna_output vdd m5] x_ro y_ro
set x_cold [expr {$x_out - $length(lo)}]
set decap_ports [lsort -real -index 0 [lmap entry $pins(lna_decap,vdd) {
    if {[lindex $entry 2] ne "m7"} {continue}
    set entry
}]]
lassign [lindex $decap_ports end] east_x east_y
lassign [lindex $decap_ports 0] west_x
instance lna_decap [expr {$x_cold - $east_x}] [expr {$y_no - $east_y}]
lassign [point lna_decap vdd m5] x_nvdd y_nvdd
set x_supply [expr {$x_cold - ($east_x - $west_x)}]

# lengths fixed by the leaves, checked against the ladders
foreach {key drawn} [list lp [expr {$x_nb - $x_in}] tlo1 [expr {$y_no - $y_c2r}]] {
    if {abs($drawn - $length($key)) > 0.01} {fail "$key is $drawn um in the leaves, not $length($key)"}
}

# pads
set y_rfin  [expr {$y_ti - $length(tli1) - $pad / 2.0}]
set y_rfout [expr {$y_to + $length(tlo2) + $pad / 2.0}]
set x_vdd   [expr {$x_supply - $length(tvdd) - $pad / 2.0}]
set x_dc    [expr {$core_x2 + 88.0}]

# ==============================================================================
# Drawing lists
# ==============================================================================

# The ground plane is painted first and opened where signals run, so
# everything else is collected here and painted after it.
set later    {}
set openings {}
set slits    {}
set keeps    {}
set rails    {}
set strips   {}
set lines    {}

proc later {layer x1 y1 x2 y2} {
    lappend ::later [list $layer $x1 $y1 $x2 $y2]
}

proc opening {x1 y1 x2 y2} {
    lappend ::openings [list $x1 $y1 $x2 $y2]
}

# boxes in the frame of a line running along +x from 0: along, across
proc frame {direction x0 y0 a1 c1 a2 c2} {
    switch $direction {
        e {return [list [expr {$x0 + $a1}] [expr {$y0 + $c1}] [expr {$x0 + $a2}] [expr {$y0 + $c2}]]}
        w {return [list [expr {$x0 - $a2}] [expr {$y0 - $c2}] [expr {$x0 - $a1}] [expr {$y0 - $c1}]]}
        n {return [list [expr {$x0 - $c2}] [expr {$y0 + $a1}] [expr {$x0 - $c1}] [expr {$y0 + $a2}]]}
        s {return [list [expr {$x0 + $c1}] [expr {$y0 - $a2}] [expr {$x0 + $c2}] [expr {$y0 - $a1}]]}
    }
}

proc normal {x1 y1 x2 y2} {
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# ==============================================================================
# Lines and coils
# ==============================================================================

# A line from x1 y1 to x2 y2 on one axis: TopMetal2 signal between two
# TopMetal2 grounds, floating TopMetal1 strips across signal and gaps, and a
# TopMetal1 rail under the outer part of each ground, stitched up to it.
# The ground is the plane's. back lists how far the rails and the strips
# stay back from the start and the end: the rail on the left of the
# direction of travel, the one on the right, and the strips; a leaf's
# TopMetal1, an opening of the plane or another line's strips stop them
# too.
proc line {name x1 y1 x2 y2 back {signal 1}} {
    global half_signal edge_gap edge_ground
    if {$x1 != $x2 && $y1 != $y2} {fail "$name is not on one axis"}
    set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
    if {$x1 == $x2} {set direction [expr {$y2 > $y1 ? "n" : "s"}]} else {set direction [expr {$x2 > $x1 ? "e" : "w"}]}
    puts [format "beglna.tcl: line %s len=%.2f" $name $length]
    lappend ::lines [list $name $direction $x1 $y1 $length {*}$back]
    opening {*}[normal {*}[frame $direction $x1 $y1 0 -$edge_gap $length $edge_gap]]
    if {$signal} {later m7 {*}[frame $direction $x1 $y1 0 -$half_signal $length $half_signal]}
    lassign $back left1 left2 right1 right2
    lappend ::keeps [normal {*}[frame $direction $x1 $y1 [expr {min($left1, $right1)}] -$edge_ground \
        [expr {$length - min($left2, $right2)}] $edge_ground]]
}

# At a junction the through line keeps its strips up to the junction's own
# metal, and the branch's rails and strips stay clear of the through line's.
set end       {4.0 4.0 4.0 4.0 4.0 4.0}
set branch    [expr {$rail_in + 0.5}]
set junction  $half_signal

# ==============================================================================
# Input
# ==============================================================================

# b1 leaves the core on Metal1 under an e1 plate and climbs to TopMetal2 at
# the head of Ls, which runs down to the junction na; Lp runs right under
# the core, and Cin, a wide signal from na down to ti, has its ground as far
# from its plates as a line's ground from its signal.
opening [expr {$x_in - $edge_gap}] $y_b1 [expr {$x_in + $edge_gap}] $core_y1
line Ls $x_in $y_b1 $x_in $y_na [list 4.0 $branch 4.0 4.0 4.0 $junction]
line Lp $x_in $y_na $x_nb $y_na [list $branch 4.0 4.0 4.0 $branch 4.0]
foreach island $islands(lna_input) {
    lassign [moved lna_input $island] a b c d
    if {$a <= $x_in && $c >= $x_in && $b <= $y_na && $d >= $y_na} {
        set half_cin [expr {max($x_in - $a, $c - $x_in)}]
    }
}
opening [expr {$x_in - $half_cin - $edge_gap + $half_signal}] $y_ti [expr {$x_in + $half_cin + $edge_gap - $half_signal}] $y_na
line tli1 $x_in $y_ti $x_in [expr {$y_ti - $length(tli1)}] $end

# ==============================================================================
# Output
# ==============================================================================

# The ground runs over the top of the cascode from y_plate1, down onto gb2
# between the halves of Cb2; tlo1 and the c2r feed below it open it above
# y_plate2.
set y_plate1 [expr {$y_gb2 - 3.0}]
set y_plate2 [expr {$y_c2 - 1.0}]
line tlo1 $x_out $y_c2r $x_out $y_no [list 4.0 $branch 4.0 4.0 4.0 $junction]
opening [expr {$x_out - $edge_gap}] $y_plate2 [expr {$x_out + $edge_gap}] $y_c2r
line Lo $x_out $y_no $x_cold $y_no [list $branch 4.0 $branch 4.0 $branch 4.0]
set clear_lo [expr {$branch - ($y_to - $y_no)}]
line tlo2 $x_out $y_to $x_out [expr {$y_to + $length(tlo2)}] [list $clear_lo 4.0 $clear_lo 4.0 4.0 4.0]
line tvdd $x_supply $y_no [expr {$x_supply - $length(tvdd)}] $y_no $end

# ==============================================================================
# Pads
# ==============================================================================

# RF pads ground-signal-ground; the supply pad alone at the end of its line.
# No TopVia2 may sit under a pad (Pad.kR), so the grounds' stitches stop
# short of them.
proc pad_at {name x y} {
    global pad glass_in
    set half [expr {$pad / 2.0}]
    later m7 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    later glass [expr {$x - $half + $glass_in}] [expr {$y - $half + $glass_in}] [expr {$x + $half - $glass_in}] [expr {$y + $half - $glass_in}]
    lappend ::pads [list $name $x $y]
}
set pads {}

foreach {name x y} [list rfin $x_in $y_rfin rfout $x_out $y_rfout] {
    pad_at $name $x $y
    pad_at vss [expr {$x - $pad_pitch}] $y
    pad_at vss [expr {$x + $pad_pitch}] $y
    set reach [expr {$pad / 2.0 + $edge_gap - $half_signal}]
    opening [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
}
pad_at vdd $x_vdd $y_no
set reach [expr {$pad / 2.0 + $edge_gap - $half_signal}]
opening [expr {$x_vdd - $reach}] [expr {$y_no - $reach}] [expr {$x_vdd + $reach}] [expr {$y_no + $reach}]

# DC pads beside the core's pin end, each fed on TopMetal2 from its lower
# edge to a stack outside the passivation opening
set dc_pads [list lp [expr {-$pad_pitch + 45.0}] iref 45.0 en [expr {$pad_pitch + 45.0}]]
foreach {name y} $dc_pads {
    pad_at $name $x_dc $y
    set half [expr {$pad / 2.0}]
    later m7 [expr {$x_dc - $half - 12.0}] [expr {$y - 3.0}] [expr {$x_dc - $half + 1.0}] [expr {$y + 3.0}]
    opening [expr {$x_dc - $half - 12.0 - $dc_gap}] [expr {$y - $half - $dc_gap}] [expr {$x_dc + $half + $dc_gap}] [expr {$y + $half + $dc_gap}]
    set dc_stack($name) [list [expr {$x_dc - $half - 10.0}] $y]
}

# ==============================================================================
# Ground plane
# ==============================================================================

set outline [list \
    [expr {$x_vdd - $pad / 2.0 - 10.0}] [expr {$y_rfin - $pad / 2.0 - 10.0}] \
    [expr {$x_dc + $pad / 2.0 + 10.0}]  [expr {$y_rfout + $pad / 2.0 + 10.0}]]
rect m7 {*}$outline

# the core, but for the ground over the top of its cascode
set x_cascode [expr {$x_out + $edge_ground}]
clear m7 $core_x1 $core_y1 $core_x2 $y_plate1
clear m7 $x_cascode $y_plate1 $core_x2 $core_y2
foreach box $openings {clear m7 {*}$box}

# leaves' own signal metal, 5 um clear (TM2.bR)
foreach cell {lna_input lna_output lna_decap} {
    foreach box $signal($cell) {
        lassign [moved $cell $box] a b c d
        clear m7 [expr {$a - 5.0}] [expr {$b - 5.0}] [expr {$c + 5.0}] [expr {$d + 5.0}]
    }
}
foreach item $later {rect {*}$item}

# ==============================================================================
# Core's RF pins
# ==============================================================================

set half_b1 [expr {($b1_x2 - $b1_x1) / 2.0}]
rect m1 $b1_x1 [expr {$y_b1 + 2.0}] $b1_x2 [expr {$y_b1_pin + 0.1}]
stack_rect [expr {$x_in - 2.0}] [expr {$y_b1 - 2.0}] [expr {$x_in + 2.0}] [expr {$y_b1 + 2.0}] 1 7

# e1: a Metal3 plate along the whole emitter bar, stacked to the ground
# plane on both sides of Ls's signal and gaps
set y_e1 [expr {$y_b1 + 3.0}]
rect m3 $e1_x1 $y_e1 $e1_x2 $y_e1_pin
set e1_stacks [list [list $e1_x1 [expr {$x_in - $edge_gap - 2.0}]] [list [expr {$x_in + $edge_gap + 2.0}] $e1_x2]]
foreach span $e1_stacks {
    lassign $span a c
    stack_rect $a $y_e1 $c [expr {$core_y1 - 0.5}] 3 7
}
lassign [lindex $e1_stacks 0] a c
strap beglna.tcl e1_access [expr {$x_in - $c}] [expr {$core_y1 - $y_e1}] M3
strap beglna.tcl b1_access [expr {$core_y1 - $y_b1}] [expr {2 * $half_b1}] M1

# gb2: stacks wherever they clear the core's own metal
set gb2_sites $sites(lna_core,gb2)
if {[llength $gb2_sites] == 0} {fail "no room for gb2's stacks"}
set runs {}
set start [lindex $gb2_sites 0]
set last $start
foreach x [lrange $gb2_sites 1 end] {
    if {$x - $last > 0.3} {
        lappend runs [list $start $last]
        set start $x
    }
    set last $x
}
lappend runs [list $start $last]
set gb2_width 0.0
foreach run $runs {
    lassign $run a c
    if {$c - $a < 1.0} {continue}
    for {set x $a} {$x <= $c + 0.01} {set x [expr {$x + 1.0}]} {
        stack $x $y_gb2 1 5 0.4 0.4
    }
    rect m5 [expr {$a - 0.35}] [expr {$y_gb2 - 0.35}] [expr {$c + 0.35}] [expr {$y_gb2 + 0.35}]
    rect via5 $a [expr {$y_gb2 - 0.35}] $c [expr {$y_gb2 + 0.35}]
    rect m6 [expr {$a - 1.0}] [expr {$y_gb2 - 1.0}] [expr {$c + 1.0}] [expr {$y_gb2 + 1.0}]
    rect via6 [expr {$a - 1.0}] [expr {$y_gb2 - 1.0}] [expr {$c + 1.0}] [expr {$y_gb2 + 1.0}]
    set gb2_width [expr {$gb2_width + $c - $a + 2.0}]
}
if {$gb2_width < 4.0} {fail "no room for gb2's stacks"}
strap beglna.tcl gb2_access [expr {$y_plate2 - $y_gb2}] $gb2_width V1-TV2


# ==============================================================================
# Supply and bias wiring
# ==============================================================================

# Under the ground plane on Metal4 and Metal5. Each core pin's Metal4 track
# runs out to a column of its own right of the core, and up or down it on
# Metal5.
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {break}
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

set columns {vss 3.0 bias 6.0 lp 9.0 vdd 12.0 iref 15.0 en 18.0}
foreach {net offset} $columns {
    lassign [label_of lna_core $net] x y
    set x_col($net) [expr {$core_x2 + $offset}]
    set y_pin($net) $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x_col($net) + 0.35}] [expr {$y + 0.19}]
    if {$net ne "vss"} {stack $x_col($net) $y 4 5 0.5 0.38}
}
stack_rect [expr {$x_col(vss) - 1.0}] [expr {$y_pin(vss) - 1.0}] [expr {$x_col(vss) + 1.0}] [expr {$y_pin(vss) + 1.0}] 4 7

# bias: down and left to Rdb's tap on nb
wire m5 1.0 [list $x_col(bias) $y_pin(bias) $x_col(bias) $y_bias $x_bias $y_bias]

# lp, iref and en to their pads
foreach net {lp iref en} {
    lassign $dc_stack($net) x y
    wire m5 1.0 [list $x_col($net) $y_pin($net) $x_col($net) $y $x $y]
    stack $x $y 5 7 1.0 1.0
}

# vdd: one wire from Rdd's tap at nvdd, out of the decap's window on Metal5
# and along under Lo's lower ground, up the side of the core past Ro, and
# over the core to its pin; Metal4 and Metal5 together where it is long
set y_vdd_run [expr {$y_no - ($rail_in + $edge_ground) / 2.0}]
set x_vdd_out [expr {$x_cold + 12.0}]
set x_vdd_run [expr {$core_x1 - 4.0}]
set y_vdd_top [expr {$core_y2 + 2.5}]
wire m5 3.0 [list $x_nvdd $y_nvdd $x_vdd_out $y_nvdd $x_vdd_out $y_vdd_run]
set route [list $x_vdd_out $y_vdd_run $x_vdd_run $y_vdd_run $x_vdd_run $y_vdd_top $x_col(vdd) $y_vdd_top]
wire m5 4.0 $route
wire m4 4.0 $route
foreach {x y} $route {
    stack $x $y 4 5 3.0 3.0
}
wire m5 2.0 [list $x_col(vdd) $y_vdd_top $x_col(vdd) $y_pin(vdd)]
wire m5 2.0 [list $x_vdd_run $y_vdd_top $x_vdd_run $y_ro]
wire m5 2.0 [list $x_vdd_run $y_ro $x_ro $y_ro]

# Ro's supply end reaches nvdd only through this wire, which stands in
# series with Ro
strap beglna.tcl Ro_vdd_m5 [expr {$x_ro - $x_vdd_run + $y_ro - $y_vdd_top}] 2.0 M5
strap beglna.tcl Ro_vdd_m4m5 [expr {$y_vdd_top - $y_vdd_run + $x_vdd_run - $x_vdd_out}] 4.0 M4/M5
strap beglna.tcl Ro_vdd_tap [expr {$y_nvdd - $y_vdd_run + $x_vdd_out - $x_nvdd}] 3.0 M5

# ==============================================================================
# Rails and strips
# ==============================================================================

# TopMetal1 the rails and strips must keep clear of: the cells' own (a
# rail may touch their ground), the pads, and the rails and strips already
# drawn.
set obstacles {}
foreach cell $placed {
    foreach box $tm1($cell) {
        lappend obstacles [moved $cell $box]
    }
}
foreach item $pads {
    lassign $item - x y
    set half [expr {$pad / 2.0 + 2.0}]
    lappend obstacles [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] pad]
}

foreach box $openings {
    lappend obstacles [concat $box open]
}
foreach cell {lna_input lna_output lna_decap} {
    foreach box $signal($cell) {
        lassign [moved $cell $box] a b c d
        lappend obstacles [list [expr {$a - 5.0}] [expr {$b - 5.0}] [expr {$c + 5.0}] [expr {$d + 5.0}] open]
    }
}

# A rail may run over the cells' ground but not into an opening of the
# plane; a strip runs under the openings but clear of all other TopMetal1.
proc blocked {box kind {space 1.64}} {
    lassign $box x1 y1 x2 y2
    foreach item $::obstacles {
        lassign $item a b c d what
        if {$kind eq "rail" && $what eq "vss"} {continue}
        if {$kind eq "strip" && $what eq "open"} {continue}
        if {$kind eq "stitch" && $what ni {vss open pad}} {continue}
        if {$x2 + $space <= $a + 0.001 || $x1 - $space >= $c - 0.001 || $y2 + $space <= $b + 0.001 || $y1 - $space >= $d - 0.001} {continue}
        return 1
    }
    return 0
}

# rails first, cut into pieces around what they must not touch
foreach item $lines {
    lassign $item name direction x0 y0 extent left1 left2 right1 right2
    foreach side {1 -1} {
        set back1 [expr {$side > 0 ? $left1 : $right1}]
        set back2 [expr {$side > 0 ? $left2 : $right2}]
        set pieces {}
        set start ""
        for {set a $back1} {$a <= $extent - $back2 - 1.0} {set a [expr {$a + 1.0}]} {
            set box [normal {*}[frame $direction $x0 $y0 $a [expr {$side * $rail_in}] [expr {$a + 1.0}] [expr {$side * $edge_ground}]]]
            if {[blocked $box rail]} {
                if {$start ne ""} {lappend pieces [list $start $a]; set start ""}
            } elseif {$start eq ""} {
                set start $a
            }
        }
        if {$start ne ""} {lappend pieces [list $start [expr {$extent - $back2}]]}
        foreach piece $pieces {
            lassign $piece a c
            if {$c - $a < 4.0} {continue}
            set box [normal {*}[frame $direction $x0 $y0 $a [expr {$side * $rail_in}] $c [expr {$side * $edge_ground}]]]
            rect m6 {*}$box
            lappend rails [concat $box rail]
            set middle [expr {$side * ($rail_in + $edge_ground) / 2.0}]
            for {set v [expr {$a + 2.0}]} {$v <= $c - 2.0} {set v [expr {$v + $via_pitch}]} {
                set stitch [normal {*}[frame $direction $x0 $y0 [expr {$v - 1.0}] [expr {$middle - 1.0}] [expr {$v + 1.0}] [expr {$middle + 1.0}]]]
                if {![blocked $stitch stitch 2.0]} {rect via6 {*}$stitch}
            }
            set count [expr {int(floor(($c - $a - 2.0 + $slit_pitch - $slit_length) / $slit_pitch))}]
            if {$count > 1} {
                set step [expr {($c - $a - 2.0 - $slit_length) / ($count - 1)}]
            } else {
                set step 0.0
            }
            set inner [expr {$side * $slit_in}]
            set outer [expr {$side * ($slit_in + $slit_width)}]
            for {set i 0} {$i < $count} {incr i} {
                set v [expr {$a + 1.0 + $i * $step}]
                lappend slits [normal {*}[frame $direction $x0 $y0 $v $inner [expr {$v + $slit_length}] $outer]]
            }
        }
    }
}
set obstacles [concat $obstacles $rails]

# strips, each dropped where it would come near other TopMetal1
foreach item $lines {
    lassign $item name direction x0 y0 extent - - - - back1 back2
    set count 0
    for {set a [expr {$back1 + 2.0}]} {$a + $strip <= $extent - $back2 - 2.0} {set a [expr {$a + $strip_pitch}]} {
        set box [normal {*}[frame $direction $x0 $y0 $a -$strip_reach [expr {$a + $strip}] $strip_reach]]
        if {[blocked $box strip]} {continue}
        rect m6 {*}$box
        lappend strips [concat $box strip]
        incr count
    }
    set obstacles [concat $obstacles [lrange $strips end-[expr {$count - 1}] end]]
}

# ==============================================================================
# Ports and output
# ==============================================================================

paint_contacts
foreach item $pads {
    lassign $item name x y
    if {$name eq "vss" && [info exists labelled(vss)]} {continue}
    label_at $name m7 $x $y
    set labelled($name) 1
}
set index 1
foreach net {rfin rfout vdd vss iref en lp} {
    box values 0 0 0 0
    if {[catch {findlabel $net}]} {fail "port $net has no label"}
    port make $index
    incr index
}

# slits and the stretches where the fill's slits stay out, for slits.py
set file [open $build/beglna_slits.txt w]
puts $file "# written by layout/beglna.tcl: ground slits along the lines, and the lines' own stretches"
foreach box $slits {puts $file "slit m7 [join $box]"}
foreach box $keeps {puts $file "keep [join $box]"}
close $file

select top cell
puts "beglna.tcl: cell [box values] (um)"
gds write $build/beglna_macro_magic.gds
lef write $lef -hide
quit -noprompt
