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

# nearest code that cancels an offset, with TRIM6 = 1 subtracting
proc modrun::nearest_code {offset_ff unit_ff} {
    if {![string is double -strict $offset_ff] || ![string is double -strict $unit_ff] || $unit_ff <= 0} {
        error "bad offset or unit: $offset_ff $unit_ff"
    }
    set steps [expr {round(-$offset_ff / $unit_ff)}]
    return [expr {max(-63, min(63, $steps))}]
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
proc modrun::convert {folder x_ff imbalance_ff code {temp ""}} {
    lassign [code_pins $code] sign magnitude
    file mkdir $folder
    set deck [file join $folder run.sp]
    write_deck $deck "Ardiq conversion, x = $x_ff fF, code $code" \
        [list x_ff=$x_ff imbalance_ff=$imbalance_ff trim_sign=$sign trim_mag=$magnitude] $temp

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
    set parameters [demod::read_parameters [file join $folder mod.par]]
    if {![dict exists $parameters cunit_ff]} {
        error "no cunit_ff in $folder/mod.par"
    }
    dict set result cunit_ff [dict get $parameters cunit_ff]
    return $result
}
