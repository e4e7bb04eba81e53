# Tests of the bit-stream demodulator
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl demod.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] demod-[pid]]
file mkdir $scratch

set period 390.625e-9
set vdd 1.2

# Bits and phases of a first-order sigma-delta on the carrier, one entry per clock cycle.
# Where the carrier is zero, BS is held high, so a stream read one cycle off averages to about zero.
proc modulate {d cycles {firstPhase 3}} {
    set carrier {1 0 -1 0}
    set integrator 0.0
    set stream {}
    for {set k 0} {$k < $cycles} {incr k} {
        set cph [expr {($firstPhase + $k) % 4}]
        set c [lindex $carrier $cph]
        if {$c == 0} {
            set bs 1
        } else {
            set integrator [expr {$integrator + $d}]
            set y [expr {$integrator >= 0 ? 1 : -1}]
            set integrator [expr {$integrator - $y}]
            set bs [expr {$y * $c > 0}]
        }
        lappend stream [list $bs $cph]
    }
    return $stream
}

# Piecewise-linear waves in wrdata layout. Edge k of CLK rises from k*period over 1 ns.
# BS moves to the next cycle's bit just after the rising edge, CPH just after the falling edge.
proc wrdata_text {stream {swapPhaseBits 0}} {
    global period vdd
    set half [expr {$period / 2}]
    set rows {}
    for {set k 0} {$k < [llength $stream] - 1} {incr k} {
        lassign [lindex $stream $k] bs cph
        lassign [lindex $stream [expr {$k + 1}]] nextBs nextCph
        set base [expr {$k * $period}]
        set cph1 [expr {$cph >> 1}]
        set cph0 [expr {$cph & 1}]
        set nextCph1 [expr {$nextCph >> 1}]
        set nextCph0 [expr {$nextCph & 1}]
        if {$swapPhaseBits} {
            lassign [list $cph0 $cph1 $nextCph0 $nextCph1] cph1 cph0 nextCph1 nextCph0
        }

        # offset, clk, bs, cph1, cph0 at the corners of the waves, plus an uneven point
        set points [list \
            [list 0 0 $bs $cph1 $cph0] \
            [list 1e-9 1 $bs $cph1 $cph0] \
            [list 1.5e-9 1 $bs $cph1 $cph0] \
            [list 2e-9 1 $nextBs $cph1 $cph0] \
            [list [expr {40e-9 + ($k % 7) * 13e-9}] 1 $nextBs $cph1 $cph0] \
            [list $half 1 $nextBs $cph1 $cph0] \
            [list [expr {$half + 1e-9}] 0 $nextBs $cph1 $cph0] \
            [list [expr {$half + 3e-9}] 0 $nextBs $cph1 $cph0] \
            [list [expr {$half + 3.5e-9}] 0 $nextBs $nextCph1 $nextCph0]]
        foreach point $points {
            set t [format %.10e [expr {$base + [lindex $point 0]}]]
            set row {}
            foreach level [lrange $point 1 end] {
                append row " $t [format %.8e [expr {$level * $vdd}]]"
            }
            lappend rows $row
        }
    }
    join $rows \n
}

proc write_file {folder name text} {
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts $channel $text
    close $channel
}

proc parameter_text {x settle window} {
    return "vdd $::vdd\ncdac_ff 250\nx_ff $x\nstart_ns 200\nsettle $settle\nwindow $window"
}

# run folder with settle 32 and window 256, counted from edge 1
proc make_run {name d x {swap 0}} {
    set folder [file join $::scratch $name]
    write_file $folder mod.dat [wrdata_text [modulate $d 300] $swap]
    write_file $folder mod.par [parameter_text $x 32 256]
    return $folder
}

proc rounded {figures} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.1f $value]
    }
    return $result
}

set positive [make_run positive 0.5 250]
set negative [make_run negative -0.7 -350]

# known answers
test demod-1.1 {positive input read back} -body {
    set d [dict get [demod::run $positive] d]
    expr {abs($d - 0.5) < 0.01}
} -result 1

test demod-1.2 {negative input read back} -body {
    set d [dict get [demod::run $negative] d]
    expr {abs($d + 0.7) < 0.01}
} -result 1

test demod-1.3 {estimate is twice the DAC unit times d, error against x_ff} -body {
    set figures [demod::run $negative]
    set d [dict get $figures d]
    list [expr {abs([dict get $figures estimate_ff] - 500 * $d) < 1e-9}] \
        [expr {abs([dict get $figures error_ff] - abs(500 * $d + 350)) < 1e-9}] \
        [dict get $figures cdac_ff] [expr {[dict get $figures error_ff] < 5}]
} -result {1 1 250.0 1}

