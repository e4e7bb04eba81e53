# Parallel fingers of an extracted netlist, merged into one device each
source [file join [file dirname [info script]] textfile.tcl]

namespace eval fingers {}

# Magic writes one MOS line per finger. Fingers with the same model, length, gate and bulk, and the
# same pair of source and drain nets in either order, become one device whose width, areas and
# perimeters are the sums and whose ng is the finger count. Every other line is kept as it is.
proc fingers::merge {text} {
    set out {}
    set order {}
    array set device {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
            if {[regexp -nocase {^\.subckt\s} $line]} {
                set inside 1
            }
            if {[regexp -nocase {^\.ends} $line]} {
                if {!$inside} {
                    error "fingers: .ends without .subckt"
                }
                foreach key $order {
                    lappend out [fingers::line $device($key)]
                }
                set order {}
                array unset device
                set inside 0
            }
            lappend out $line
            continue
        }
        if {!$inside} {
            error "fingers: device outside a subcircuit: $line"
        }

        lassign $words name drain gate source bulk
        set values [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "fingers: bad parameter '$word' in: $line"
            }
            dict set values $key $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "fingers: no $key in: $line"
            }
            dict set values $key [fingers::number [dict get $values $key] $line]
        }
        if {![dict exists $values ng]} {
            dict set values ng 1
        }

        set ends [lsort [list $drain $source]]
        set key [list $model [dict get $values l] $gate $bulk {*}$ends]
        if {![info exists device($key)]} {
            lappend order $key
            set device($key) [list $name $drain $gate $source $bulk $model $values]
            continue
        }
        # a finger turned the other way brings its drain area to the source
        set merged [lindex $device($key) 6]
        set parts {w w ad ad as as pd pd ps ps ng ng}
        if {$drain ne [lindex $device($key) 1]} {
            set parts {w w ad as as ad pd ps ps pd ng ng}
        }
        foreach {part from} $parts {
            dict set merged $part [expr {[dict get $merged $part] + [dict get $values $from]}]
        }
        lset device($key) 6 $merged
    }
    if {$inside} {
        error "fingers: .subckt without .ends"
    }
    return [join $out \n]
}

# A SPICE value with an optional scale suffix, in base units
proc fingers::number {word line} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)$} $word -> mantissa suffix]} {
        error "fingers: bad number '$word' in: $line"
    }
    if {![string is double -strict $mantissa]} {
        error "fingers: bad number '$word' in: $line"
    }
    set factor [expr {$suffix eq {} ? 1.0 : $scale([string tolower $suffix])}]
    return [expr {$mantissa * $factor}]
}

proc fingers::line {device} {
    lassign $device name drain gate source bulk model values
    set words [list $name $drain $gate $source $bulk $model]
    dict for {key value} $values {
        if {$key eq "ng"} {
            lappend words "ng=$value"
        } else {
            lappend words "$key=[format %.6g $value]"
        }
    }
    return [join $words " "]
}

# Reads one netlist and writes the merged one.
proc fingers::merge_file {from to} {
    set text [textfile::read_nonempty $from "extracted netlist"]
    set merged [fingers::merge $text]
    file mkdir [file dirname $to]
    set channel [open $to w]
    puts -nonewline $channel $merged
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    if {[catch {fingers::merge_file {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
