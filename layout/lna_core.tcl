# ------------------------------------------------------------------------------
# lna_core.tcl   Magic drawing of the LNA core
# ------------------------------------------------------------------------------

# ==============================================================================
# Device sizes
# ==============================================================================

# One row a device of ip/lna_core.spice, with its nodes in the netlist's
# order. w and l in um; n is Nx of an npn13G2 and ng of a MOS device (w is the
# total width). The cascode, both references, Cb2 and the Q2 base rsils are
# placed by name below; every other device is drawn in the bias row in this
# order, and every other cap_cmim over it.

set devices {
    {Q1a    npn13G2      {c1 b1 e1}            -      -      2}
    {Q1b    npn13G2      {c1 b1 e1}            -      -      2}
    {Q1c    npn13G2      {c1 b1 e1}            -      -      2}
    {Q1d    npn13G2      {c1 b1 e1}            -      -      2}
    {Q1e    npn13G2      {c1 b1 e1}            -      -      2}
    {Q1f    npn13G2      {c1 b1 e1}            -      -      2}
    {Q1g    npn13G2      {c1 b1 e1}            -      -      2}
    {Q1h    npn13G2      {c1 b1 e1}            -      -      2}
    {Q2a    npn13G2      {c2 b2a c1}           -      -      2}
    {Q2b    npn13G2      {c2 b2a c1}           -      -      2}
    {Q2c    npn13G2      {c2 b2a c1}           -      -      2}
    {Q2d    npn13G2      {c2 b2a c1}           -      -      2}
    {Q2e    npn13G2      {c2 b2b c1}           -      -      2}
    {Q2f    npn13G2      {c2 b2b c1}           -      -      2}
    {Q2g    npn13G2      {c2 b2b c1}           -      -      2}
    {Q2h    npn13G2      {c2 b2b c1}           -      -      2}
    {Rb2a   rsil         {vb2 b2a}             2      1.5    -}
    {Rb2b   rsil         {vb2 b2b}             2      1.5    -}
    {Cb2a   cap_cmim     {vb2 gb2}             10.8   10.8   -}
    {Cb2b   cap_cmim     {vb2 gb2}             10.8   10.8   -}
    {Qref   npn13G2      {cref bref eref}      -      -      1}
    {Qref2  npn13G2      {cref bref2 vss}      -      -      1}
    {Rbl    rppd         {c1 vss}              0.5    142    -}
    {Rs     rppd         {vdiv vb2}            0.5    0.5    -}
    {Rc     rppd         {hb cref}             1      10.8   -}
    {Re1    rsil         {eref vss}            2      10     -}
    {Rbref  rppd         {hel bref}            0.5    7.7    -}
    {Rbref2 rppd         {hl2 bref2}           0.5    7.7    -}
    {Rb1    rppd         {hel bias}            4      3.8    -}
    {MNl    sg13_hv_nmos {hel lpon hl2 vss}    10     0.45   2}
    {MNc7   sg13_hv_nmos {bref2 lpoff vss vss} 1      1      1}
    {MNl1   sg13_hv_nmos {lpoff lp vss vss}    1      0.45   1}
    {MPl1   sg13_hv_pmos {lpoff lp vdd vdd}    2      0.45   1}
    {MNl2   sg13_hv_nmos {lpon lpoff vss vss}  1      0.45   1}
    {MPl2   sg13_hv_pmos {lpon lpoff vdd vdd}  2      0.45   1}
    {Qh     npn13G2      {hc hb hel}           -      -      8}
    {Rh     rppd         {hel vss}             0.5    11.3   -}
    {MPh    sg13_hv_pmos {htop bgate vdd vdd}  10     0.45   1}
    {Rhc    rppd         {htop hc}             0.5    5.5    -}
    {MNc5   sg13_hv_nmos {hc boff vss vss}     4      0.45   1}
    {MNc6   sg13_hv_nmos {hc bgate vss vss}    4      0.45   1}
    {MPr    sg13_hv_pmos {hb bgate iref iref}  100    0.45   10}
    {MNc3   sg13_hv_nmos {hb boff vss vss}     4      0.45   1}
    {MNc4   sg13_hv_nmos {hb bgate vss vss}    4      0.45   1}
    {MNc1   sg13_hv_nmos {bias boff vss vss}   10     0.45   2}
    {MPd    sg13_hv_pmos {dtop voff vdd vdd}   80     0.45   8}
    {R1     rppd         {dtop vdiv}           0.5    2.3    -}
    {R2     rppd         {vdiv dd1}            0.5    2.1    -}
    {Qd1    npn13G2      {dd1 db1 dd2}         -      -      8}
    {Rbd1   rppd         {dd1 db1}             0.5    29     -}
    {Qd2    npn13G2      {dd2 db2 vss}         -      -      8}
    {Rbd2   rppd         {dd2 db2}             0.5    29     -}
    {MNc2   sg13_hv_nmos {vdiv voff vss vss}   1      1      1}
    {Cd     cap_cmim     {vdiv vss}            50     50     -}
    {Chb    cap_cmim     {hb vss}              25.8   25.8   -}
    {Chc    cap_cmim     {hc vss}              20     20     -}
    {MN1    sg13_hv_nmos {enb en vss vss}      2      0.45   1}
    {MP1    sg13_hv_pmos {enb en vdd vdd}      4      0.45   1}
    {MPa    sg13_hv_pmos {ra enb vdd vdd}      2      0.45   1}
    {Ra     rppd         {ra bon}              0.5    42     -}
    {MNa    sg13_hv_nmos {bon enb vss vss}     4      0.45   1}
    {Ca     cap_cmim     {bon vss}             25.8   25.8   -}
    {MNb1   sg13_hv_nmos {bs1 bon vss vss}     1      0.45   1}
    {MPb1   sg13_hv_pmos {bs1 bon vdd vdd}     2      0.45   1}
    {MNb2   sg13_hv_nmos {bs2 bs1 vss vss}     1      0.45   1}
    {MPb2   sg13_hv_pmos {bs2 bs1 vdd vdd}     2      0.45   1}
    {MNb    sg13_hv_nmos {boff bs2 vss vss}    2      0.45   1}
    {MPb    sg13_hv_pmos {boff bs2 vdd vdd}    4      0.45   1}
    {MNb4   sg13_hv_nmos {bs4 boff vss vss}    1      0.45   1}
    {MPb4   sg13_hv_pmos {bs4 boff vdd vdd}    2      0.45   1}
    {MNb5   sg13_hv_nmos {bgate bs4 vss vss}   1      4      1}
    {MPb5   sg13_hv_pmos {bgate bs4 vdd vdd}   4      0.45   1}
    {MPv    sg13_hv_pmos {von enb vdd vdd}     4      0.45   1}
    {MNv    sg13_hv_nmos {rv enb vss vss}      2      0.45   1}
    {Rv     rppd         {von rv}              0.5    27     -}
    {Cv     cap_cmim     {von vss}             18.3   18.3   -}
    {MNw1   sg13_hv_nmos {vs1 von vss vss}     1      0.45   1}
    {MPw1   sg13_hv_pmos {vs1 von vdd vdd}     2      0.45   1}
    {MNw2   sg13_hv_nmos {vs2 vs1 vss vss}     1      0.45   1}
    {MPw2   sg13_hv_pmos {vs2 vs1 vdd vdd}     2      0.45   1}
    {MNw    sg13_hv_nmos {voff vs2 vss vss}    2      0.45   1}
    {MPw    sg13_hv_pmos {voff vs2 vdd vdd}    4      0.45   1}
}

