#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# params.tcl   model parameters from block runs, and the gain check
# ------------------------------------------------------------------------------

set root  [file normalize [file join [file dirname [info script]] ..]]
set bench [file join $root bench]

# The model's sources can be pointed elsewhere by BEGLNA_MODEL_DIR, to try
# this script against another copy of the model.
set model [file join $root model]
if {[info exists env(BEGLNA_MODEL_DIR)]} {
    set model [file normalize $env(BEGLNA_MODEL_DIR)]
}

set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

source [file join $root model figures.tcl]

proc fail {message} {
    puts stderr "params: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc same {a b} {
    expr {abs($a - $b) <= 1e-6 * max(1.0, abs($b))}
}

# ==============================================================================
# Corner
# ==============================================================================

foreach name {DIR HEADER NETLIST CORNER PROCESS VDD TEMP RES CAP HBT} {
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set"
    }
    set corner([string tolower $name]) $env(SIGNOFF_$name)
}
foreach name {vdd temp} {
    if {![regexp $number $corner($name)]} {
        fail "SIGNOFF_[string toupper $name] is not a number: $corner($name)"
    }
}
set dir $corner(dir)

# The header must set the corner that signoff names, so that a run can't
# stand for another corner.
set header [read_file $corner(header)]
set expected [list \
    "^\\.temp\\s+(\\S+)\\s*$"                    temp    number \
    "^\\.param\\s+vdd\\s*=\\s*(\\S+)\\s*$"       vdd     number \
    "^\\.lib\\s+\\S*/cornerMOSlv\\.lib\\s+(\\S+)" mos_$corner(process) text \
    "^\\.lib\\s+\\S*/cornerMOShv\\.lib\\s+(\\S+)" mos_$corner(process) text \
    "^\\.lib\\s+\\S*/cornerRES\\.lib\\s+(\\S+)"   res_$corner(res) text \
    "^\\.lib\\s+\\S*/cornerCAP\\.lib\\s+(\\S+)"   cap_$corner(cap) text \
    "^\\.lib\\s+\\S*/cornerHBT\\.lib\\s+(\\S+)"   hbt_$corner(hbt) text]
foreach {pattern want kind} $expected {
    set found [regexp -all -inline -line -nocase $pattern $header]
    if {[llength $found] != 2} {
        fail "header $corner(header) holds [expr {[llength $found] / 2}] lines like $pattern, not one"
    }
    set value [lindex $found 1]
    if {$kind eq "number"} {
        if {![regexp $number $value] || ![same $value $corner($want)]} {
            fail "header sets $want to $value, not $corner($want)"
        }
    } elseif {$value ne $want} {
        fail "header selects $value, not $want"
    }
}

if {![regexp -line -nocase {^\.subckt\s+lna_core\s} [read_file $corner(netlist)]]} {
    fail "$corner(netlist) holds no lna_core"
}

# ==============================================================================
# ngspice runs
# ==============================================================================

# title line, then the corner and the cells, then the bench with its
# includes made absolute, then the lines that override the bench
proc assemble {name run overrides} {
    set source [file join $::bench $name.spice]
    set lines [split [read_file $source] "\n"]
    set deck [list [lindex $lines 0] \
                  ".include $::corner(header)" \
                  ".include $::corner(netlist)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]
            && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join $::bench $path]]"
        }
        lappend deck $line
    }
    lappend deck {*}$overrides
    set path [file join $::dir $run.sp]
    write_file $path "[join $deck "\n"]\n"
    return $path
}

