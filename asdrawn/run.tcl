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
# Extracted core, Q2 split back
# ==============================================================================

file mkdir build/asdrawn
puts [run signoff extract signoff/lna_core.toml lna_core]
puts [run tclsh asdrawn/split_q2.tcl build/extracted/lna_core.spice build/asdrawn/lna_core.spice]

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

set met    [regexp -all -line {^row [a-z0-9_]+, met} $output]
set missed [regexp -all -line {^row [a-z0-9_]+, (?!met)} $output]
if {$status != 0 || $met == 0 || $missed > 0} {
    puts stderr "asdrawn: $met rows met, $missed missed or not measured, signoff sim exit $status"
    exit 1
}
puts "asdrawn: $met rows met with Q2 as drawn"