# ports in the order of the .subckt line; the RF ones are drawn at the edge of
# the cascode, the rest at the right-hand end of their tracks
set ports {b1 e1 c2 gb2 bias vdd vss iref en lp}

# ==============================================================================
# RF straps as drawn
# ==============================================================================

# Magic extracts no inductance and no wire resistance here, so these straps
# are modelled outside the core from the lengths below (um, with the sizes
# above). The script prints the same figures from the drawing as it runs.
# Every Q1 and Q2 instance has its own path, and the two Cb2 loops run in
# parallel; in each, the rsil feeds an inner and an outer instance on
# either side.
#
#   strap  metal  length  width  path
#   b1     M1       2.44   2.4   base strip to the bus, two 1.2 um fingers an instance
#   b1     M1       8.23   1.9   bus, nearest instance (Q1d, Q1e) to the exit
#   b1     M1      38.48   1.9   bus, farthest instance (Q1a, Q1h) to the exit
#   b1     M1       4.80   4.0   exit, bus to the bottom edge under Qref
#   e1     M3       8.49   3.7   each emitter bar centre straight down to the bottom edge
#   c2     M1/M2    3.22   3.7   each collector strip up to the plate
#   c2     M2       8.23   2.2   plate, nearest instance (Q2d, Q2e) to the exit
#   c2     M2      38.48   2.2   plate, farthest instance (Q2a, Q2h) to the exit
#   c2     M3      15.20   2.8   exit, plate to the top edge over Qref
#   Cb2    M1       5.98   1.44  base bus, inner instance to its rsil
#   Cb2    M1      15.13   1.44  base bus, outer instance to its rsil
#   Cb2    poly     1.90   2.0   rsil, lower to upper contact
#   Cb2    TM1      5.50   1.72  upper contact (via stack) to the top plate's lower edge
#   Cb2    M5       1.30  12.0   bottom plate's lower edge to its via stacks
#   Cb2    V1-V4     -     8 x 0.4  via stacks, Metal5 down to the Metal1 gb2 bar

# ==============================================================================
# Set-up
# ==============================================================================

set root   [file dirname [file dirname [file normalize [info script]]]]
set output [expr {[info exists ::env(LNA_CORE_GDS)] ? $::env(LNA_CORE_GDS) : "$root/build/gds/lna_core_magic.gds"}]
set kitnpn [expr {[info exists ::env(LNA_CORE_NPN)] ? $::env(LNA_CORE_NPN) : "$root/build/gds/npn13G2_kit.gds"}]

drc off
units microns
snap internal

# The kit's npn13G2 cells keep their own layers only when read as read-only.
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $kitnpn

cellname create lna_core
load lna_core

