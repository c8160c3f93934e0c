#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl   field-solver runs of the S-CPW lines and coils
# ------------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set venv   [file join $root build em-venv]
set work   [file join $root build em]
set record [file join $root runs em.txt]
set python [file join $venv bin python]
set palace [file join $venv bin palace]
set ranks  8

cd $root
foreach tool [list $python $palace] {
    if {![file executable $tool]} {
        puts stderr "em: $tool is missing; run make em"
        exit 1
    }
}

# name, structure, ports, refined cell size (um), frequencies (GHz)
set sweep {10 20 30 40 60}
set wide  {30 68 135 200}
set runs [list \
    [list line_50         line:50  2 2 $sweep] \
    [list line_400        line:400 2 2 $sweep] \
    [list line_50_coarse  line:50  2 3 {30}] \
    [list line_400_coarse line:400 2 3 {30}] \
    [list coil_lp         lp       1 2 $wide] \
    [list coil_lo         lo       1 2 $wide] \
    [list coil_ls         ls       2 2 $wide] \
]

set lines  {}
set failed 0
proc note {text} {
    global lines
    lappend lines $text
    puts $text
}

# ==============================================================================
# Solves
# ==============================================================================

proc finished {channel} {
    global running log
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set running [expr {[catch {close $channel}] ? 2 : 0}]
        close $log
        return
    }
    puts -nonewline $log [read $channel]
}

