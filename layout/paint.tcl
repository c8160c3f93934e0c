# ------------------------------------------------------------------------------
# paint.tcl   drawing procedures shared by the leaves and the macro
# ------------------------------------------------------------------------------

# Magic, in microns; every edge is rounded to the 5 nm grid on its own, so
# shapes at a minimum width are drawn a grid step wider.

proc fail {message} {
    puts stderr "[file tail [info script]]: $message"
    exit 1
}

proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# ==============================================================================
# Painting
# ==============================================================================

# Painting metal over a contact turns it back into metal, so contacts are
# collected and painted after everything else. Coordinates are relative to
# origin, which a group of shapes may move.
set contacts {}
set origin   {0 0}

proc shift {x y} {
    lassign $::origin ox oy
    return [list [expr {$x + $ox}] [expr {$y + $oy}]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [shift $x1 $y1] x1 y1
    lassign [shift $x2 $y2] x2 y2
    set area [list [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]]
    if {[lindex $area 0] == [lindex $area 2] || [lindex $area 1] == [lindex $area 3]} {return}
    if {[string match via* $layer]} {
        lappend ::contacts [list $layer $area]
        return
    }
    box values {*}$area
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    lassign [shift $x1 $y1] x1 y1
    lassign [shift $x2 $y2] x2 y2
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    erase $layer
}

proc paint_contacts {} {
    foreach item $::contacts {
        lassign $item layer area
        box values {*}$area
        paint $layer
    }
    set ::contacts {}
}

proc patch {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc label_at {name layer x y} {
    lassign [shift $x $y] x y
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}

# ==============================================================================
# Via stacks
# ==============================================================================

# Levels 1 to 7 are Metal1 to Metal5, TopMetal1 and TopMetal2. A contact
# area in Magic holds the metal on both sides; TopVia1 needs 0.62 um of it
# and a TopMetal1 pad of 1.64 um, TopVia2 2 um of both metals (TV2.a and
# TM2.a).
set metals {- m1 m2 m3 m4 m5 m6 m7}
set cuts   {- via1 via2 via3 via4 via5 via6}

proc stack {x y from to {w 0.4} {h 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            5 {
                patch via5 $x $y [expr {max($w, 0.7)}] [expr {max($h, 0.7)}]
                patch m6 $x $y [expr {max($w, 0.7) + 0.94}] [expr {max($h, 0.7) + 0.94}]
            }
            6 {
                patch via6 $x $y [expr {max($w, 2.0)}] [expr {max($h, 2.0)}]
            }
            default {
                patch [lindex $::cuts $level] $x $y $w $h
            }
        }
    }
}

# a stack over a rectangle, each level's contact area inset so that the
# metals above and below enclose it
proc stack_rect {x1 y1 x2 y2 from to} {
    stack [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $from $to \
        [expr {abs($x2 - $x1) - 1.0}] [expr {abs($y2 - $y1) - 1.0}]
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $::metals $level] $x1 $y1 $x2 $y2
    }
}

# ==============================================================================
# Kit generators
# ==============================================================================

# Each device is drawn at the origin first, so that its labels can be read
# in its own coordinates, then moved to its place.
proc generate {name generator params} {
    set parent [cellname list self]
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
    load $parent
}

# place so that the cell's own box is centred on x y
proc place {name x y} {
    lassign [shift $x $y] x y
    lassign $::own($name) x1 y1 x2 y2
    set left [g [expr {$x - ($x2 - $x1) / 2.0}]]
    set bottom [g [expr {$y - ($y2 - $y1) / 2.0}]]
    select cell $name
    move to $left $bottom
    select clear
    set ::offset($name) [list [expr {$left - $x1}] [expr {$bottom - $y1}]]
}

proc pin {name label} {
    if {![info exists ::labels($name,$label)]} {fail "$name has no label $label"}
    lassign $::labels($name,$label) x y
    lassign $::offset($name) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# ==============================================================================
# Ladder lengths
# ==============================================================================

# len= of one line or coil ladder of ip/, in um
proc ladder_length {instance} {
    set found {}
    foreach path [glob $::root/ip/*.spice] {
        set file [open $path]
        foreach line [split [read $file] "\n"] {
            if {[regexp -nocase "^${instance}\\s.*\\mlen=(\[0-9.\]+)u\\M" $line - length]} {
                lappend found $length
            }
        }
        close $file
    }
    if {[llength $found] != 1} {fail "ip/ holds [llength $found] ladders $instance with len=...u, not one"}
    return [lindex $found 0]
}

# ==============================================================================
# Strap report
# ==============================================================================

proc strap {script name length width layer} {
    puts [format "%s: strap %s len=%.2f wid=%.2f layer=%s" $script $name $length $width $layer]
}