proc fail {message} {
    puts stderr "lna_core.tcl: $message"
    exit 1
}

proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc device {name} {
    foreach row $::devices {
        if {[lindex $row 0] eq $name} {return $row}
    }
    fail "no device $name in the size table"
}

# ==============================================================================
# Painting
# ==============================================================================

# Painting metal over a contact would erase it, so every contact is painted
# last, in the order drawn.
set contacts {}

proc rect {layer x1 y1 x2 y2} {
    set area [list [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]]
    if {[string match via* $layer]} {
        lappend ::contacts [list $layer $area]
        return
    }
    box values {*}$area
    paint $layer
}

proc paint_contacts {} {
    foreach item $::contacts {
        lassign $item layer area
        box values {*}$area
        paint $layer
    }
}

proc patch {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# square via stack between two metals (1 to 6), one pad size a level
set metals {- m1 m2 m3 m4 m5 m6 m7}
set cuts   {- via1 via2 via3 via4 via5 via6}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            patch via5 $x $y 0.62 0.62
            patch m6 $x $y 1.64 1.64
        } else {
            patch [lindex $::cuts $level] $x $y 0.4 0.4
        }
    }
}

proc label_at {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}

# ==============================================================================
# Placing
# ==============================================================================

# kit generators: drawn at the origin first, so that the child's labels can
# be read before the instance is moved to x y (its lower-left corner)
proc generate {name generator params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$params
    set cell [instance list celldef $name]
    load $cell
    select top cell
    set ::own($name) [box values]
    set index [port first]
    while {$index >= 0} {
        set label [port $index name]
        box values 0 0 0 0
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        set ::labels($name,$label) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        set index [port $index next]
    }
    load lna_core
    set ::cellof($name) $cell
}

