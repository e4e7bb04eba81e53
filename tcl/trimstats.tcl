# Range and step figures of the trim array, from the "code x_ff" table of trim_array
source [file join [file dirname [info script]] textfile.tcl]
package require Tcl 8.6

namespace eval trimstats {
    variable full 63
    variable integer {^[-+]?(0|[1-9][0-9]*)$}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Returns a dict from signed code to x in fF, with every code from -63 to +63 exactly once.
proc trimstats::read_table {path} {
    variable full
    variable integer
    variable number

    set text [textfile::read_nonempty $path {table}]

    set table [dict create]
    set lineNumber 0
    foreach line [split [string trimright $text] \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $lineNumber: expected a code and a value"
        }
        lassign $fields code x
        if {![regexp $integer $code] || abs($code) > $full} {
            error "$path line $lineNumber: bad code"
        }
        if {![regexp $number $x]} {
            error "$path line $lineNumber: bad value"
        }
        set code [expr {$code}]
        if {[dict exists $table $code]} {
            error "$path line $lineNumber: code $code repeated"
        }
        dict set table $code [expr {double($x)}]
    }

    for {set code -$full} {$code <= $full} {incr code} {
        if {![dict exists $table $code]} {
            error "$path: code $code missing"
        }
    }
    return $table
}

# Steps run from each code to the next one up, so a non-monotonic array gives a negative step_min_ff.
# The negative range is the negated value at -63, which stays negative if the sign is swapped.
proc trimstats::figures {table} {
    variable full

    set steps {}
    for {set code -$full} {$code < $full} {incr code} {
        lappend steps [expr {[dict get $table [expr {$code + 1}]] - [dict get $table $code]}]
    }
    set steps [lsort -real $steps]

    dict create \
        range_pos_ff [dict get $table $full] \
        range_neg_ff [expr {-[dict get $table -$full]}] \
        step_max_ff [lindex $steps end] \
        step_min_ff [lindex $steps 0]
}
