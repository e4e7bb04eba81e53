# Demodulation of the modulator bit stream on the fs/4 carrier
source [file join [file dirname [info script]] textfile.tcl]
package require Tcl 8.6

namespace eval demod {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable keys {vdd cdac_ff x_ff start_ns settle window}

    # carrier weight for each CPH value
    variable carrier {1 0 -1 0}
}

proc demod::read_parameters {path} {
    variable keys

    set parameters [textfile::read_numbers $path {parameter file}]

    foreach key $keys {
        if {![dict exists $parameters $key]} {
            error "$path: no $key"
        }
    }
    foreach key {settle window} {
        set value [dict get $parameters $key]
        if {$value != floor($value) || $value < 0} {
            error "$path: $key must be a whole number"
        }
        dict set parameters $key [expr {int($value)}]
    }
    if {[dict get $parameters window] < 2 || [dict get $parameters window] % 2} {
        error "$path: window must be even and at least 2"
    }
    foreach key {vdd cdac_ff} {
        if {[dict get $parameters $key] <= 0} {
            error "$path: $key must be positive"
        }
    }
    return $parameters
}

# Reads the wrdata table of clk, bs, cph1 and cph0.
proc demod::read_waves {path} {
    set waves [dict create time {} clk {} bs {} cph1 {} cph0 {}]
    foreach row [textfile::read_wrdata $path 4] {
        foreach name {time clk bs cph1 cph0} value $row {
            dict lappend waves $name $value
        }
    }
    return $waves
}

# Linear interpolation of values at t, which must lie inside times
proc demod::interpolate {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times $low] || $t > [lindex $times $high]} {
        error "no data at [format %.4g $t] s"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

proc demod::bit {level vdd name t} {
    if {$level < 0.2 * $vdd} {
        return 0
    }
    if {$level > 0.8 * $vdd} {
        return 1
    }
    error "$name at [format %.4g $t] s is [format %.3f $level] V, neither 0 nor 1"
}

# Returns one {bs cph} pair for each CLK edge after start (in s), sampled at offset from the edge.
# The bench samples 2 ns ahead of the rising edge, where BS and CPH of the cycle are steady.
proc demod::sample {waves vdd start {offset -2e-9} {edge rising}} {
    set times [dict get $waves time]
    set clk [dict get $waves clk]
    set threshold [expr {$vdd / 2.0}]
    set sign [expr {$edge eq "rising" ? 1 : -1}]

    set samples {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set before [expr {$sign * ([lindex $clk [expr {$i - 1}]] - $threshold)}]
        set after [expr {$sign * ([lindex $clk $i] - $threshold)}]
        if {!($before < 0 && $after >= 0)} {
            continue
        }

        # crossing time
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set crossing [expr {$t0 + ($t1 - $t0) * (-$before) / ($after - $before)}]
        if {$crossing <= $start} {
            continue
        }

        set t [expr {$crossing + $offset}]
        set bits {}
        foreach name {bs cph1 cph0} {
            set level [interpolate $times [dict get $waves $name] $t]
            lappend bits [bit $level $vdd $name $t]
        }
        lassign $bits bs cph1 cph0
        lappend samples [list $bs [expr {2 * $cph1 + $cph0}]]
    }
    return $samples
}

# Triangular (sinc2) weighted correlation of BS with the carrier, D in -1..+1
proc demod::correlate {samples settle window} {
    variable carrier

    if {[llength $samples] < $settle + $window} {
        error "[llength $samples] clock edges, [expr {$settle + $window}] needed"
    }

    # phase must advance by one every cycle
    set previous [lindex $samples 0 1]
    for {set i 1} {$i < [llength $samples]} {incr i} {
        set cph [lindex $samples $i 1]
        if {$cph != ($previous + 1) % 4} {
            error "CPH went from $previous to $cph at sample $i"
        }
        set previous $cph
    }

    set numerator 0.0
    set denominator 0.0
    for {set i 0} {$i < $window} {incr i} {
        lassign [lindex $samples [expr {$settle + $i}]] bs cph
        set weight [expr {$i < $window / 2 ? $i + 1 : $window - $i}]
        set c [lindex $carrier $cph]
        set v [expr {$bs ? 1 : -1}]
        set numerator [expr {$numerator + $weight * $v * $c}]
        set denominator [expr {$denominator + $weight * abs($c)}]
    }
    expr {$numerator / $denominator}
}

# Figures of one run folder: d, estimate_ff, error_ff and cdac_ff
proc demod::run {folder} {
    set parameters [read_parameters [file join $folder mod.par]]
    set waves [read_waves [file join $folder mod.dat]]

    set vdd [dict get $parameters vdd]
    set start [expr {[dict get $parameters start_ns] * 1e-9}]
    set samples [sample $waves $vdd $start]
    set d [correlate $samples [dict get $parameters settle] [dict get $parameters window]]

    set cdac [dict get $parameters cdac_ff]
    set estimate [expr {2.0 * $cdac * $d}]
    dict create d $d estimate_ff $estimate \
        error_ff [expr {abs($estimate - [dict get $parameters x_ff])}] cdac_ff $cdac
}

# CPU seconds a simulated clock cycle, from the analysis time that ngspice's "rusage time"
# writes to the run's log and the cycle count in mod.par
proc demod::cost {folder} {
    variable number
    set parameters [read_parameters [file join $folder mod.par]]
    if {![dict exists $parameters cycles] || [dict get $parameters cycles] <= 0} {
        error "$folder/mod.par: no positive cycles"
    }
    set log [textfile::read_nonempty [file join $folder run.log] {ngspice log}]
    set found [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)\s*$} $log]
    if {[llength $found] != 2} {
        error "$folder/run.log: expected one analysis time, found [expr {[llength $found] / 2}]"
    }
    set seconds [lindex $found 1]
    if {![regexp $number $seconds] || $seconds <= 0} {
        error "$folder/run.log: analysis time '$seconds' is not a positive number"
    }
    return [expr {double($seconds) / [dict get $parameters cycles]}]
}