# Any error on either stream, an analysis at another temperature, or a
# figure that is missing, repeated or not a finite number stops the run.
# ngspice's standard error is kept apart in RUN.err, and the figures are read
# from the deck's own file, kept as RUN.figures.txt, never from the log.
# An lp run appends lpmode = 1 after the deck's .end. ngspice still reads
# that line, and the last .param wins over the deck's default.
proc simulate {name figures {redefined 0} {lp 0}} {
    set run       $name
    set overrides {}
    if {$lp} {
        set run       ${name}_lp
        set overrides {".param lpmode = 1"}
    }
    set deck    [assemble $name $run $overrides]
    set log     [file join $::dir $run.log]
    set err     [file join $::dir $run.err]
    set written [file join $::dir ${name}_figures.txt]
    set kept    [file join $::dir $run.figures.txt]
    file delete $written $kept

    cd $::dir
    set status [catch {exec ngspice -b $deck > $log 2> $err}]
    cd $::root
    if {$status} {
        fail "ngspice failed on $run, see $log and $err"
    }
    set output [read_file $log]
    set errors [read_file $err]

    set bad {(?i)\merror\M|abort|too small|\mfail|not available|no such|unknown|cannot|can't|could not|iteration limit}
    foreach {text path} [list $output $log $errors $err] {
        foreach line [split $text "\n"] {
            if {[regexp $bad $line]} {
                fail "$run: [string trim $line] (see $path)"
            }
        }
    }

    set temps [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $output]
    if {$temps eq ""} {
        fail "$run ran no analysis, see $log"
    }
    foreach {line temp} $temps {
        if {![same $temp $::corner(temp)]} {
            fail "$run ran at $temp C, not $::corner(temp) C"
        }
    }

    # ngspice keeps the first lna_core, from the netlist, and ignores the copy
    # that beglna.spice includes, so the warning proves that the extracted
    # core was simulated
    if {$redefined} {
        set count [regexp -all -line {^Warning: redefinition of \.subckt lna_core, ignored} "$output\n$errors"]
        if {$count != 1} {
            fail "$run: lna_core from beglna.spice was not ignored, so the netlist's core may not be the one simulated"
        }
    }

    set values [dict create]
    if {[llength $figures] > 0} {
        if {[file exists $written]} {
            file rename $written $kept
        }
        if {[catch {read_figures $run $kept $figures} values]} {
            fail $values
        }
    } elseif {[file exists $written]} {
        fail "$run prints no figures but wrote $written"
    }
    if {[dict exists $values freq_hz] && ![same [dict get $values freq_hz] 30e9]} {
        fail "$run ran at [dict get $values freq_hz] Hz, not 30 GHz"
    }
    if {[dict exists $values vdd_v] && ![same [dict get $values vdd_v] $::corner(vdd)]} {
        fail "$run ran at [dict get $values vdd_v] V, not $::corner(vdd) V"
    }
    return $values
}

proc abcd {prefix} {
    set names {}
    foreach element {a b c d} {
        lappend names ${prefix}_${element}_re ${prefix}_${element}_im
    }
    return $names
}

set stage_y {st_y11_re st_y11_im st_y12_re st_y12_im st_y21_re st_y21_im st_y22_re st_y22_im}
set stage_figures [list vdd_v stage_ic_ma freq_hz {*}$stage_y stage_gm_ms stage_rout_ohm st_vip3_v]

# ==============================================================================
# Waveform measurements
# ==============================================================================

# figures of a meas script, each printed once as a number on standard output;
# its standard error goes to RUN.err
proc measure {run script figures args} {
    set err [file join $::dir $run.err]
    if {[catch {exec python3 -m $script {*}$args 2> $err} output]} {
        fail "$script: $output (see $err)"
    }
    set values [dict create]
    foreach figure $figures {
        set found [regexp -all -inline -line "^$figure = (\\S+)$" $output]
        if {[llength $found] != 2 || ![regexp $::number [lindex $found 1]]} {
            fail "$script printed $figure [expr {[llength $found] / 2}] times or not as a number: $output"
        }
        dict set values $figure [lindex $found 1]
    }
    return $values
}

# Both model_wake runs write model_wake.txt, so each waveform is measured
# before the next run, and a file left by an earlier run is removed first.
# The lp run goes first and keeps its waveform as model_wake_lp.txt.
proc wake_run {lp} {
    set waveform [file join $::dir model_wake.txt]
    file delete $waveform
    set values [simulate model_wake {vdd_v idd_off_a idd_on_a stage_ic_ma} 0 $lp]
    set run [expr {$lp ? "meas_wake_lp" : "meas_wake"}]
    set timing [measure $run meas.wake {wake_ns off_ns} $waveform --current i(l.xout.xlo.xl1.l1) \
                    --enable v(en) --vdd $::corner(vdd) --off]
    if {$lp} {
        file rename -force $waveform [file join $::dir model_wake_lp.txt]
    }
    return [dict merge $values $timing]
}

proc switch_run {} {
    set waveform [file join $::dir lp_switch.txt]
    file delete $waveform
    simulate lp_switch {} 1
    return [measure meas_switch meas.switch {rise_ns fall_ns switch_ns level_ratio} $waveform \
                --current i(l.xdut.xout.xlo.xl1.l1) --control v(lp) --vdd $::corner(vdd)]
}

# ==============================================================================
# Block runs
# ==============================================================================

set match_in  [simulate model_match_in  [list freq_hz {*}[abcd in]  match_in_loss_db]]
set match_out [simulate model_match_out [list freq_hz {*}[abcd out] match_out_loss_db]]
set stage     [simulate model_stage     $stage_figures]
set lp_wake   [wake_run 1]
set wake      [wake_run 0]
set noise     [simulate model_noise     {vdd_v stage_ic_ma freq_hz nf_db} 1]
set macro     [simulate model_macro     {vdd_v stage_ic_ma freq_hz s21_db} 1]

# lp high
set lp_stage  [simulate model_stage     $stage_figures 0 1]
set lp_noise  [simulate model_noise     {vdd_v stage_ic_ma freq_hz nf_db} 1 1]
set lp_macro  [simulate model_macro     {vdd_v stage_ic_ma freq_hz s21_db} 1 1]
set lp_switch [switch_run]

# Q1 at about half its current shows that lp was high in an lp run, because
# a .param that ngspice dropped would leave the deck's lp low.
proc halved {run lp_value value} {
    if {!($value > 0.0 && $lp_value >= 0.35 * $value && $lp_value <= 0.65 * $value)} {
        fail "$run: Q1 carries $lp_value with lp high against $value with lp low, not about half, so lp was not high"
    }
}
foreach {name normal lp} [list model_stage $stage $lp_stage model_wake $wake $lp_wake \
                               model_noise $noise $lp_noise model_macro $macro $lp_macro] {
    halved ${name}_lp [dict get $lp stage_ic_ma] [dict get $normal stage_ic_ma]
}
halved lp_switch [dict get $lp_switch level_ratio] 1.0

# ==============================================================================
# Parameter file
# ==============================================================================

proc entry {name value args} {
    set lines {}
    foreach note $args {
        lappend lines "# $note"
    }
    lappend lines [format "%-12s = %s" $name $value]
    return $lines
}

set params [list \
    "# beglna_params.txt   block parameters of the beglna model, corner $corner(corner)" \
    "" \
    {*}[entry corner  $corner(corner)] \
    {*}[entry vdd_v   $corner(vdd)] \
    {*}[entry temp_c  $corner(temp)] \
    {*}[entry freq_hz 30e9] \
    {*}[entry z0_ohm  50] \
    "" \
    "# match_in, rfin to out, nb on its own RF short (B in ohm, C in S)"]
foreach name [abcd in] {
    lappend params {*}[entry $name [dict get $match_in $name]]
}
lappend params "" "# stage Y, port 1 at in, port 2 at out, biased as in the macro (S)"
foreach name $stage_y {
    lappend params {*}[entry $name [dict get $stage $name]]
}
lappend params "" "# match_out, in to rfout, vdd through the macro's supply network (B in ohm, C in S)"
foreach name [abcd out] {
    lappend params {*}[entry $name [dict get $match_out $name]]
}
lappend params "" \
    {*}[entry st_vip3_v [dict get $stage st_vip3_v] \
            "input IP3 amplitude at the stage input (V), from a DC cubic fit of the" \
            "output current; an estimate that ignores the charge nonlinearity at 30 GHz"] \
    {*}[entry nf_db [dict get $noise nf_db] \
            "macro noise figure at 30 GHz from .noise, source noise at 290 K"] \
    {*}[entry wake_ns [dict get $wake wake_ns] \
            "EN rising to collector current within 1% of final"] \
    {*}[entry off_ns [dict get $wake off_ns] \
            "EN falling to collector current below 1% of final"] \
    {*}[entry idd_on_a [dict get $wake idd_on_a] \
            "enabled supply current, supply pin and reference pin (A)"] \
    {*}[entry idd_off_a [dict get $wake idd_off_a] \
            "disabled supply current, supply pin alone (A)"]
lappend params "" "# stage Y with lp high, Q1 at half its current (S)"
foreach name $stage_y {
    lappend params {*}[entry lp_$name [dict get $lp_stage $name]]
}
lappend params "" \
    {*}[entry lp_st_vip3_v [dict get $lp_stage st_vip3_v] \
            "input IP3 amplitude at the stage input with lp high (V)"] \
    {*}[entry lp_nf_db [dict get $lp_noise nf_db] \
            "macro noise figure at 30 GHz with lp high"] \
    {*}[entry lp_wake_ns [dict get $lp_wake wake_ns] \
            "EN rising with lp high to collector current within 1% of final"] \
    {*}[entry lp_off_ns [dict get $lp_wake off_ns] \
            "EN falling with lp high to collector current below 1% of final"] \
    {*}[entry lp_idd_on_a [dict get $lp_wake idd_on_a] \
            "enabled supply current with lp high, supply pin and reference pin (A)"] \
    {*}[entry lp_rise_ns [dict get $lp_switch rise_ns] \
            "lp rising while enabled to collector current within 1% of its new value"] \
    {*}[entry lp_fall_ns [dict get $lp_switch fall_ns] \
            "lp falling while enabled to collector current within 1% of its new value"]
set params_file [file join $dir beglna_params.txt]
write_file $params_file "[join $params \n]\n"

# ==============================================================================
# Model
# ==============================================================================

set sources [list [file join $model beglna.sv] [file join $model tb_figures.sv]]
foreach source $sources {
    if {![file exists $source]} {
        fail "$source is missing"
    }
}
set vvp [file join $dir figures.vvp]
if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} output]} {
    fail "iverilog: $output"
}
set status [catch {exec vvp -n $vvp +params=$params_file 2>@1} output]
write_file [file join $dir figures.log] $output
if {$status} {
    fail "vvp: $output"
}
foreach line [split $output "\n"] {
    if {[regexp {(?i)\merror\M|fatal|warning} $line]} {
        fail "model: [string trim $line]"
    }
}