test demod-1.4 {error is a magnitude when the estimate falls short} -body {
    set folder [file join $scratch offset]
    file copy -force $positive $folder
    write_file $folder mod.par [parameter_text 300 32 256]
    set figures [demod::run $folder]
    expr {abs([dict get $figures error_ff] - (300 - [dict get $figures estimate_ff]))}
} -result 0.0

# timing of the samples
test demod-2.1 {samples taken after the rising edge read the next bit} -body {
    set waves [demod::read_waves [file join $positive mod.dat]]
    set d [demod::correlate [demod::sample $waves $vdd 200e-9 2e-9] 32 256]
    expr {abs($d - 0.5) > 0.2}
} -result 1

test demod-2.2 {samples at the falling edge read the next bit} -body {
    set waves [demod::read_waves [file join $positive mod.dat]]
    set d [demod::correlate [demod::sample $waves $vdd 200e-9 -2e-9 falling] 32 256]
    expr {abs($d - 0.5) > 0.2}
} -result 1

test demod-2.3 {first counted edge is the first one after start} -body {
    set waves [demod::read_waves [file join $positive mod.dat]]
    set samples [demod::sample $waves $vdd 200e-9]
    list [llength $samples] [lindex $samples 0 1]
} -result {298 0}

test demod-2.4 {interpolation between uneven points} -body {
    format %.6f [demod::interpolate {0 1e-9 4e-9} {0 0.3 1.2} 2.5e-9]
} -result 0.750000

# bad input
test demod-3.1 {swapped CPH bits fail} -body {
    demod::run [make_run swapped 0.5 250 1]
} -returnCodes error -match glob -result {CPH went from * to * at sample *}

test demod-3.2 {missing waves} -body {
    set folder [file join $scratch nowaves]
    write_file $folder mod.par [parameter_text 250 32 256]
    demod::run $folder
} -returnCodes error -match glob -result {no waveform file at *}

test demod-3.3 {missing parameters} -body {
    set folder [file join $scratch noparameters]
    file mkdir $folder
    file copy -force [file join $positive mod.dat] $folder
    demod::run $folder
} -returnCodes error -match glob -result {no parameter file at *}

test demod-3.4 {garbled wave line} -body {
    set folder [file join $scratch garbled]
    set lines [split [wrdata_text [modulate 0.5 300]] \n]
    lset lines 100 [string map {e-0 x-0} [lindex $lines 100]]
    write_file $folder mod.dat [join $lines \n]
    write_file $folder mod.par [parameter_text 250 32 256]
    demod::run $folder
} -returnCodes error -match glob -result {*line 101: not a number}

test demod-3.5 {short wave line} -body {
    set folder [file join $scratch short]
    set lines [split [wrdata_text [modulate 0.5 300]] \n]
    lset lines 50 [lrange [lindex $lines 50] 0 5]
    write_file $folder mod.dat [join $lines \n]
    write_file $folder mod.par [parameter_text 250 32 256]
    demod::run $folder
} -returnCodes error -match glob -result {*line 51: expected 8 columns}

test demod-3.6 {garbled parameter} -body {
    set folder [file join $scratch badpar]
    file mkdir $folder
    file copy -force [file join $positive mod.dat] $folder
    write_file $folder mod.par [string map {"x_ff 250" "x_ff 250fF"} [parameter_text 250 32 256]]
    demod::run $folder
} -returnCodes error -match glob -result {*line 3: expected a key and a number}

test demod-3.7 {missing key} -body {
    set folder [file join $scratch nokey]
    file mkdir $folder
    file copy -force [file join $positive mod.dat] $folder
    write_file $folder mod.par [string map {"\nsettle 32" ""} [parameter_text 250 32 256]]
    demod::run $folder
} -returnCodes error -match glob -result {*: no settle}

test demod-3.8 {too few edges} -body {
    set folder [file join $scratch few]
    file mkdir $folder
    file copy -force [file join $positive mod.dat] $folder
    write_file $folder mod.par [parameter_text 250 64 256]
    demod::run $folder
} -returnCodes error -result {298 clock edges, 320 needed}

