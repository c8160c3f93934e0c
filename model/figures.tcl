# ------------------------------------------------------------------------------
# figures.tcl   figures of one block run, read from its own file
# ------------------------------------------------------------------------------

# Each block deck prints its figures into NAME_figures.txt with ngspice's
# redirection, apart from the log, so no message on either stream can land
# inside a figure line. Every line must read "name = number", every figure
# asked for must be there exactly once and no other may be; anything else is
# an error.
proc read_figures {run path figures} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    if {[catch {open $path r} handle]} {
        error "$run wrote no figure file $path"
    }
    set text [read $handle]
    close $handle

    set values [dict create]
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            error "$run: unparsed line in $path: $line"
        }
        if {$name ni $figures} {
            error "$run printed $name, which is not one of its figures ($path)"
        }
        if {[dict exists $values $name]} {
            error "$run printed $name more than once ($path)"
        }
        if {![regexp $number $value]} {
            error "$run printed $name = $value, not a number ($path)"
        }
        dict set values $name $value
    }

    foreach figure $figures {
        if {![dict exists $values $figure]} {
            error "$run printed $figure 0 times ($path)"
        }
    }
    return $values
}