proc place {name x y} {
    select cell $name
    move to [g $x] [g $y]
    select clear
    lassign $::own($name) x1 y1 x2 y2
    set ::offset($name) [list [expr {[g $x] - $x1}] [expr {[g $y] - $y1}]]
    set ::size($name)   [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# a label's place in the child's own coordinates
proc child_pin {name label} {
    if {![info exists ::labels($name,$label)]} {fail "$name has no label $label"}
    return $::labels($name,$label)
}

# the same in the top cell, once placed
proc pin {name label} {
    lassign [child_pin $name $label] x y
    lassign $::offset($name) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# npn13G2 from the kit's cells, origin at the first emitter
set npn_width  1.85
set npn_left   3.35
set npn_bottom 3.33
set npn_top    3.78

proc npn {name x y} {
    set count [lindex [device $name] 5]
    set cell [expr {$count == 1 ? "npn13G2" : "npn13G2_nx$count"}]
    if {[cellname list exists $cell] == 0} {fail "no kit cell $cell for $name"}
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell child 0 0
    identify $name
    select clear
    set ::origin($name) [list [g $x] [g $y]]
    return [expr {($count - 1) * $::npn_width}]
}

# terminals of an npn13G2 in the top cell: collector and base strips on M1,
# emitter bar on M2, as x1 y1 x2 y2
proc npn_strip {name which} {
    lassign $::origin($name) x y
    set span [expr {([lindex [device $name] 5] - 1) * $::npn_width}]
    switch $which {
        c {return [list [expr {$x - 0.925}] [expr {$y + 1.02}]  [expr {$x + $span + 0.925}] [expr {$y + 1.46}]]}
        b {return [list [expr {$x - 0.975}] [expr {$y - 1.26}]  [expr {$x + $span + 0.975}] [expr {$y - 1.02}]]}
        e {return [list [expr {$x - 0.925}] [expr {$y - 0.785}] [expr {$x + $span + 0.925}] [expr {$y + 0.77}]]}
    }
}

# ==============================================================================
# Channel router
# ==============================================================================

# Every pin of the bias row and of the caps is taken straight up to a track
# of its net: pins below on Metal3, caps and RF feeds on Metal5. Tracks run
# on Metal4, one a net.
set stubs {}

proc stub {net x y layer} {
    lappend ::stubs [list $net [g $x] [g $y] $layer]
}

# ==============================================================================
# Cascode
# ==============================================================================

# Q1a to Q1d, Qref and Q1e to Q1h in one row, each Q2 straight above its Q1
# and Qref2 above Qref, in the gap between the Q2 groups. Each Q2 group is
# split into pairs by its base rsil, and its half of Cb2 sits above that
# rsil, so the four bases reach the plate from both sides.
set q1_names {Q1a Q1b Q1c Q1d Q1e Q1f Q1g Q1h}
set groups   {{Q2a Q2b Q2c Q2d Rb2a Cb2a} {Q2e Q2f Q2g Q2h Rb2b Cb2b}}
lassign [device Cb2a] - - - cb2_w cb2_l
lassign [device Rb2a] - - - rsil_w rsil_l
set span_q   [expr {([lindex [device Q1a] 5] - 1) * $npn_width}]
set cell_q   [expr {2 * $npn_left + $span_q}]
set cell_ref [expr {2 * $npn_left}]
set space_q  0.6
set gap_rsil [expr {$rsil_w + 1.4}]
set margin   1.0
set y_q1     8.5
set y_q2     [expr {$y_q1 + $npn_top + $npn_bottom + 0.6}]

# left edges of the row, with the rsil gaps between the pairs
set x $margin
foreach {name after} {Q1a 0 Q1b 1 Q1c 0 Q1d 0 Qref 0 Q1e 0 Q1f 1 Q1g 0 Q1h 0} {
    set width [expr {$name eq "Qref" ? $cell_ref : $cell_q}]
    set x_origin($name) [expr {$x + $npn_left}]
    set x [expr {$x + $width + $space_q}]
    if {$after} {
        lappend x_gaps [expr {$x - $space_q + $gap_rsil / 2.0}]
        set x [expr {$x - $space_q + $gap_rsil}]
    }
}
set x_cascode_right [expr {$x - $space_q}]
set x_center $x_origin(Qref)

foreach name $q1_names upper {Q2a Q2b Q2c Q2d Q2e Q2f Q2g Q2h} {
    npn $name  $x_origin($name) $y_q1
    npn $upper $x_origin($name) $y_q2
}
npn Qref $x_center $y_q1
npn Qref2 $x_center $y_q2

# c1: each Q1 collector strip carries a Metal2 bar, tied by two fingers to
# the Q2 emitter bar above it; fingers rather than a plate keep c1 small.
# One Metal2 bar joins all eight just above the collector strips.
set fingers 2
set finger_width 1.2
foreach lower $q1_names upper {Q2a Q2b Q2c Q2d Q2e Q2f Q2g Q2h} {
    lassign [npn_strip $lower c] x1 y1 x2 y2
    rect via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.075}] [expr {$x2 - 0.05}] [expr {$y2 - 0.075}]
    rect m2 $x1 [expr {$y1 + 0.075}] $x2 [expr {$y2 - 0.075}]
    lassign [npn_strip $upper e] u1 v1 u2 v2
    set pitch [expr {($x2 - $x1) / $fingers}]
    for {set k 0} {$k < $fingers} {incr k} {
        set xf [expr {$x1 + ($k + 0.5) * $pitch}]
        rect m2 [expr {$xf - $finger_width / 2.0}] [expr {$y1 + 0.075}] [expr {$xf + $finger_width / 2.0}] [expr {$v1 + 0.2}]
        set finger_x($lower,$k) $xf
    }
}
lassign [npn_strip Q1a c] - y_c1
set y_join [expr {$y_c1 + 1.0}]
set last [expr {$fingers - 1}]
rect m2 [expr {$finger_x(Q1a,0) - $finger_width / 2.0}] $y_join [expr {$finger_x(Q1h,$last) + $finger_width / 2.0}] [expr {$y_join + 0.6}]
label_at c1 m2 $finger_x(Q1a,0) [expr {$y_q1 + 4.5}]

# e1: emitter bars up to Metal3 and straight down to the bottom edge
foreach name $q1_names {
    lassign [npn_strip $name e] x1 y1 x2 y2
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect m3 $x1 0 $x2 $y2
}
lassign [npn_strip Q1a e] e1_left
lassign [npn_strip Q1h e] - - e1_right
rect m3 $e1_left 0 $e1_right 1.0
label_at e1 m3 $x_origin(Q1a) 0.5

# b1: two Metal1 fingers from each base strip down to a Metal1 bus under the
# row, which leaves at the bottom edge under Qref. Fingers and Metal1 keep
# the overlap with e1's bars small.
set y_b1 [list [expr {$y_q1 - 5.6}] [expr {$y_q1 - 3.7}]]
foreach name $q1_names {
    lassign [npn_strip $name b] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1) / 2.0}]
    for {set k 0} {$k < 2} {incr k} {
        set xf [expr {$x1 + ($k + 0.5) * $pitch}]
        rect m1 [expr {$xf - 0.6}] [lindex $y_b1 1] [expr {$xf + 0.6}] $y2
    }
}
lassign [npn_strip Q1a b] b1_left
lassign [npn_strip Q1h b] - - b1_right
set b1_exit 2.0
rect m1 $b1_left [lindex $y_b1 0] $b1_right [lindex $y_b1 1]
rect m1 [expr {$x_center - $b1_exit}] 0 [expr {$x_center + $b1_exit}] [lindex $y_b1 1]
label_at b1 m1 $x_center 0.2

# c2: collector strips up on Metal1 to one Metal2 plate over all eight, and
# from the plate's middle a Metal3 bar up to the top edge
set c2_exit 1.4
foreach name {Q2a Q2b Q2c Q2d Q2e Q2f Q2g Q2h} {
    lassign [npn_strip $name c] x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 [expr {$y2 + 1.6}]
    rect via1 [expr {$x1 + 0.05}] [expr {$y2 + 0.85}] [expr {$x2 - 0.05}] [expr {$y2 + 1.55}]
}
lassign [npn_strip Q2a c] c2_left - - y_c2
lassign [npn_strip Q2h c] - - c2_right
set y_c2_plate [list [expr {$y_c2 + 0.8}] [expr {$y_c2 + 3.0}]]
rect m2 $c2_left [lindex $y_c2_plate 0] $c2_right [lindex $y_c2_plate 1]
rect via2 [expr {$x_center - $c2_exit + 0.05}] [expr {[lindex $y_c2_plate 0] + 0.05}] [expr {$x_center + $c2_exit - 0.05}] [expr {[lindex $y_c2_plate 1] - 0.05}]

