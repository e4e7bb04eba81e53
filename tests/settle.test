# Tests of the settling measurement
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl settle.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] settle-[pid]]
file mkdir $scratch

# Record of y1 and P2 at 1 ns steps: P2 at mid-rail at each edge and at the end of its length,
# with 2 ns ramps, and y1 moving from its
# value before the edge towards rest + step with an exponential error of the given amplitude
# and time constant.
proc record {edges {stop 12e-6}} {
    set rows {}
    set level 0.0
    for {set index 0} {$index * 1e-9 <= $stop} {incr index} {
        set t [expr {$index * 1e-9}]
        set p2 0.0
        set y $level
        foreach edge $edges {
            lassign $edge start length rest amplitude tau
            set end [expr {$start + $length}]
            if {$t > $start - 1e-9 && $t < $end + 1e-9} {
                set p2 [expr {1.2 * min(1.0, ($t - $start + 1e-9) / 2e-9, ($end + 1e-9 - $t) / 2e-9)}]
            }
            if {$t >= $start} {
                set y [expr {$rest + $amplitude * exp(-($t - $start) / $tau)}]
            }
        }
        lappend rows [list $t $y $p2]
    }
    return $rows
}

proc write_waves {path rows} {
    set channel [open $path w]
    foreach row $rows {
        lassign $row t y p2
        puts $channel [format "%.9e %.9e %.9e %.9e" $t $y $t $p2]
    }
    close $channel
    return $path
}

