# Cost of simulated clock cycles from ngspice's reports, and the MOS count of a netlist
source [file join [file dirname [info script]] textfile.tcl]
package require Tcl 8.6

namespace eval cost {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable counters {
        seconds {Total analysis time \(seconds\)}
        iterations {Transient iterations}
        points {Transient timepoints}
    }
}

# The log holds two reports, one at the end of reset and one at the end of the run. Returns the
# CPU seconds and accepted points of a cycle and the Newton iterations of a point after reset.
proc cost::per_cycle {log cycles} {
    variable number
    variable counters
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "bad cycle count: '$cycles'"
    }
    set totals [dict create]
    foreach {name label} $counters {
        set found [regexp -all -inline -line "^$label = (\\S+)\\s*\$" $log]
        if {[llength $found] != 4} {
            error "expected two reports of '[string map {\\ {}} $label]', found [expr {[llength $found] / 2}]"
        }
        lassign $found -> first -> second
        foreach value [list $first $second] {
            if {![regexp $number $value]} {
                error "garbled count '$value'"
            }
        }
        if {$second <= $first} {
            error "[string map {\\ {}} $label] did not grow after reset"
        }
        dict set totals $name [expr {double($second) - double($first)}]
    }
    dict create cpu_s_per_cycle [expr {[dict get $totals seconds] / $cycles}] \
        points_per_cycle [expr {[dict get $totals points] / $cycles}] \
        iterations_per_point [expr {[dict get $totals iterations] / [dict get $totals points]}]
}

# MOS devices under a subcircuit, counting each instance of a subcircuit in full
proc cost::mos_count {text top} {
    set text [regsub -all {\n\+} $text { }]
    set definitions [dict create]
    set current {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {![llength $fields] || [string match {\**} [lindex $fields 0]]} {
            continue
        }
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex $fields 1]]
            dict set definitions $current {}
        } elseif {$keyword eq ".ends"} {
            set current {}
        } elseif {$current ne {} && [string match x* $keyword]} {
            set names [lsearch -all -inline -not -glob [lrange $fields 1 end] *=*]
            dict lappend definitions $current [string tolower [lindex $names end]]
        }
    }
    set top [string tolower $top]
    if {![dict exists $definitions $top]} {
        error "no subcircuit $top"
    }
    count_in $definitions $top {}
}

proc cost::count_in {definitions name path} {
    if {$name in $path} {
        error "subcircuit $name contains itself"
    }
    set total 0
    foreach child [dict get $definitions $name] {
        if {$child in {sg13_lv_nmos sg13_lv_pmos}} {
            incr total
        } elseif {[dict exists $definitions $child]} {
            incr total [count_in $definitions $child [concat $path $name]]
        }
    }
    return $total
}