# Q2 bases: each group's strips widened downwards into one Metal1 bus,
# which crosses its rsil gap over the rsil's lower contact. The rsil's upper
# contact climbs to TopMetal1, which runs straight up onto Cb2's top plate.
# The bottom plate reaches down past its cell to a row of via stacks onto a
# Metal1 bar, gb2, that joins both halves above the Q2 row.
set y_stack   [expr {[lindex $y_c2_plate 1] + 0.5}]
set y_cap     [expr {$y_stack + 0.5}]
set cap_half  [expr {$cb2_w / 2.0 + 0.6}]
set stack_dx  {-5.0 -3.8 -2.6 -1.4 1.4 2.6 3.8 5.0}
foreach group $groups x_gap $x_gaps {
    lassign $group qa qb qc qd rsil cap
    lassign [npn_strip $qa b] x1 y1
    lassign [npn_strip $qd b] - - x2 y2
    set y_base [expr {($y1 + $y2) / 2.0}]
    rect m1 $x1 [expr {$y1 - 1.2}] $x2 $y2
    generate $rsil rsil [list w $rsil_w l $rsil_l bar 0 guard 0]
    lassign [child_pin $rsil R2] px py
    lassign $::own($rsil) ox oy
    place $rsil [expr {$x_gap - ($px - $ox)}] [expr {$y_base - ($py - $oy)}]
    lassign [pin $rsil R1] tx ty
    stack $tx $ty 2 6
    set rsil_top($rsil) [list $tx $ty]

    generate $cap cap_cmim [list w $cb2_w l $cb2_l]
    place $cap [expr {$x_gap - $cap_half}] $y_cap
    set plate_bottom [expr {$y_cap + 0.8}]
    rect m6 [expr {$tx - 0.86}] [expr {$ty - 0.86}] [expr {$tx + 0.86}] [expr {$plate_bottom + 1.0}]

    rect m5 [expr {$x_gap - $cap_half}] [expr {$y_stack - 0.4}] [expr {$x_gap + $cap_half}] [expr {$y_cap + 0.3}]
    foreach dx $stack_dx {
        stack [expr {$x_gap + $dx}] $y_stack 1 5
    }
}
lassign $x_gaps x_gap_a x_gap_b
rect m1 [expr {$x_gap_a - $cap_half}] [expr {$y_stack - 0.3}] [expr {$x_gap_b + $cap_half}] [expr {$y_stack + 0.3}]
label_at gb2 m1 $x_center $y_stack
set y_top [expr {$y_cap + 2 * $cap_half}]
rect m3 [expr {$x_center - $c2_exit}] [lindex $y_c2_plate 0] [expr {$x_center + $c2_exit}] $y_top
label_at c2 m3 $x_center [expr {$y_top - 0.2}]

# Qref: collector (cref) and base (bref) step out to its right on Metal1 and
# leave on Metal4 over Q1e to Q1h, as the emitter does to VSS
lassign [npn_strip Qref c] x1 y1 x2 y2
set x_ref [expr {$x2 + 0.7}]
set y_cref [expr {($y1 + $y2) / 2.0}]
rect m1 [expr {$x2 - 0.2}] $y1 [expr {$x_ref + 0.2}] $y2
patch via1 $x_ref $y_cref 0.4 0.4
stack $x_ref $y_cref 2 4
label_at cref m1 [expr {$x2 + 0.2}] $y_cref
lassign [npn_strip Qref b] x1 y1 x2 y2
set y_bref [expr {($y1 + $y2) / 2.0}]
rect m1 [expr {$x2 - 0.2}] $y1 [expr {$x_ref + 0.2}] $y2
stack $x_ref $y_bref 1 4
stack $x_center $y_q1 2 4

# Qref2: collector and emitter drop to Qref's on Metal3, across the c1 join
# bar. The base (bref2) steps out to its left and leaves on Metal4 over Q2e
# to Q2h at the base's height. Run in the gap between the rows instead, it
# coupled more to the c1 fingers (1.1 against 0.9 fF).
lassign [npn_strip Qref2 c] x1 y1 x2 y2
set y_cref2 [expr {($y1 + $y2) / 2.0}]
rect m1 [expr {$x2 - 0.2}] $y1 [expr {$x_ref + 0.2}] $y2
stack $x_ref $y_cref2 1 3
rect m3 [expr {$x_ref - 0.2}] $y_cref [expr {$x_ref + 0.2}] $y_cref2
stack $x_center $y_q2 2 4
lassign [npn_strip Qref2 b] x1 y1 x2 y2
set x_bref2 [expr {$x1 - 0.7}]
set y_bref2 [expr {($y1 + $y2) / 2.0}]
rect m1 [expr {$x_bref2 - 0.2}] $y1 [expr {$x1 + 0.2}] $y2
stack $x_bref2 $y_bref2 1 4

