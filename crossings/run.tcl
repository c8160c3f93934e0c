#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl   shortest benches and the model at the crossing corners
# ------------------------------------------------------------------------------

set config  crossings/crossings.toml
set corners {slow_cold_high fast_hot_low passive_slow_hbt_fast passive_fast_hbt_slow}
set benches {bias off noise sparam sparam_wide c2_port step wake terminate model}
set record  runs/crossings.txt

# stretch rows of the locked limits, printed here but gating nothing
set stretch {nf_stretch iip3}

# rows set at the typical corner alone; a crossing's supply or temperature
# moves them, so they are printed here for information
set typical {function_tt power lp_power}

# a shorter list of benches may be given on the command line
if {$argc > 0} { set benches $argv }

# ==============================================================================
# One signoff sim over every crossing corner
# ==============================================================================

# Four workers, each a run folder of its own with one ngspice thread.
file delete -force build/crossings
set command [list signoff sim $config {*}$benches --corner [join $corners ,] \
                 --samples 0 -j 4 --out build/crossings]
set status [catch {exec {*}$command 2>@1} output]

# ==============================================================================
# Record, failures too
# ==============================================================================

set out [open $record w]
puts $out "# runs/crossings.txt, written by make crossings (crossings/run.tcl)"
puts $out "# [join $command { }]"
puts $out "# corners: $corners"
puts $out ""
puts $out $output
puts $out ""
puts $out "exit status of signoff sim: $status"
close $out

# a binding row that signoff/pending lists for the macro (beglna) or for these
# corners alone (crossings) is counted apart
source signoff/listed.tcl
set listed [listed_rows {beglna crossings}]

set misses  0
set printed 0
set known   0
set only_tt 0
foreach {line row} [regexp -all -inline -line {^row ([a-z0-9_]+), (?:missed|not measured).*$} $output] {
    if {$row in $stretch} {
        incr printed
    } elseif {$row in $typical} {
        incr only_tt
    } elseif {$row in $listed && [string match "row $row, missed*" $line]} {
        incr known
    } else {
        incr misses
    }
}
set summary "$misses binding rows missed or not measured, $known missed rows listed in signoff/pending,\
$only_tt rows set at tt alone over their limit here, $printed stretch rows missed, signoff sim exit $status"
set out [open $record a]
puts $out $summary
close $out
puts "runs/crossings.txt: $summary"
exit [expr {($status != 0 && $misses + $known + $only_tt + $printed == 0) || $misses > 0}]
