# Tests of the trim table reader and its figures
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trimstats.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trimstats-[pid]]
file mkdir $scratch

# table from x(-63) and 126 steps, written as the bench writes it
proc table_from_steps {start steps} {
    set lines {}
    set x $start
    set code -63
    lappend lines "$code $x"
    foreach step $steps {
        set x [expr {$x + $step}]
        incr code
        lappend lines "$code $x"
    }
    join $lines \n
}

proc write_table {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc figures_of {name text} {
    trimstats::figures [trimstats::read_table [write_table $name $text]]
}

proc rounded {figures} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.3f $value]
    }
    return $result
}

set uniform [lrepeat 126 6.0]

# known arrays
test trimstats-1.1 {uniform array, ranges differ so a swap shows} -body {
    rounded [figures_of uniform.dat [table_from_steps -370.0 $uniform]]
} -result {range_pos_ff 386.000 range_neg_ff 370.000 step_max_ff 6.000 step_min_ff 6.000}

test trimstats-1.2 {largest step first, smallest last} -body {
    set steps [lreplace $uniform 0 0 7.5]
    set steps [lreplace $steps end end 5.25]
    rounded [figures_of first.dat [table_from_steps -378.0 $steps]]
} -result {range_pos_ff 378.750 range_neg_ff 378.000 step_max_ff 7.500 step_min_ff 5.250}

test trimstats-1.3 {smallest step first, largest last} -body {
    set steps [lreplace $uniform 0 0 5.25]
    set steps [lreplace $steps end end 7.5]
    rounded [figures_of last.dat [table_from_steps -378.0 $steps]]
} -result {range_pos_ff 378.750 range_neg_ff 378.000 step_max_ff 7.500 step_min_ff 5.250}

test trimstats-1.4 {a step down at the major carry gives a negative step_min} -body {
    set steps [lreplace $uniform 94 94 -1.5]
    rounded [figures_of dip.dat [table_from_steps -378.0 $steps]]
} -result {range_pos_ff 370.500 range_neg_ff 378.000 step_max_ff 6.000 step_min_ff -1.500}

test trimstats-1.5 {swapped sign keeps range_neg negative} -body {
    set steps [lrepeat 126 -6.0]
    dict get [figures_of swapped.dat [table_from_steps 378.0 $steps]] range_neg_ff
} -result -378.0

test trimstats-1.6 {codes in any order, exponent notation} -body {
    set lines [lreverse [split [table_from_steps -378.0 $uniform] \n]]
    lset lines 63 "0 1.5E-05"
    rounded [figures_of reversed.dat [join $lines \n]]
} -result {range_pos_ff 378.000 range_neg_ff 378.000 step_max_ff 6.000 step_min_ff 6.000}

# bad input
test trimstats-2.1 {missing file} -body {
    trimstats::read_table [file join $scratch none.dat]
} -returnCodes error -match glob -result {no table at *}

test trimstats-2.2 {garbled value} -body {
    set lines [split [table_from_steps -378.0 $uniform] \n]
    lset lines 10 "-53 abc"
    figures_of garbled.dat [join $lines \n]
} -returnCodes error -match glob -result {*line 11: bad value}

test trimstats-2.3 {unsettled marker from the bench} -body {
    figures_of unsettled.dat "[table_from_steps -378.0 $uniform]\n5 unsettled"
} -returnCodes error -match glob -result {*line 128: bad value}

test trimstats-2.4 {repeated code} -body {
    set lines [split [table_from_steps -378.0 $uniform] \n]
    lset lines 20 [lindex $lines 19]
    figures_of repeated.dat [join $lines \n]
} -returnCodes error -match glob -result {*line 21: code -44 repeated}

test trimstats-2.5 {missing code} -body {
    set lines [lreplace [split [table_from_steps -378.0 $uniform] \n] 70 70]
    figures_of short.dat [join $lines \n]
} -returnCodes error -match glob -result {*code 7 missing}

test trimstats-2.6 {code out of range} -body {
    figures_of wide.dat "[table_from_steps -378.0 $uniform]\n64 384.0"
} -returnCodes error -match glob -result {*line 128: bad code}

test trimstats-2.7 {extra column} -body {
    set lines [split [table_from_steps -378.0 $uniform] \n]
    lset lines 0 "-63 -378.0 1"
    figures_of columns.dat [join $lines \n]
} -returnCodes error -match glob -result {*line 1: expected a code and a value}

test trimstats-2.8 {empty file} -body {
    figures_of empty.dat ""
} -returnCodes error -match glob -result {*empty.dat is empty}

test trimstats-2.9 {not a number} -body {
    set lines [split [table_from_steps -378.0 $uniform] \n]
    lset lines 5 "-58 nan"
    figures_of nan.dat [join $lines \n]
} -returnCodes error -match glob -result {*line 6: bad value}

# post script
proc run_post {folder} {
    set command [list [info nameofexecutable] [file join $::root benches trim_stats.tcl]]
    set status [catch {exec env SIGNOFF_DIR=$folder {*}$command 2>@1} output]
    list $status $output
}

test trimstats-3.1 {post script prints the four figures only} -body {
    set folder [file join $scratch run]
    file mkdir $folder
    set channel [open [file join $folder trim_array.dat] w]
    puts $channel [table_from_steps -370.0 $uniform]
    close $channel
    run_post $folder
} -result [list 0 "range_pos_ff = 386.0000\nrange_neg_ff = 370.0000\nstep_max_ff = 6.0000\nstep_min_ff = 6.0000"]

test trimstats-3.2 {post script fails without a table} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    lassign [run_post $folder] status output
    list $status [string match "trim_stats: no table at *" $output] [string match *=* $output]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