# strap report, um: the table at the top is copied from it
proc strap {name metal length width what} {
    puts [format "lna_core.tcl: strap %-4s %-4s length %6.2f width %6.2f  %s" $name $metal $length $width $what]
}
proc centre_of {name which} {
    lassign [npn_strip $name $which] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$x2 - $x1}]]
}
lassign [npn_strip Q1a b] x1 y1 x2 y2
strap b1 M1 [expr {$y1 - [lindex $y_b1 1]}] 2.4 "base strip to bus, two fingers of 1.2 an instance"
lassign [centre_of Q1a b] xa
lassign [centre_of Q1d b] xd
strap b1 M1 [expr {$x_center - $xd}] [expr {[lindex $y_b1 1] - [lindex $y_b1 0]}] "bus, nearest instance (Q1d) to exit"
strap b1 M1 [expr {$x_center - $xa}] [expr {[lindex $y_b1 1] - [lindex $y_b1 0]}] "bus, farthest instance (Q1a) to exit"
strap b1 M1 [lindex $y_b1 1] [expr {2 * $b1_exit}] "exit to bottom edge"
lassign [centre_of Q1a e] - ye we
strap e1 M3 $ye $we "each emitter bar centre straight down to the bottom edge"
lassign [centre_of Q2a c] - yc wc
strap c2 M1/2 [expr {[lindex $y_c2_plate 1] - $yc}] $wc "each collector strip up to the plate"
lassign [centre_of Q2d c] xd
lassign [centre_of Q2a c] xa
strap c2 M2 [expr {$x_center - $xd}] 2.2 "plate, nearest instance (Q2d) to the exit"
strap c2 M2 [expr {$x_center - $xa}] 2.2 "plate, farthest instance (Q2a) to the exit"
strap c2 M3 [expr {$y_top - [lindex $y_c2_plate 0]}] [expr {2 * $c2_exit}] "exit, plate to the top edge"
lassign [centre_of Q2b b] xb yb
lassign [centre_of Q2a b] xa
strap Cb2 M1 [expr {$x_gap_a - $xb}] 1.44 "base bus, inner instance (Q2b, Q2c) to rsil"
strap Cb2 M1 [expr {$x_gap_a - $xa}] 1.44 "base bus, outer instance (Q2a, Q2d) to rsil"
lassign $rsil_top(Rb2a) tx ty
strap Cb2 poly [expr {$ty - $yb}] $rsil_w "rsil, lower to upper contact"
strap Cb2 TM1 [expr {$y_cap + 0.8 - $ty}] 1.72 "upper contact (via stack) to the top plate's lower edge"
strap Cb2 M5 [expr {$y_cap + 0.8 - $y_stack}] [expr {2 * $cap_half}] "bottom plate's lower edge to the via stacks"
puts [format "lna_core.tcl: strap Cb2  V1-4 %d via stacks of 0.4 a half, Metal5 down to the Metal1 gb2 bar" [llength $stack_dx]]

# ==============================================================================
# Feeds from the cascode to the tracks
# ==============================================================================

# Each leaves the cascode on its own layer and height, and climbs to a
# Metal5 column of its own right of Q1h. The vb2 feed starts at Rb2a's rsil
# and passes over Rb2b's on its way. bref2 is added last, so that the c1 and
# vb2 feeds keep their lengths.
set x_column [expr {$x_cascode_right + 1.5}]
set feeds [list \
    [list bref  4 $y_bref  $x_ref] \
    [list cref  4 $y_cref  $x_ref] \
    [list eref  4 $y_q1    $x_center] \
    [list c1    2 [expr {$y_join + 0.3}] [expr {$finger_x(Q1h,$last) - 0.5}]] \
    [list vb2   4 [lindex $rsil_top(Rb2a) 1] [lindex $rsil_top(Rb2a) 0]] \
    [list bref2 4 $y_bref2 $x_bref2] \
    [list vss   4 $y_q2    $x_center]]
foreach feed $feeds {
    lassign $feed net level y x_from
    set x_column [expr {$x_column + 1.2}]
    set layer [lindex $metals $level]
    set half [expr {$level == 4 ? 0.19 : 0.15}]
    rect $layer $x_from [expr {$y - $half}] [expr {$x_column + 0.19}] [expr {$y + $half}]
    stack $x_column $y $level 5
    stub $net $x_column $y m5
}
set x_row [expr {$x_column + 2.5}]

# ==============================================================================
# Bias row
# ==============================================================================

set rf_names {Q1a Q1b Q1c Q1d Q1e Q1f Q1g Q1h Q2a Q2b Q2c Q2d Q2e Q2f Q2g Q2h Rb2a Rb2b Cb2a Cb2b Qref Qref2}
set x $x_row
set y_row 0.0
set row_top 0.0
set gap_between 0.8

proc top_of {name} {
    lassign $::offset($name) dx dy
    return [expr {[lindex $::own($name) 3] + $dy}]
}