set printed {model_gain_db model_nf_db model_wake_ns model_idd_off_ua model_idd_on_ma model_iip3_dbm
             model_lp_gain_db model_lp_nf_db model_lp_rise_ns model_lp_idd_on_ma model_lp_iip3_dbm}
foreach figure $printed {
    set found [regexp -all -inline -line "^$figure = (\\S+)\\s*$" $output]
    if {[llength $found] != 2 || ![regexp $number [lindex $found 1]]} {
        fail "model printed $figure [expr {[llength $found] / 2}] times or not as a number: $output"
    }
    set figures($figure) [lindex $found 1]
}

# ==============================================================================
# Figures
# ==============================================================================

set s21    [dict get $macro s21_db]
set lp_s21 [dict get $lp_macro s21_db]
puts "# transistors: macro S21 at 30 GHz with the extracted lna_core, lp low and high"
puts "s21_db = $s21"
puts "lp_s21_db = $lp_s21"
puts "# model, from the block parameters"
foreach figure $printed {
    puts "$figure = $figures($figure)"
}
puts [format "gain_error_db = %.4f" [expr {abs($figures(model_gain_db) - $s21)}]]
puts [format "lp_gain_error_db = %.4f" [expr {abs($figures(model_lp_gain_db) - $lp_s21)}]]
puts "# blocks"
puts "stage_gm_ms = [dict get $stage stage_gm_ms]"
puts "stage_rout_ohm = [dict get $stage stage_rout_ohm]"
puts "stage_ic_ma = [dict get $stage stage_ic_ma]"
puts "match_in_loss_db = [dict get $match_in match_in_loss_db]"
puts "match_out_loss_db = [dict get $match_out match_out_loss_db]"
puts "# blocks with lp high, and the mode switch"
puts "lp_stage_gm_ms = [dict get $lp_stage stage_gm_ms]"
puts "lp_stage_rout_ohm = [dict get $lp_stage stage_rout_ohm]"
puts "lp_stage_ic_ma = [dict get $lp_stage stage_ic_ma]"
puts "lp_rise_ns = [dict get $lp_switch rise_ns]"
puts "lp_fall_ns = [dict get $lp_switch fall_ns]"
puts "lp_level_ratio = [dict get $lp_switch level_ratio]"
