# Settling of y1 in the held P2s of a running conversion
source [file join [file dirname [info script]] textfile.tcl]
package require Tcl 8.6

namespace eval settle {
    # only the first microsecond after each P2 edge is searched
    variable window 1e-6
}

# Reads settle.par: full_scale_v, vdd, rest_s, holds, and one "case NAME FILE" line per run.
proc settle::read_parameters {path} {
    set parameters [textfile::read_numbers $path {parameter file} {} {case 2}]

    foreach key {full_scale_v vdd rest_s holds} {
        if {![dict exists $parameters $key]} {
            error "$path: no $key"
        }
        if {[dict get $parameters $key] <= 0} {
            error "$path: $key must be positive"
        }
    }
    if {![llength [dict get $parameters case]]} {
        error "$path: no case"
    }
    return $parameters
}

# Reads the wrdata table of y1 and P2, one {time y1 p2} a line.
proc settle::read_waves {path} {
    textfile::read_wrdata $path 2
}

# y1 at a time, linear between points
proc settle::value_at {rows time} {
    set previous {}
    foreach row $rows {
        lassign $row t y
        if {$t >= $time} {
            if {$previous eq {} || $t == [lindex $previous 0]} {
                return $y
            }
            lassign $previous t0 y0
            return [expr {$y0 + ($y - $y0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    error "time $time is past the end of the record"
}

# Returns a list with one dict per held P2 (a P2 longer than rest_s): edge_s, step_v, settle_s and
# error_195_v. The rest value is y1 at rest_s after the edge, which the record must reach, and the
# window is shorter than rest_s. settle_s is the time from the edge
# until the error last falls within the tolerance, interpolated between points, and it is the
# whole window when the error is still outside at its end.
proc settle::held_edges {rows vdd rest_s tolerance} {
    variable window
    set half [expr {$vdd / 2.0}]

    # P2 rising and falling edges at mid-rail
    set edges {}
    set rise {}
    set previous {}
    foreach row $rows {
        if {$previous ne {}} {
            lassign $previous t0 y0 p0
            lassign $row t1 y1 p1
            if {$p0 < $half && $p1 >= $half} {
                set rise [expr {$t0 + ($half - $p0) * ($t1 - $t0) / ($p1 - $p0)}]
            } elseif {$p0 >= $half && $p1 < $half && $rise ne {}} {
                set fall [expr {$t0 + ($half - $p0) * ($t1 - $t0) / ($p1 - $p0)}]
                lappend edges [list $rise $fall]
                set rise {}
            }
        }
        set previous $row
    }

    # a P2 still high at the end of the record lasts at least until then
    if {$rise ne {}} {
        lappend edges [list $rise [lindex $rows end 0]]
    }

    set results {}
    foreach edge $edges {
        lassign $edge start end
        if {$end - $start <= $rest_s} {
            continue
        }
        set rest [value_at $rows [expr {$start + $rest_s}]]
        set before [value_at $rows [expr {$start - 1e-9}]]
        set stop [expr {$start + $window}]

        # last point outside the tolerance within the window, and the point after it
        set outside {}
        set after {}
        foreach row $rows {
            lassign $row t y
            if {$t < $start} {
                continue
            }
            if {$t > $stop} {
                break
            }
            set error [expr {abs($y - $rest)}]
            if {$error > $tolerance} {
                set outside [list $t $error]
                set after {}
            } elseif {$outside ne {} && $after eq {}} {
                set after [list $t $error]
            }
        }
        if {$outside eq {}} {
            set settled 0.0
        } elseif {$after eq {}} {
            set settled $window
        } else {
            lassign $outside t0 e0
            lassign $after t1 e1
            set settled [expr {$t0 - $start + ($e0 - $tolerance) * ($t1 - $t0) / ($e0 - $e1)}]
        }
        lappend results [dict create edge_s $start step_v [expr {$rest - $before}] settle_s $settled \
            error_195_v [expr {[value_at $rows [expr {$start + 195e-9}]] - $rest}]]
    }
    return $results
}

# Every case of a bench folder: a list of {name results}, with the count of held P2s checked.
proc settle::run {folder} {
    set parameters [read_parameters [file join $folder settle.par]]
    set tolerance [expr {5e-4 * [dict get $parameters full_scale_v]}]
    set holds [expr {int([dict get $parameters holds])}]

    set cases {}
    foreach case [dict get $parameters case] {
        lassign $case name file
        set rows [read_waves [file join $folder $file]]
        set results [held_edges $rows [dict get $parameters vdd] [dict get $parameters rest_s] $tolerance]
        if {[llength $results] != $holds} {
            error "case $name: [llength $results] held P2s, expected $holds"
        }
        lappend cases [list $name $results]
    }
    return [list $tolerance $cases]
}

# The longest settling time over every held P2 of every case, with its case and index.
proc settle::worst {cases} {
    set worst {}
    foreach case $cases {
        lassign $case name results
        set index 0
        foreach held $results {
            set time [dict get $held settle_s]
            if {$worst eq {} || $time > [lindex $worst 0]} {
                set worst [list $time $name $index]
            }
            incr index
        }
    }
    if {$worst eq {}} {
        error "no held P2"
    }
    return $worst
}
