#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl   S-parameter rows with Q2 as drawn
# ------------------------------------------------------------------------------

set record  build/asdrawn/asdrawn.txt

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        puts stderr "asdrawn: [lindex $args 0] failed"
        exit 1
    }
    return $output
}

# ==============================================================================
# Extracted core, Q2 split back, and extracted leaves
# ==============================================================================

file mkdir build/asdrawn
puts [run signoff extract signoff/lna_core.toml lna_core]
puts [run tclsh asdrawn/split_q2.tcl build/extracted/lna_core.spice build/asdrawn/lna_core.spice]

# the leaves as extracted, unchanged
set leaves {lna_input lna_output lna_decap}
puts [run signoff extract signoff/beglna.toml {*}$leaves]
foreach leaf $leaves {
    file copy -force build/extracted/$leaf.spice build/asdrawn/$leaf.spice
}

# ==============================================================================
# sparam rows at their own corners and seeds
# ==============================================================================

# The rows print "on the schematic" because the configuration has no layout
# key; the netlist is the extracted one with Q2 split.
set command [list signoff sim asdrawn/asdrawn.toml sparam -j 8 --out build/asdrawn/run]
set status [catch {exec {*}$command 2>@1} output]

set out [open $record w]
puts $out "# [join $command { }]"
puts $out $output
puts $out "exit status of signoff sim: $status"
close $out
puts $output

# A miss of a row that signoff/pending lists, for the macro (beglna) or for
# this netlist alone (asdrawn), is printed as a listed miss and fails
# nothing; any other miss fails.
source signoff/listed.tcl
set listed [listed_rows {beglna asdrawn}]

set met    [regexp -all -line {^row [a-z0-9_]+, met} $output]
set missed {}
set known  {}
foreach {line row} [regexp -all -inline -line {^row ([a-z0-9_]+), (?!met).*$} $output] {
    if {$row in $listed && [string match "row $row, missed*" $line]} {
        lappend known $row
    } else {
        lappend missed $row
    }
}
foreach row $known {
    puts "asdrawn: row $row missed, listed in signoff/pending"
}
# signoff sim exits 1 on any missed row, so a listed miss explains that status
# and nothing else does
set explained [expr {$status == 1 && [llength $known] > 0}]
if {($status != 0 && !$explained) || $met == 0 || [llength $missed] > 0} {
    puts stderr "asdrawn: $met rows met, missed or not measured: [join $missed {, }]; signoff sim exit $status"
    exit 1
}
puts "asdrawn: $met rows met with Q2 as drawn, [llength $known] listed misses"
