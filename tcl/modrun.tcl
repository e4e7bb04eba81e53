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

# Trim of each bit alone, {pos {w0 .. w5} neg {w0 .. w5}} in fF of x, from one line "code x_ff" for
# each of the codes +-1, +-2, +-4, +-8, +-16 and +-32
proc modrun::read_weights {path} {
    set text [textfile::read_nonempty $path {weight table}]
    set table [dict create]
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is integer -strict [lindex $fields 0]]
                || ![regexp $demod::number [lindex $fields 1]]} {
            error "$path: garbled line '$line'"
        }
        lassign $fields code value
        if {[dict exists $table $code]} {
            error "$path: code $code repeated"
        }
        dict set table $code [expr {double($value)}]
    }
    set weights [dict create pos {} neg {}]
    foreach bit {0 1 2 3 4 5} {
        set unit [expr {1 << $bit}]
        foreach side {pos neg} code [list $unit -$unit] {
            if {![dict exists $table $code]} {
                error "$path: no code $code"
            }
            set value [dict get $table $code]
            if {($side eq "pos") != ($value > 0)} {
                error "$path: code $code trims [format %.2f $value] fF, the wrong sign"
            }
            dict lappend weights $side $value
        }
    }
    return $weights
}

# the code whose trim, from the bit weights, best cancels an offset; TRIM6 = 1 subtracts
proc modrun::nearest_code {offset_ff weights} {
    if {![string is double -strict $offset_ff]} {
        error "bad offset: '$offset_ff'"
    }
    foreach side {pos neg} {
        if {![dict exists $weights $side] || [llength [dict get $weights $side]] != 6} {
            error "bad weights: '$weights'"
        }
    }
    set best 0
    set left [expr {abs($offset_ff)}]
    for {set code -63} {$code <= 63} {incr code} {
        set side [expr {$code < 0 ? "neg" : "pos"}]
        set trim 0.0
        foreach bit {0 1 2 3 4 5} weight [dict get $weights $side] {
            if {abs($code) & (1 << $bit)} {
                set trim [expr {$trim + $weight}]
            }
        }
        set residual [expr {abs($offset_ff + $trim)}]
        if {$residual < $left || ($residual == $left && abs($code) < abs($best))} {
            set best $code
            set left $residual
        }
    }
    return $best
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

# Charge run of the sample's own trim array: each bit alone at both signs, one excitation edge into
# virtual grounds and 145 ns of settling, about what a P2 leaves. Returns the bit weights.
proc modrun::weights {folder} {
    file mkdir $folder
    set out [open [file join $folder run.sp] w]
    puts $out "Ardiq trim bit weights"
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out {
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vexl exl 0 pulse(0 {vdd} 5n 1n 1n 1u 2u)
Vsump sump 0 0
Vsumn sumn 0 0
Fchgp 0 chgp Vsump 1
Cchgp chgp 0 1p
Rchgp chgp 0 1e12
Fchgn 0 chgn Vsumn 1
Cchgn chgn 0 1p
Rchgn chgn 0 1e12
Xtrim t6 t5 t4 t3 t2 t1 t0 exl sump sumn vdd vss vref trim

.control
option noinit
save chgp chgn vdd vref_src
op
setplot const
let vddlevel = op1.vdd
let vreflevel = op1.vref_src
destroy op1
}
    foreach code {1 2 4 8 16 32 -1 -2 -4 -8 -16 -32} {
        lassign [code_pins $code] sign magnitude
        puts $out "alter vt6 dc = [expr {$sign ? {vddlevel} : 0}]"
        foreach bit {0 1 2 3 4 5} {
            puts $out "alter vt$bit dc = [expr {$magnitude == (1 << $bit) ? {vddlevel} : 0}]"
        }
        puts $out "tran 0.5n 150n"
        puts $out "let n = length(time)"
        puts $out "let xff = 1000 * (chgp\[n-1\] - chgp\[0\] - chgn\[n-1\] + chgn\[0\]) / (2 * vreflevel)"
        puts $out "echo \"$code \$&xff\" >> weights.dat"
        puts $out "destroy \$curplot"
        puts $out "setplot const"
    }
    puts $out {.endc
.end}
    close $out

    file delete [file join $folder weights.dat]
    simulate $folder
    return [read_weights [file join $folder weights.dat]]
}

# runs the deck run.sp of a folder and returns its log, failing on any error or stop
proc modrun::simulate {folder} {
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
    return $log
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

    set log [simulate $folder]
    set result [demod::run $folder]
    dict set result excursion_mv [excursion $log]
    set parameters [demod::read_parameters [file join $folder mod.par]]
    if {![dict exists $parameters cunit_ff]} {
        error "no cunit_ff in $folder/mod.par"
    }
    dict set result cunit_ff [dict get $parameters cunit_ff]
    return $result
}
