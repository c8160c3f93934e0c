# ------------------------------------------------------------------------------
# listed.tcl   rows that signoff/pending lists as open
# ------------------------------------------------------------------------------

set ::pending_file [file join [file dirname [file normalize [info script]]] pending]

# row names under keys NAME:spec:ROW, for the configuration names given
proc listed_rows {names} {
    set handle [open $::pending_file r]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z0-9_]+):spec:([a-z0-9_]+)\s} $line -> name row] && $name in $names} {
            lappend rows $row
        }
    }
    return $rows
}
