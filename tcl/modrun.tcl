# Whole-modulator runs for the command benches (trim, drift)

namespace eval modrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # signoff's netlist holds only the bench's own cell (trim), the rest come from here
    variable blocks {bias clkgen comp dac exc ota res1 res2}
}

# signed trim code to pin values
proc modrun::code_pins {code} {
    if {![string is integer -strict $code] || $code < -63 || $code > 63} {
        error "trim code out of range: $code"
    }
    if {$code < 0} {
        return [list 1 [expr {-$code}]]
    }
    return [list 0 $code]
}

# baseline imbalance near +-200 fF from a mismatch seed
# Odd seeds give a positive imbalance and even ones a negative, and the magnitude steps by 9 fF
# with the seed, so a trim with a dead or reversed sign leaves about 200 fF.
proc modrun::imbalance {seed} {
    if {![string is integer -strict $seed] || $seed < 0} {
        error "bad seed: '$seed'"
    }
    return [expr {($seed % 2 ? 1 : -1) * (200 - 9 * ($seed % 3))}]
}

# nearest code that cancels an offset, with TRIM6 = 1 subtracting
proc modrun::nearest_code {offset_ff unit_ff} {
    if {![string is double -strict $offset_ff] || ![string is double -strict $unit_ff] || $unit_ff <= 0} {
        error "bad offset or unit: $offset_ff $unit_ff"
    }
    set steps [expr {round(-$offset_ff / $unit_ff)}]
    return [expr {max(-63, min(63, $steps))}]
}

# worst plate excursion beyond the rails that a conversion's log prints, in mV
proc modrun::excursion {log} {
    set lines [regexp -all -inline -line {^plate_excursion_mv\M.*$} $log]
    if {[llength $lines] != 1} {
        error "expected one plate_excursion_mv line, found [llength $lines]"
    }
    set line [lindex $lines 0]
    if {![regexp {^plate_excursion_mv = (\S+)\s*$} $line -> value] || ![regexp $demod::number $value] || $value < 0} {
        error "garbled plate excursion: $line"
    }
    return $value
}

# largest plate excursion over several conversions
proc modrun::worst_excursion {results} {
    if {[llength $results] == 0} {
        error "no conversions"
    }
    set worst 0.0
    foreach result $results {
        if {![dict exists $result excursion_mv]} {
            error "a conversion has no plate excursion"
        }
        set worst [expr {max($worst, [dict get $result excursion_mv])}]
    }
    return $worst
}

proc modrun::write_deck {path title params temp} {
    variable root
    variable blocks
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set out [open $path w]
    puts $out $title
    puts $out ".include $header"
    puts $out ".include $netlist"
    foreach block $blocks {
        puts $out ".include [file join $root spice $block.sp]"
    }
    if {$temp ne ""} {
        puts $out ".temp $temp"
    }
    puts $out ".param [join $params { }]"
    puts $out ".include [file join $root spice ardiq.sp]"
    puts $out ".include [file join $root benches modulator.inc]"
    puts $out ".end"
    close $out
}

# one conversion in its own folder, returns the demodulated result
# window is the number of cycles in the demodulation window.
proc modrun::convert {folder x_ff imbalance_ff code window {temp ""}} {
    if {![string is integer -strict $window] || $window < 2 || $window % 2} {
        error "bad window: '$window'"
    }
    lassign [code_pins $code] sign magnitude
    file mkdir $folder
    set deck [file join $folder run.sp]
    write_deck $deck "Ardiq conversion, x = $x_ff fF, code $code" \
        [list x_ff=$x_ff imbalance_ff=$imbalance_ff trim_sign=$sign trim_mag=$magnitude window=$window] $temp

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
    set log [textfile::read_nonempty [file join $folder run.log] {ngspice log}]
    if {[regexp -line {^.*(Error|error:|Timestep too small|aborted).*$} $log line]} {
        error "ngspice reported an error in $folder: $line"
    }
    set result [demod::run $folder]
    dict set result excursion_mv [excursion $log]
    set parameters [demod::read_parameters [file join $folder mod.par]]
    if {![dict exists $parameters cunit_ff]} {
        error "no cunit_ff in $folder/mod.par"
    }
    dict set result cunit_ff [dict get $parameters cunit_ff]
    return $result
}