proc solve {name structure ports cell freqs} {
    global python palace ranks work running log root
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    set gds [file join $folder $name.gds]
    set hz {}
    foreach f $freqs { lappend hz [expr {$f * 1e9}] }

    if {[catch {exec $python [file join $root em structures.py] $structure $gds 2>@1} out]} {
        return [list 0 "structure failed: $out"]
    }
    set drawn $out
    if {[catch {exec $python [file join $root em model.py] $gds $folder --name $name \
                    --ports $ports --cell $cell --freq {*}$hz > [file join $folder model.log] 2>@1} out]} {
        return [list 0 "model failed, see [file join $folder model.log]"]
    }

    set start [clock milliseconds]
    set running 1
    set log [open [file join $folder palace.log] w]
    cd $folder
    set channel [open "|[list $palace -np $ranks config.json] 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finished $channel]
    while {$running == 1} { vwait running }
    cd $root
    set minutes [expr {([clock milliseconds] - $start) / 60000.0}]

    # Palace's own high-water mark of the memory of all ranks
    set text [exec cat [file join $folder palace.log]]
    set memory "no memory report"
    set gigabytes 0
    if {[regexp {Peak Memory[^\n]*\n=+\n(?:[^\n]*\n)*?-+\nTotal\s+\S+\s+\S+\s+([0-9.]+)([KMG])} $text -> value unit]} {
        set gigabytes [expr {$value * [dict get {K 1e-6 M 1e-3 G 1.0} $unit]}]
        set memory [format "%.1f GB peak" $gigabytes]
    }
    set usage [format "%s, %.1f min, %s on %d ranks" $drawn $minutes $memory $ranks]

    set csv [file join $folder output $name port-S.csv]
    if {$running != 0 || ![file exists $csv] || $memory eq "no memory report"} {
        return [list 0 "palace failed ($usage), see [file join $folder palace.log]"]
    }
    # Memory fails the record; the time depends on the machine's load, so it
    # is written down against its budget and fails nothing.
    if {$gigabytes > 16} {
        return [list 1 "$usage, OVER the budget of 16 GB a solve" $csv 1]
    }
    if {$minutes > 20} {
        return [list 1 "$usage, over the budget of 20 min a solve" $csv 0]
    }
    return [list 1 $usage $csv 0]
}

# ==============================================================================
# Figures
# ==============================================================================

proc figures {args} {
    if {[catch {exec python3 -m meas.em {*}$args 2>@1} out]} {
        error "meas.em $args: $out"
    }
    set values [dict create]
    foreach row [split $out \n] {
        if {![regexp {^(\S+) = (\S+)$} $row -> name value]} {
            error "meas.em printed an unreadable line: $row"
        }
        dict set values $name $value
    }
    return $values
}

proc figure {values name} {
    if {![dict exists $values $name]} {
        error "no figure $name"
    }
    return [dict get $values $name]
}

# Impedance of a coil's ladder at the solver's frequencies: a one-port to its
# shorted far end, or the series arm of a two-port.
proc ladder {name instance file ports freqs} {
    global work env
    set folder [file join $work $name]
    set text [exec cat [file join [pwd] ip $file]]
    if {![regexp -line "^$instance\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)\\s+len=(\\S+)" $text -> kind length]} {
        error "no $instance with a len= in ip/$file"
    }
    set pdk [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    file copy -force [file join $pdk .spiceinit] [file join $folder .spiceinit]
    set deck [list "$name ladder at tt" \
        ".lib [file join $pdk models cornerRES.lib] res_typ" \
        ".lib [file join $pdk models cornerCAP.lib] cap_typ" \
        ".temp 27" \
        ".include [file join [pwd] ip swcpw.spice]" \
        ".include [file join [pwd] ip coil.spice]" \
        "V1 a 0 dc 0 ac 1"]
    if {$ports == 1} {
        lappend deck "X1 a 0 0 $kind len=$length" ".control"
    } else {
        lappend deck "X1 a b 0 $kind len=$length" "Vb b 0 0" ".control"
    }
    foreach f $freqs {
        lappend deck "ac lin 1 ${f}e9 ${f}e9"
        if {$ports == 1} {
            lappend deck "let z = -1/i(V1)"
        } else {
            lappend deck "let z = 1/i(Vb)"
        }
        lappend deck "print real(z) imag(z)"
    }
    lappend deck ".endc" ".end"
    set path [file join $folder ladder.spice]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
    if {[catch {exec sh -c "cd [list $folder] && ngspice -b ladder.spice" 2>@1} out]} {
        error "ladder of $name: $out"
    }
    set found [regexp -all -inline -line {^real\(z\) = (\S+)\s*$|^imag\(z\) = (\S+)\s*$} $out]
    set values {}
    foreach {all re im} $found { lappend values [expr {$re ne "" ? $re : $im}] }
    if {[llength $values] != 2 * [llength $freqs]} {
        error "ladder of $name printed [llength $values] parts for [llength $freqs] frequencies"
    }
    return $values
}

# ==============================================================================
# Run
# ==============================================================================

note "# runs/em.txt, written by make em (tclsh em/run.tcl): field-solver runs of the S-CPW lines and coils"
note "# Palace [exec $python -c {import importlib.metadata as m; print(m.version('palace-solver'))}],\
gds2palace [exec $python -c {import importlib.metadata as m; print(m.version('gds2palace'))}],\
stackup SG13G2_FEM_200um, surface-impedance conductors, order 2, lumped 50 ohm ports"
note "# every length in um, Z in ohm, from the drawn structures of em/structures.py"
note ""
note "== solves"

set result [dict create]
foreach run $runs {
    lassign $run name structure ports cell freqs
    set outcome [solve $name $structure $ports $cell $freqs]
    if {[lindex $outcome 0]} {
        dict set result $name [lindex $outcome 2]
        incr failed [lindex $outcome 3]
        note [format "%-16s cell %g um: %s" $name $cell [lindex $outcome 1]]
    } else {
        incr failed
        note [format "%-16s cell %g um: FAILED %s" $name $cell [lindex $outcome 1]]
    }
}

note ""
note "== cross-section, line_50 against line_400 (350 um apart), cell 2 um"
if {[dict exists $result line_50] && [dict exists $result line_400]} {
    if {[catch {
        set values [figures line [dict get $result line_50] 50 [dict get $result line_400] 400]
        note [format "%6s %7s %7s %6s %8s %8s %9s %8s %6s %7s" \
            GHz Z0 Im(Z0) eeff R'/mm L'nH/mm G'mS/mm C'pF/mm Q |A-D|]
        foreach f $sweep {
            set row {}
            foreach name {z0_ohm z0_imag_ohm eeff r_ohm_per_mm l_nh_per_mm g_s_per_mm c_pf_per_mm q port_check} {
                lappend row [figure $values ${name}_${f}ghz]
            }
            lassign $row z0 z0i eeff r l g c q check
            note [format "%6g %7.2f %7.2f %6.3f %8.3f %8.4f %9.4f %8.4f %6.2f %7.4f" \
                $f $z0 $z0i $eeff $r $l [expr {$g * 1e3}] $c $q $check]
        }
        set cross $values

        # Series arm of the 50 um line against 50 um of the extracted line:
        # what is left is the two port transitions of the test structure.
        set arm [figure [figures coil [dict get $result line_50] --f0 30e9] l_ph]
        set z0 [figure $values z0_ohm_30ghz]
        set omega [expr {2 * 3.14159265358979 * 30e9}]
        set beta [expr {$omega * sqrt([figure $values eeff_30ghz]) / 299792458.0}]
        set ideal [expr {$z0 * sin($beta * 50e-6) / $omega * 1e12}]
        set port_ph [expr {($arm - $ideal) / 2}]
        note [format "port transition at 30 GHz: %.1f pH each (series arm of line_50 %.1f pH, of 50 um of line %.1f pH)" \
            $port_ph $arm $ideal]
    } message]} {
        incr failed
        note "FAILED $message"
    }
} else {
    incr failed
    note "FAILED: a line solve is missing"
}

note ""
note "== mesh check at 30 GHz, cell 2 um against 3 um"
if {[info exists cross] && [dict exists $result line_50_coarse] && [dict exists $result line_400_coarse]} {
    if {[catch {
        set coarse [figures line [dict get $result line_50_coarse] 50 [dict get $result line_400_coarse] 400]
        foreach name {z0_ohm eeff q} {
            set fine_value   [figure $cross ${name}_30ghz]
            set coarse_value [figure $coarse ${name}_30ghz]
            set change [expr {100.0 * ($coarse_value - $fine_value) / $fine_value}]
            note [format "%-8s %9.4f %9.4f  %+6.2f %%" $name $fine_value $coarse_value $change]
            if {$name eq "q"} {
                if {abs($change) < 5} {
                    note "Q accepted: it moves [format %.2f [expr {abs($change)}]] % between the two meshes (limit 5 %)"
                } else {
                    incr failed
                    note "Q NOT accepted: it moves [format %.2f [expr {abs($change)}]] % between the two meshes (limit 5 %)"
                }
            }
        }
    } message]} {
        incr failed
        note "FAILED $message"
    }
} else {
    incr failed
    note "FAILED: a solve of the mesh check is missing"
}

note ""
note "== coils: L and Q at 30 GHz, and Z of the solve beside its ladder (ip/, tt)"
foreach {name instance file ports} {
    coil_lp XLp match_in.spice  1
    coil_lo XLo match_out.spice 1
    coil_ls XLs match_in.spice  2
} {
    if {![dict exists $result $name]} {
        incr failed
        note "$name FAILED: no solve"
        continue
    }
    if {[catch {
        set values [figures coil [dict get $result $name] --f0 30e9 --freq {*}[lmap f [lrange $wide 1 end] {expr {$f * 1e9}}]]
        set model  [ladder $name $instance $file $ports $wide]
        note [format "%s (%s, %d-port): L %.1f pH, Q %.2f at 30 GHz" $name $instance $ports \
            [figure $values l_ph] [figure $values q]]
        if {[info exists port_ph]} {
            set lre [lindex $model 0]
            set lim [lindex $model 1]
            note [format "  without its %d port transition(s) L %.1f pH; ladder L %.1f pH, Q %.2f" $ports \
                [expr {[figure $values l_ph] - $ports * $port_ph}] \
                [expr {$lim / (2 * 3.14159265358979 * 30e9) * 1e12}] [expr {$lim / $lre}]]
        }
        foreach f $wide {re im} $model {
            note [format "  %5g GHz  solve %8.2f %+9.2fj   ladder %8.2f %+9.2fj" $f \
                [figure $values z_re_ohm_${f}ghz] [figure $values z_im_ohm_${f}ghz] $re $im]
        }
    } message]} {
        incr failed
        note "$name FAILED $message"
    }
}

note ""
note "# [expr {$failed ? "$failed failed" : "every run and figure made"}]"
set handle [open $record w]
puts $handle [join $lines \n]
close $handle
exit [expr {$failed ? 1 : 0}]
