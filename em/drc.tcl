#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# drc.tcl   kit DRC of the field-solver test structures
# ------------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set work   [file join $root build em]
set record [file join $root runs em_drc.txt]
set deck   [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
set names  {line_50 line_400 coil_lp coil_lo coil_ls}

# fill rules, which a macro leaves to the chip's fill
set fill {AFil.g GFil.g M1.j M2.j M3.j M4.j M5.j TM1.c TM2.c}

if {![info exists env(PYTHON_EXE)] || ![file executable $env(PYTHON_EXE)]} {
    puts stderr "em drc: PYTHON_EXE does not name KLayout's Python"
    exit 1
}
if {![file exists $deck]} {
    puts stderr "em drc: no $deck"
    exit 1
}

# The kit's verdict, and the rules it names as violated
proc check {gds folder args} {
    global deck env
    file delete -force $folder
    catch {exec $env(PYTHON_EXE) $deck --path=$gds --run_dir=$folder --mp=1 {*}$args 2>@1} out
    if {[regexp {No DRC violations detected} $out]} {
        return {}
    }
    if {[regexp {Violated rules are : \{([^\}]*)\}} $out -> rules]} {
        return [lsort [string map {' "" , ""} $rules]]
    }
    error "no verdict from the kit's DRC on $gds: [string range $out end-400 end]"
}

set lines [list \
    "# runs/em_drc.txt, written by make em (tclsh em/drc.tcl): the kit's DRC of the field-solver structures" \
    "# run_drc.py --no_feol --no_density --mp=1 (width, space, enclosure), then --density_only" \
    "# (density and the slit rule Slt.i). The fill rules [join $fill {, }] are left to the chip." \
    ""]
set failed 0
foreach name $names {
    set gds [file join $work $name $name.gds]
    if {![file exists $gds]} {
        lappend lines [format "%-10s FAILED: no %s (run make em first)" $name $gds]
        incr failed
        continue
    }
    if {[catch {
        set rules   [check $gds [file join $work $name drc] --no_feol --no_density]
        set density [check $gds [file join $work $name density] --density_only --density_thr=1]
    } message]} {
        lappend lines [format "%-10s FAILED: %s" $name $message]
        incr failed
        continue
    }
    set left {}
    set broken $rules
    foreach rule $density {
        if {$rule in $fill} { lappend left $rule } else { lappend broken $rule }
    }
    if {[llength $broken]} {
        incr failed
        lappend lines [format "%-10s VIOLATED: %s" $name [join $broken {, }]]
    } else {
        lappend lines [format "%-10s clean; fill rules left to the chip: %s" $name \
            [expr {[llength $left] ? [join $left {, }] : "none"}]]
    }
}
lappend lines "" "# [expr {$failed ? "$failed structures failed" : "every structure clean"}]"

set handle [open $record w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
exit [expr {$failed ? 1 : 0}]
