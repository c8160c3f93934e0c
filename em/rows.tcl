#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# rows.tcl   macro rows with each ladder at its field-solver Q
# ------------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set em     [file join $root runs em.txt]
set record [file join $root runs em_rows.txt]
set copy   [file join $root build em_rows tree]
set benches {sparam noise wake}
set corners {tt slow_hot}

cd $root

proc fail {message} {
    puts stderr "em rows: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ==============================================================================
# Q of each ladder from the field-solver record
# ==============================================================================

set text [slurp $em]
if {![regexp -line {^# every run and figure made$} $text]} {
    fail "$em is not a complete record of make em"
}
if {![regexp -line {^\s+30\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+\s*$} $text -> line_q]} {
    fail "$em holds no 30 GHz row of the cross-section"
}
if {![regexp -line {^port transition at 30 GHz: (\S+) pH each} $text -> port_ph]} {
    fail "$em holds no port transition"
}

# The solves of Lp and Lo include the test structure's port transition, whose
# reactance is taken off and whose loss is left in, so that the Q is not
# flattered by it. Ls is a line of the same cross-section and takes the line's
# Q, because its two port transitions carry more reactance than it does.
set coil_q [dict create XLs $line_q]
foreach {name instance} {coil_lp XLp coil_lo XLo} {
    if {![regexp -line "^$name \\($instance, 1-port\\): L (\\S+) pH, Q (\\S+) at 30 GHz$" $text -> inductance q]} {
        fail "$em holds no Q of $name"
    }
    dict set coil_q $instance [format %.2f [expr {$q * ($inductance - $port_ph) / $inductance}]]
}

# ==============================================================================
# Copy of the design with the solver's Q
# ==============================================================================

file delete -force [file dirname $copy]
file mkdir $copy
foreach entry {ip bench meas signoff model Makefile} {
    file copy [file join $root $entry] [file join $copy $entry]
}
file mkdir [file join $copy build]
file copy [file join $root build gds] [file join $copy build gds]

set path [file join $copy ip swcpw.spice]
set netlist [slurp $path]
if {[regsub {(\.subckt swcpw [^\n]*) q=10 } $netlist "\\1 q=$line_q " netlist] != 1} {
    fail "no q=10 on the swcpw subcircuit line"
}
spit $path $netlist

foreach {instance file} {XLp match_in.spice XLo match_out.spice XLs match_in.spice} {
    set path [file join $copy ip $file]
    set netlist [slurp $path]
    set q [dict get $coil_q $instance]
    if {[regsub -line "^($instance\\s.*\\slen=\\S+)\\s*$" $netlist "\\1 q=$q" netlist] != 1} {
        fail "no $instance with a len= in ip/$file"
    }
    spit $path $netlist
}

# ==============================================================================
# Runs
# ==============================================================================

# Rows that the specification judges at one corner only, which a run at
# another corner would print against the wrong corner
set single [dict create]
set limits [slurp [file join $root signoff beglna.limits.toml]][slurp [file join $root signoff parts lp.toml]]
foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $limits] \x01] 1 end] {
    if {[regexp -line {^name\s*=\s*"(\S+)"} $block -> row] && [regexp -line {^corners\s*=\s*\[\s*"(\S+)"\s*\]} $block -> only]} {
        dict set single $row $only
    }
}

proc simulate {tree bench corner} {
    global single
    set folder [file join $tree build rows ${bench}_$corner]
    set status [catch {exec sh -c "cd [list $tree] && signoff sim signoff/beglna.toml $bench --corner $corner --samples 0 --out [list $folder]" 2>@1} out]
    set kept {}
    foreach row [split $out \n] {
        if {[regexp {^row ([^,]+),} $row -> name] && [dict exists $single $name]
                && [dict get $single $name] ne $corner} {
            continue
        }
        if {[regexp "^$bench $corner\[ :\]" $row] || [regexp {^row } $row]} {
            lappend kept $row
        }
    }
    # signoff sim exits 1 when a row is missed; the missed row is kept, and
    # only a run that missed nothing and still failed, or printed nothing, fails
    set missed [llength [lsearch -all -regexp $kept {^row .*, missed}]]
    if {($status && !$missed) || [llength $kept] == 0} {
        lappend kept "FAILED: signoff sim exited with an error or printed no figure: [string range $out 0 400]"
        return [list 0 $kept]
    }
    return [list 1 $kept]
}

set lines [list \
    "# runs/em_rows.txt, written by make em-rows (tclsh em/rows.tcl)" \
    "# The sparam, noise and wake rows at tt and slow_hot on the extracted core, first with every ladder" \
    "# at the Q that runs/em.txt gives it, then as signed off (Q of 10). Mismatch seeds are left out." \
    "# Q from runs/em.txt: lines and Ls $line_q, Lp [dict get $coil_q XLp] and Lo [dict get $coil_q XLo] (the solves' Q with the" \
    "# reactance of the port transition, $port_ph pH, taken off). The solver's surface-impedance conductors are" \
    "# documented to read the Q of top-metal coils 18 to 30 % high, which these figures do not correct." \
    ""]
set failed 0
foreach {title tree} [list "== field-solver Q" $copy "== Q of 10, as signed off" $root] {
    lappend lines $title
    foreach bench $benches {
        foreach corner $corners {
            lassign [simulate $tree $bench $corner] ok kept
            if {!$ok} { incr failed }
            lappend lines {*}$kept
            puts [join $kept \n]
        }
    }
    lappend lines ""
}
# a missed row fails the record unless signoff/pending lists it
source [file join $root signoff listed.tcl]
set listed [listed_rows beglna]
set missed 0
set unlisted 0
foreach {line row} [regexp -all -inline -line {^row ([a-z0-9_]+), missed.*$} [join $lines \n]] {
    incr missed
    if {$row ni $listed} { incr unlisted }
}
lappend lines "# $missed rows missed ($unlisted of them not listed in signoff/pending), $failed runs failed"
spit $record "[join $lines \n]\n"
exit [expr {$failed || $unlisted ? 1 : 0}]