foreach row $devices {
    lassign $row name model nets w l n
    if {$name in $rf_names || $model eq "cap_cmim"} {continue}
    switch $model {
        npn13G2 {
            set x [expr {$x + 1.0}]
            set span [npn $name [expr {$x + $npn_left}] [expr {$y_row + $npn_bottom}]]
            lassign $nets collector base emitter
            lassign [npn_strip $name c] x1 y1 x2 y2
            stack [expr {$x2 - 0.6}] [expr {($y1 + $y2) / 2.0}] 1 3
            stub $collector [expr {$x2 - 0.6}] [expr {($y1 + $y2) / 2.0}] m3
            lassign [npn_strip $name e] x1 y1 x2 y2
            set x_e [expr {($x1 + $x2) / 2.0}]
            patch via2 $x_e [expr {($y1 + $y2) / 2.0}] 0.38 0.38
            stub $emitter $x_e [expr {($y1 + $y2) / 2.0}] m3
            lassign [npn_strip $name b] x1 y1 x2 y2
            rect m1 [expr {$x1 - 0.8}] $y1 [expr {$x1 + 0.2}] $y2
            stack [expr {$x1 - 0.6}] [expr {($y1 + $y2) / 2.0}] 1 3
            stub $base [expr {$x1 - 0.6}] [expr {($y1 + $y2) / 2.0}] m3
            set row_top [expr {max($row_top, $y_row + $npn_bottom + $npn_top)}]
            set x [expr {$x + $npn_left + $span + $npn_left + $gap_between}]
        }
        rppd -
        rsil {
            set count [expr {int(ceil($l / 30.0 - 1e-9))}]
            while {abs([g [expr {double($l) / $count}]] * $count - $l) > 1e-6} {incr count}
            set piece [g [expr {double($l) / $count}]]
            set pitch [expr {$w + 1.0}]
            set places {}
            for {set i 0} {$i < $count} {incr i} {
                set part ${name}_$i
                generate $part $model [list w $w l $piece bar 0 guard 0]
                place $part [expr {$x + $i * $pitch}] $y_row
                lappend places [list [pin $part R1] [pin $part R2]]
                set row_top [expr {max($row_top, [top_of $part])}]
            }
            # pieces in series: joined at the bottom after an even piece,
            # at the top after an odd one
            for {set i 0} {$i < $count - 1} {incr i} {
                set end [expr {$i % 2 == 0 ? 1 : 0}]
                lassign [lindex $places $i $end] xa ya
                lassign [lindex $places [expr {$i + 1}] $end] xb yb
                set yp [expr {$end == 1 ? $ya + 0.04 : $ya - 0.04}]
                rect m2 [expr {$xa - 0.18}] [expr {$yp - 0.15}] [expr {$xb + 0.18}] [expr {$yp + 0.15}]
            }
            lassign $nets first second
            lassign [lindex $places 0 0] xa ya
            patch via2 $xa [expr {$ya - 0.04}] 0.3 0.3
            rect m2 [expr {$xa - 0.18}] [expr {$ya - 0.2}] [expr {$xa + 0.18}] [expr {$ya + 0.45}]
            stub $first $xa [expr {$ya - 0.04}] m3
            if {$count % 2 == 0} {
                lassign [lindex $places end 0] xb yb
                patch via2 $xb [expr {$yb - 0.04}] 0.3 0.3
                rect m2 [expr {$xb - 0.18}] [expr {$yb - 0.2}] [expr {$xb + 0.18}] [expr {$yb + 0.45}]
                stub $second $xb [expr {$yb - 0.04}] m3
            } else {
                lassign [lindex $places end 1] xb yb
                set yp [expr {$yb + 0.04}]
                rect m2 [expr {$xb - 0.18}] [expr {$yp - 0.15}] [expr {$xb + 1.0}] [expr {$yp + 0.15}]
                patch via2 [expr {$xb + 0.9}] $yp 0.3 0.3
                stub $second [expr {$xb + 0.9}] $yp m3
            }
            set x [expr {$x + ($count - 1) * $pitch + $w + 1.0 + $gap_between}]
        }
        sg13_hv_nmos -
        sg13_hv_pmos {
            # The generator's joined gates break Metal2 spacing, so each
            # finger is a device of its own; LVS adds their widths.
            set width_each [g [expr {double($w) / $n}]]
            lassign $nets drain gate source bulk
            for {set i 0} {$i < $n} {incr i} {
                set part [expr {$n == 1 ? $name : "${name}_$i"}]
                set x [expr {$x + $gap_between}]
                generate $part $model [list w $width_each l $l nf 1 guard 1]
                place $part $x [expr {$y_row + 0.8}]
                lassign [pin $part D] xd yc
                lassign [pin $part S] xs
                # the gate contact sits between the strips, so the drain and
                # source step outwards on Metal3 first
                foreach {xp net side} [list $xd $drain -1 $xs $source 1] {
                    set xo [expr {$xp + $side * 0.4}]
                    patch via2 $xp $yc 0.3 0.3
                    rect m3 $xp [expr {$yc - 0.15}] [expr {$xo + $side * 0.1}] [expr {$yc + 0.15}]
                    stub $net $xo $yc m3
                }
                # gate pads are too small for Metal2's minimum area: both are
                # lengthened outwards, and the via sits clear of the strips
                lassign [pin $part G] xg yg
                set yg_low [expr {2 * $yc - $yg}]
                rect m2 [expr {$xg - 0.15}] [expr {$yg + 0.1}] [expr {$xg + 0.15}] [expr {$yg + 0.6}]
                rect m2 [expr {$xg - 0.15}] [expr {$yg_low - 0.6}] [expr {$xg + 0.15}] [expr {$yg_low - 0.1}]
                patch via2 $xg [expr {$yg + 0.45}] 0.3 0.3
                stub $gate $xg [expr {$yg + 0.45}] m3
                # bulk: from the guard ring's bottom side out to the left
                lassign [pin $part B] xb yb
                set x_left [expr {$x - 0.45}]
                set y_low [expr {$yb - 0.6}]
                rect m1 [expr {$xb - 0.15}] $y_low [expr {$xb + 0.15}] $yb
                rect m1 [expr {$x_left - 0.2}] [expr {$y_low - 0.15}] [expr {$xb + 0.15}] [expr {$y_low + 0.15}]
                stack $x_left $y_low 1 3
                stub $bulk $x_left $y_low m3
                set row_top [expr {max($row_top, [top_of $part], 2 * $yc - $yb + 0.6)}]
                set x [expr {$x + [lindex $::size($part) 0] + $gap_between}]
            }
        }
        default {fail "no drawing for $model ($name)"}
    }
}
set row_right $x