test demod-3.9 {level between 20 and 80 percent} -body {
    set folder [file join $scratch midlevel]
    set lines [split [wrdata_text [modulate 0.5 300]] \n]
    # row 9 sits at the start of cycle 1, just ahead of its sampling point
    set row [lindex $lines 9]
    lset row 3 [format %.8e [expr {0.5 * $vdd}]]
    lset lines 9 [join $row]
    write_file $folder mod.dat [join $lines \n]
    write_file $folder mod.par [parameter_text 250 32 256]
    demod::run $folder
} -returnCodes error -match glob -result {bs at * s is 0.* V, neither 0 nor 1}

test demod-3.10 {time going back} -body {
    set folder [file join $scratch backwards]
    set lines [split [wrdata_text [modulate 0.5 300]] \n]
    set lines [lreplace $lines 20 21 [lindex $lines 21] [lindex $lines 20]]
    write_file $folder mod.dat [join $lines \n]
    write_file $folder mod.par [parameter_text 250 32 256]
    demod::run $folder
} -returnCodes error -match glob -result {*line 22: time goes back}

test demod-3.11 {odd window} -body {
    set folder [file join $scratch oddwindow]
    file mkdir $folder
    file copy -force [file join $positive mod.dat] $folder
    write_file $folder mod.par [parameter_text 250 32 255]
    demod::run $folder
} -returnCodes error -match glob -result {*window must be even*}

# post script
proc run_post {folder} {
    set command [list [info nameofexecutable] [file join $::root benches demod.tcl]]
    set status [catch {exec env SIGNOFF_DIR=$folder {*}$command 2>@1} output]
    list $status $output
}

test demod-4.1 {post script prints the four figures and the cost only} -body {
    set folder [file join $scratch withlog]
    file mkdir $folder
    file copy -force [file join $positive mod.dat] $folder
    write_file $folder mod.par "[parameter_text 250 32 256]\ncycles 310"
    write_file $folder run.log "No. of Data Rows : 1000\nTotal analysis time (seconds) = 620.0\nidd_ua = 590"
    lassign [run_post $folder] status output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = [-0-9.]+$} $line -> name]} {
            lappend names $name
        }
    }
    list $status $names [llength [split $output \n]]
} -result {0 {d estimate_ff error_ff cdac_ff cpu_s_per_cycle} 5}

test demod-4.2 {post script fails on a missing file} -body {
    lassign [run_post [file join $scratch nowaves]] status output
    list $status [string match "demod: no waveform file at *" $output] [string match *=* $output]
} -result {1 1 0}

# cost a cycle
proc cost_run {name log {cycles 310}} {
    set folder [file join $::scratch $name]
    write_file $folder mod.par "[parameter_text 250 32 256]\ncycles $cycles"
    if {$log ne ""} {
        write_file $folder run.log $log
    }
    return $folder
}

test demod-5.1 {cost is the analysis time over the cycles} -body {
    list [demod::cost [cost_run cost1 "Total analysis time (seconds) = 620.0" 310]] \
        [demod::cost [cost_run cost2 "x\nTotal analysis time (seconds) = 155\ny" 155]]
} -result {2.0 1.0}

test demod-5.2 {post script prints the cost from the log} -body {
    set folder [file join $scratch withcost]
    file mkdir $folder
    file copy -force [file join $positive mod.dat] $folder
    write_file $folder mod.par "[parameter_text 250 32 256]\ncycles 100"
    write_file $folder run.log "Total analysis time (seconds) = 50"
    lassign [run_post $folder] status output
    list $status [regexp -line {^cpu_s_per_cycle = 0\.500$} $output]
} -result {0 1}

test demod-5.3 {a missing log, a missing or doubled time and a garbled time all fail} -body {
    list [catch {demod::cost [cost_run nolog ""]}] \
        [catch {demod::cost [cost_run notime "No. of Data Rows : 10"]}] \
        [catch {demod::cost [cost_run twotimes "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2"]}] \
        [catch {demod::cost [cost_run garbledtime "Total analysis time (seconds) = 1.2.3"]}] \
        [catch {demod::cost [cost_run zerotime "Total analysis time (seconds) = 0"]}]
} -result {1 1 1 1 1}

test demod-5.4 {mod.par without cycles fails} -body {
    set folder [file join $scratch nocycles]
    write_file $folder mod.par [parameter_text 250 32 256]
    write_file $folder run.log "Total analysis time (seconds) = 5"
    demod::cost $folder
} -returnCodes error -match glob -result {*no positive cycles*}

file delete -force $scratch
cleanupTests