proc write_par {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc near {value expected {allowed 0.2}} {
    expr {abs($value - $expected) <= $allowed}
}

test settle-1 {an exponential error settles at tau times ln(amplitude over tolerance)} {
    set rows [record {{1e-6 3.3e-6 0.2 -0.05 20e-9}}]
    set held [lindex [settle::held_edges $rows 1.2 3.1e-6 1e-4] 0]
    list [near [expr {[dict get $held settle_s] * 1e9}] [expr {20 * log(500)}]] \
        [format %.1f [expr {[dict get $held step_v] * 1e3}]]
} {1 200.0}

test settle-2 {twice the time constant takes twice as long, and the sign of the error does not matter} {
    set slow [lindex [settle::held_edges [record {{1e-6 3.3e-6 0.2 0.05 40e-9}}] 1.2 3.1e-6 1e-4] 0]
    near [expr {[dict get $slow settle_s] * 1e9}] [expr {40 * log(500)}]
} 1

test settle-3 {a falling step keeps its sign, and the error at 195 ns is read against the rest value} {
    set held [lindex [settle::held_edges [record {{1e-6 3.3e-6 -0.3 0.3 50e-9}}] 1.2 3.1e-6 1e-4] 0]
    list [format %.1f [expr {[dict get $held step_v] * 1e3}]] \
        [near [expr {[dict get $held error_195_v] * 1e3}] [expr {300 * exp(-195.0 / 50)}] 0.01]
} {-300.0 1}

test settle-4 {a P2 no longer than the rest time is skipped, and an error within the tolerance settles at once} {
    set rows [record {{0.5e-6 0.19e-6 0.1 0.02 20e-9} {1e-6 3.3e-6 0.1 0.00005 20e-9}}]
    set results [settle::held_edges $rows 1.2 3.1e-6 1e-4]
    list [llength $results] [format %.1f [expr {[dict get [lindex $results 0] edge_s] * 1e6}]] \
        [dict get [lindex $results 0] settle_s]
} {1 1.0 0.0}

test settle-5 {an error still outside the tolerance at the end of the window counts as the whole window} {
    set held [lindex [settle::held_edges [record {{1e-6 3.3e-6 0.2 0.05 500e-9}}] 1.2 3.1e-6 1e-4] 0]
    expr {[dict get $held settle_s] == 1e-6}
} 1

test settle-6 {the worst is found whichever case and index hold it} {
    set a [list {{settle_s 1e-7}} {{settle_s 2e-7}}]
    set first [list [list 250 {{settle_s 1e-7} {settle_s 1.5e-7}}] [list 500 {{settle_s 1.9e-7} {settle_s 0.5e-7}}]]
    set second [list [list 500 {{settle_s 0.5e-7} {settle_s 1.9e-7}}] [list 250 {{settle_s 1.5e-7} {settle_s 1e-7}}]]
    list [settle::worst $first] [settle::worst $second]
} {{1.9e-7 500 0} {1.9e-7 500 1}}

test settle-7 {a whole folder: tolerance from the full-scale step, every case with its held P2s} {
    set folder [file join $scratch folder]
    file mkdir $folder
    write_waves [file join $folder a.dat] [record {{1e-6 3.3e-6 0.2 -0.05 20e-9} {5e-6 3.3e-6 0.1 0.05 30e-9}}]
    write_par [file join $folder settle.par] {
        {full_scale_v 0.2} {vdd 1.2} {rest_s 3.1e-6} {holds 2} {case 500 a.dat}
    }
    lassign [settle::run $folder] tolerance cases
    set checks {}
    foreach held [lindex $cases 0 1] tau {20 30} {
        lappend checks [near [expr {[dict get $held settle_s] * 1e9}] [expr {$tau * log(500)}]]
    }
    list [format %.4g $tolerance] $checks
} {0.0001 {1 1}}

test settle-8 {fewer held P2s than the bench made fails} {
    set folder [file join $scratch short]
    file mkdir $folder
    write_waves [file join $folder a.dat] [record {{1e-6 3.3e-6 0.2 -0.05 20e-9}}]
    write_par [file join $folder settle.par] {{full_scale_v 0.2} {vdd 1.2} {rest_s 3.1e-6} {holds 4} {case 500 a.dat}}
    list [catch {settle::run $folder} message] $message
} {1 {case 500: 1 held P2s, expected 4}}

test settle-9 {a missing waveform file fails} {
    set folder [file join $scratch missing]
    file mkdir $folder
    write_par [file join $folder settle.par] {{full_scale_v 0.2} {vdd 1.2} {rest_s 3.1e-6} {holds 1} {case 500 a.dat}}
    list [catch {settle::run $folder} message] [string match "no waveform file at *" $message]
} {1 1}

test settle-10 {a garbled line fails} {
    set path [file join $scratch garbled.dat]
    set channel [open $path w]
    puts $channel "0 0.1 0 0\n1e-9 0.1 1e-9"
    close $channel
    list [catch {settle::read_waves $path} message] $message
} [list 1 "$scratch/garbled.dat line 2: expected 4 columns"]

test settle-11 {a record that ends before the last P2 has lasted the rest time fails} {
    set folder [file join $scratch ended]
    file mkdir $folder
    write_waves [file join $folder a.dat] [record {{1e-6 3.3e-6 0.2 -0.05 20e-9}} 3e-6]
    write_par [file join $folder settle.par] {{full_scale_v 0.2} {vdd 1.2} {rest_s 3.1e-6} {holds 1} {case 500 a.dat}}
    list [catch {settle::run $folder} message] $message
} {1 {case 500: 0 held P2s, expected 1}}

test settle-12 {a P2 still high at the end of the record counts once it has lasted the rest time} {
    set rows [record {{1e-6 3.3e-6 0.2 -0.05 20e-9}} 4.2e-6]
    llength [settle::held_edges $rows 1.2 3.1e-6 1e-4]
} 1

test settle-13 {a parameter file without the full-scale step fails} {
    set folder [file join $scratch nofull]
    file mkdir $folder
    write_par [file join $folder settle.par] {{vdd 1.2} {rest_s 3.1e-6} {holds 1} {case 500 a.dat}}
    list [catch {settle::run $folder} message] $message
} [list 1 "$scratch/nofull/settle.par: no full_scale_v"]

file delete -force $scratch
cleanupTests
