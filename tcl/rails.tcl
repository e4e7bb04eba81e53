# Worst excursion of any node beyond VSS or VDD, from an ngspice binary raw file
package require Tcl 8.6

namespace eval rails {}

# Header of a real-valued raw file: variable names, point count and the offset of the data.
proc rails::read_header {channel path} {
    set names {}
    set count -1
    set points -1
    set flags {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^Flags:\s*(\S+)} $line -> flags]} {
            continue
        }
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
            continue
        }
        if {[string match Variables:* $line]} {
            if {$count < 1} {
                error "$path: variables before their count"
            }
            for {set index 0} {$index < $count} {incr index} {
                if {[gets $channel entry] < 0 || ![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $entry -> number name] || $number != $index} {
                    error "$path: garbled variable list at entry $index"
                }
                lappend names [string tolower $name]
            }
            continue
        }
        if {$line eq "Binary:"} {
            if {$flags ne "real"} {
                error "$path: expected real data, found flags '$flags'"
            }
            if {![llength $names] || $points < 1} {
                error "$path: no variables or no points"
            }
            return [list $names $points [tell $channel]]
        }
    }
    error "$path: no binary data section"
}

# Returns a dict: excursion_v (the worst, 0 when every node stays within the rails), node, time_s
# and end_s, the last time point.
# The upper rail is the node named by supply at the same time point. Every variable other than the
# time scale must be a node voltage.
proc rails::worst {path {supply v(vdd)}} {
    if {![file isfile $path]} {
        error "no raw file at $path"
    }
    set channel [open $path rb]
    try {
        lassign [read_header $channel $path] names points offset
        set data [read $channel]
    } finally {
        close $channel
    }

    set count [llength $names]
    if {[lindex $names 0] ne "time"} {
        error "$path: the first variable is [lindex $names 0], not time"
    }
    set supplyIndex [lsearch -exact $names $supply]
    if {$supplyIndex < 1} {
        error "$path: no $supply"
    }
    foreach name [lrange $names 1 end] {
        if {![string match v(*) $name]} {
            error "$path: $name is not a node voltage"
        }
    }
    set rowBytes [expr {8 * $count}]
    if {[string length $data] != $points * $rowBytes} {
        error "$path: [string length $data] bytes of data for $points points of $count variables"
    }

    set worst 0.0
    set node {}
    set time 0.0
    for {set point 0} {$point < $points} {incr point} {
        binary scan $data @[expr {$point * $rowBytes}]q$count row
        set voltages [lrange $row 1 end]
        set low [tcl::mathfunc::min {*}$voltages]
        set top [tcl::mathfunc::max {*}$voltages]
        if {-$low > $worst} {
            set worst [expr {-$low}]
            set node [lindex $names [expr {[lsearch -exact -real $voltages $low] + 1}]]
            set time [lindex $row 0]
        }
        set high [expr {$top - [lindex $row $supplyIndex]}]
        if {$high > $worst} {
            set worst $high
            set node [lindex $names [expr {[lsearch -exact -real $voltages $top] + 1}]]
            set time [lindex $row 0]
        }
    }
    return [dict create excursion_v $worst node $node time_s $time end_s [lindex $row 0]]
}