# ==============================================================================
# Capacitors over the bias row
# ==============================================================================

# Parts wider than the generator's 30 um are drawn as equal squares in
# parallel; LVS adds their areas.
set x [expr {$x_row + 1.0}]
set caps_top 0.0
foreach row $devices {
    lassign $row name model nets w l n
    if {$model ne "cap_cmim" || $name in $rf_names} {continue}
    lassign $nets top bottom
    set count [expr {int(ceil($w * $l / 900.0 - 1e-9))}]
    set side [expr {$count == 1 ? $w : [format %.2f [expr {sqrt($w * $l / $count)}]]}]
    set side_l [expr {$count == 1 ? $l : $side}]
    for {set i 0} {$i < $count} {incr i} {
        set part ${name}_$i
        generate $part cap_cmim [list w $side l $side_l]
        place $part $x $y_row
        set plate_top [expr {$y_row + $side_l + 1.2}]
        set xc [expr {$x + $side / 2.0 + 0.6}]
        set y_via [expr {$plate_top + 0.62}]
        rect m6 [expr {$xc - 0.82}] [expr {$plate_top - 1.8}] [expr {$xc + 0.82}] [expr {$y_via + 0.63}]
        patch via5 $xc $y_via 0.62 0.62
        stub $top $xc $y_via m5
        rect m5 [expr {$x + 0.3}] [expr {$plate_top - 0.5}] [expr {$x + 0.9}] [expr {$plate_top + 0.2}]
        stub $bottom [expr {$x + 0.6}] [expr {$plate_top - 0.1}] m5
        set caps_top [expr {max($caps_top, $y_via + 0.95)}]
        set x [expr {$x + $side + 1.2 + 1.5}]
    }
}
set row_right [expr {max($row_right, $x)}]

# ==============================================================================
# Tracks
# ==============================================================================

set y_channel [expr {max($row_top, $caps_top) + 1.0}]
set pitch_track 0.8
set x_end [expr {$row_right + 2.0}]
set nets_in_order {}
foreach item $stubs {
    set net [lindex $item 0]
    if {$net ni $nets_in_order} {lappend nets_in_order $net}
}
set index 0
foreach net $nets_in_order {
    set track($net) [expr {$y_channel + 0.5 + $index * $pitch_track}]
    set x_min($net) 1e9
    set x_max($net) -1e9
    incr index
}
foreach item $stubs {
    lassign $item net x y layer
    set ty $track($net)
    if {$layer eq "m3"} {
        rect m3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.19}]
        patch via3 $x $ty 0.3 0.38
    } else {
        rect m5 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$ty + 0.19}]
        patch via4 $x $ty 0.3 0.38
    }
    set x_min($net) [expr {min($x_min($net), $x)}]
    set x_max($net) [expr {max($x_max($net), $x)}]
}
foreach net $nets_in_order {
    set right [expr {$net in $ports ? $x_end : $x_max($net) + 0.3}]
    rect m4 [expr {$x_min($net) - 0.3}] [expr {$track($net) - 0.19}] $right [expr {$track($net) + 0.19}]
}
foreach net $ports {
    if {[info exists track($net)]} {
        label_at $net m4 [expr {$x_end - 0.2}] $track($net)
    }
}

# inner nets that the benches probe
foreach net {hc hel htop dd1 dd2} {
    if {![info exists track($net)]} {fail "probed net $net has no track"}
    label_at $net m4 $x_max($net) $track($net)
}

# ==============================================================================
# Ports and output
# ==============================================================================

paint_contacts

set index 1
foreach net $ports {
    if {[catch {findlabel $net}]} {fail "port $net has no label"}
    port make $index
    incr index
}

select top cell
puts "lna_core.tcl: cell [box values] (um)"
gds write $output
quit -noprompt
