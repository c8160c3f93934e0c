#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# split_q2.tcl   the extracted lna_core with Q2 restored to its drawn instances
# ------------------------------------------------------------------------------
#
# usage: tclsh asdrawn/split_q2.tcl EXTRACTED OUT
#
# Signoff's extraction merges Q2's eight drawn npn13G2 of two emitters into
# two devices of eight, one for each base resistor. This writes a copy of the
# extracted netlist in which every npn13G2 from c1 to c2 of more than two
# emitters is split back into instances of two on the same nets, and fails
# unless Q2 then holds the sixteen emitters drawn, as eight instances of two.

if {$argc != 2} { puts stderr "usage: split_q2.tcl EXTRACTED OUT"; exit 2 }
lassign $argv source target

set in [open $source r]
set lines [split [read $in] \n]
close $in

set out_lines {}
set instances 0
set emitters  0
set merged    0
foreach line $lines {
    # collector c2, emitter c1: Q2 (name, c, b, e, substrate, model, nx)
    if {[regexp -nocase {^(X\S+)\s+c2\s+(\S+)\s+c1\s+(\S+)\s+npn13g2\s+nx=(\d+)\s*$} \
             $line -> name base sub nx]} {
        if {$nx % 2 != 0} {
            puts stderr "split_q2.tcl: $name has $nx emitters, not a multiple of two"
            exit 1
        }
        if {$nx > 2} { incr merged }
        for {set i 0} {$i < $nx / 2} {incr i} {
            lappend out_lines "${name}_$i c2 $base c1 $sub npn13g2 nx=2"
            incr instances
            incr emitters 2
        }
        continue
    }
    lappend out_lines $line
}

if {$instances != 8 || $emitters != 16} {
    puts stderr "split_q2.tcl: Q2 reads $instances instances and $emitters emitters, not 8 and 16"
    exit 1
}

set out [open $target w]
puts $out "* written by asdrawn/split_q2.tcl from $source: Q2 as eight npn13G2 of Nx = 2"
puts -nonewline $out [join $out_lines \n]
close $out
puts "split_q2.tcl: $merged merged Q2 devices split; Q2 holds $instances instances of two emitters"
