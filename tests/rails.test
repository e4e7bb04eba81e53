# Tests of the rail excursion reader
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rails.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rails-[pid]]
file mkdir $scratch

# Binary raw file as ngspice writes it, one row of doubles per time point
proc write_raw {path names rows {flags real} {points {}}} {
    if {$points eq {}} {
        set points [llength $rows]
    }
    set channel [open $path wb]
    puts -nonewline $channel "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: $flags\n"
    puts -nonewline $channel "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        puts -nonewline $channel "\t$index\t$name\t[expr {$index ? {voltage} : {time}}]\n"
        incr index
    }
    puts -nonewline $channel "Binary:\n"
    foreach row $rows {
        puts -nonewline $channel [binary format q* $row]
    }
    close $channel
    return $path
}

set names {time v(vdd) v(a) v(b)}

test rails-1 {a node below VSS is found with its value, name and time} {
    set path [write_raw [file join $scratch below.raw] $names {
        {0 1.2 0.5 0.6} {1e-9 1.2 -0.13 0.6} {2e-9 1.2 -0.05 0.6}
    }]
    set result [rails::worst $path]
    list [format %.3f [dict get $result excursion_v]] [dict get $result node] [format %g [dict get $result time_s]] \
        [format %g [dict get $result end_s]]
} {0.130 v(a) 1e-09 2e-09}

test rails-2 {a node above VDD counts against VDD at the same point, not its final value} {
    set path [write_raw [file join $scratch above.raw] $names {
        {0 0.3 0.2 0.45} {1e-9 1.2 0.5 1.27} {2e-9 1.2 0.5 0.6}
    }]
    set result [rails::worst $path]
    list [format %.3f [dict get $result excursion_v]] [dict get $result node] [dict get $result time_s]
} {0.150 v(b) 0.0}

test rails-3 {the larger of a low and a high excursion wins, in both orders} {
    set first [write_raw [file join $scratch order1.raw] $names {
        {0 1.2 -0.10 0.6} {1e-9 1.2 0.5 1.45}
    }]
    set second [write_raw [file join $scratch order2.raw] $names {
        {0 1.2 0.5 1.45} {1e-9 1.2 -0.10 0.6}
    }]
    set a [rails::worst $first]
    set b [rails::worst $second]
    list [format %.2f [dict get $a excursion_v]] [dict get $a node] [format %.2f [dict get $b excursion_v]] [dict get $b node]
} {0.25 v(b) 0.25 v(b)}

test rails-4 {every node within the rails gives zero} {
    set path [write_raw [file join $scratch inside.raw] $names {
        {0 1.2 0.0 1.2} {1e-9 1.2 0.3 0.9}
    }]
    dict get [rails::worst $path] excursion_v
} 0.0

test rails-5 {a missing file fails} -body {
    rails::worst [file join $scratch none.raw]
} -returnCodes error -match glob -result {no raw file at *}

test rails-6 {a file cut short fails} -body {
    set path [write_raw [file join $scratch short.raw] $names {{0 1.2 0.5 0.6}} real 3]
    rails::worst $path
} -returnCodes error -match glob -result {*bytes of data for 3 points*}

test rails-7 {complex data fails} -body {
    set path [write_raw [file join $scratch complex.raw] $names {{0 1.2 0.5 0.6}} complex]
    rails::worst $path
} -returnCodes error -match glob -result {*expected real data*}

test rails-8 {a file without the supply fails} -body {
    set path [write_raw [file join $scratch nosupply.raw] {time v(a)} {{0 0.5}}]
    rails::worst $path
} -returnCodes error -match glob -result {*no v(vdd)}

test rails-9 {a current among the variables fails} -body {
    set path [write_raw [file join $scratch current.raw] {time v(vdd) i(vdds)} {{0 1.2 -0.5}}]
    rails::worst $path
} -returnCodes error -match glob -result {*i(vdds) is not a node voltage}

test rails-10 {text instead of a raw file fails} -body {
    set path [file join $scratch garbled.raw]
    set channel [open $path w]
    puts $channel "time v(vdd)\n0 1.2"
    close $channel
    rails::worst $path
} -returnCodes error -match glob -result {*no binary data section}

file delete -force $scratch
cleanupTests
