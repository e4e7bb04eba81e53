package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tcl demod.tcl]
source [file join [file dirname [info script]] .. tcl modrun.tcl]

# nearest code on bit weights
# A nominal 6 fF unit on both signs, and an array whose positive bits are 5 % heavy.
set nominal [dict create pos {6.0 12.0 24.0 48.0 96.0 192.0} neg {-6.0 -12.0 -24.0 -48.0 -96.0 -192.0}]
set heavy [dict create pos {6.3 12.6 25.2 50.4 100.8 201.6} neg {-6.0 -12.0 -24.0 -48.0 -96.0 -192.0}]

test nearest-positive-offset {a positive offset takes a negative code} -body {
    modrun::nearest_code 100.0 $nominal
} -result -17

test nearest-negative-offset {a negative offset takes a positive code} -body {
    modrun::nearest_code -100.0 $nominal
} -result 17

test nearest-rounds {half a unit or more rounds up, less rounds down} -body {
    list [modrun::nearest_code 8.9 $nominal] [modrun::nearest_code 9.1 $nominal] [modrun::nearest_code 2.9 $nominal]
} -result {-1 -2 0}

test nearest-weights-scale {heavier bits give a smaller code, on their own sign only} -body {
    list [modrun::nearest_code -200.0 $nominal] [modrun::nearest_code -200.0 $heavy] \
        [modrun::nearest_code 200.0 $heavy]
} -result {33 32 -33}

test nearest-clamps {beyond the range the code stops at 63} -body {
    list [modrun::nearest_code 1000.0 $nominal] [modrun::nearest_code -1000.0 $nominal]
} -result {-63 63}

test nearest-bad-weights {missing, short or garbled weights and a garbled offset fail} -body {
    list [catch {modrun::nearest_code 10.0 {pos {6 12}}}] [catch {modrun::nearest_code 10.0 abc}] \
        [catch {modrun::nearest_code {} $nominal}]
} -result {1 1 1}

# bit weights from the charge run
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] modrun-[pid]]
file mkdir $scratch
proc weight_file {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
set table {{1 6.1} {2 12.2} {4 24.4} {8 48.8} {16 97.6} {32 195.2}
    {-1 -5.9} {-2 -11.8} {-4 -23.6} {-8 -47.2} {-16 -94.4} {-32 -188.8}}

test weights-known {each bit reads its own line, both signs} -body {
    set weights [modrun::read_weights [weight_file known.dat [lmap row $table {join $row " "}]]]
    list [lindex [dict get $weights pos] 5] [lindex [dict get $weights neg] 0]
} -result {195.2 -5.9}

test weights-missing {a missing code or file fails} -body {
    list [catch {modrun::read_weights [weight_file short.dat [lmap row [lrange $table 1 end] {join $row " "}]]}] \
        [catch {modrun::read_weights [file join $scratch none.dat]}]
} -result {1 1}

test weights-wrong-sign {a bit that trims the wrong way fails} -body {
    set rows [lmap row $table {join $row " "}]
    lset rows 3 "8 -48.8"
    catch {modrun::read_weights [weight_file sign.dat $rows]} message
    set message
} -match glob -result {*code 8 trims -48.80 fF, the wrong sign}

test weights-garbled {a garbled line fails} -body {
    set rows [lmap row $table {join $row " "}]
    lset rows 0 "1 six"
    catch {modrun::read_weights [weight_file garbled.dat $rows]}
} -result 1

test pins-sign {TRIM6 is set for negative codes only} -body {
    list [modrun::code_pins 17] [modrun::code_pins -17] [modrun::code_pins 0]
} -result {{0 17} {1 17} {0 0}}

test pins-range {codes beyond 63 and garbage fail} -body {
    list [catch {modrun::code_pins 64}] [catch {modrun::code_pins -64}] [catch {modrun::code_pins 1.5}]
} -result {1 1 1}

# imbalance from the seed
test imbalance-known {seeds give the documented imbalances, with the sign from odd or even} -body {
    list [modrun::imbalance 1] [modrun::imbalance 2] [modrun::imbalance 3] [modrun::imbalance 0]
} -result {191 -182 200 -200}

test imbalance-differs {neighbouring seeds give unequal imbalances of opposite sign} -body {
    set a [modrun::imbalance 4]
    set b [modrun::imbalance 5]
    list [expr {$a * $b < 0}] [expr {abs($a) != abs($b)}]
} -result {1 1}

test imbalance-bad-seed {a missing, empty or garbled seed fails instead of falling back} -body {
    list [catch {modrun::imbalance {}}] [catch {modrun::imbalance x7}] [catch {modrun::imbalance 1.5}] \
        [catch {modrun::imbalance -3}]
} -result {1 1 1 1}

test convert-bad-window {an odd, tiny or garbled window fails before any simulation} -body {
    list [catch {modrun::convert /nonexistent 0 0 0 127}] [catch {modrun::convert /nonexistent 0 0 0 0}] \
        [catch {modrun::convert /nonexistent 0 0 0 abc}]
} -result {1 1 1}

# The trim bench run as signoff runs it, with its environment set here; no folder exists,
# so a bench that went past its seed would fail later with another message.
proc run_trim_bench {seed} {
    set names {SIGNOFF_SEED SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
    set saved {}
    foreach name $names {
        lappend saved [info exists ::env($name)] [expr {[info exists ::env($name)] ? $::env($name) : ""}]
    }
    unset -nocomplain ::env(SIGNOFF_SEED)
    if {$seed ne "unset"} {
        set ::env(SIGNOFF_SEED) $seed
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set ::env($name) /nonexistent
    }
    set failed [catch {exec [info nameofexecutable] [file join $::root benches trim.tcl]} output]
    foreach name $names {had value} $saved {
        if {$had} {
            set ::env($name) $value
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return [list $failed $output]
}
set root [file normalize [file join [file dirname [info script]] ..]]

test trim-bench-no-seed {the trim bench fails when the seed is not set} -body {
    lassign [run_trim_bench unset] failed output
    list $failed [string match *SIGNOFF_SEED* $output]
} -result {1 1}

test trim-bench-garbled-seed {the trim bench fails on a garbled seed} -body {
    lassign [run_trim_bench 3x] failed output
    list $failed [string match {*bad seed*} $output]
} -result {1 1}

# plate excursion from a conversion's log
test excursion-known {the figure is read from the log line, not from the measurements around it} -body {
    modrun::excursion "lowest = -2.24e-01 at= 8.40e-06\nplate_excursion_mv = 224.005\nidd_ua = 512.2\n"
} -result 224.005

test excursion-zero {a conversion within the rails reads 0} -body {
    modrun::excursion "plate_excursion_mv = 0\n"
} -result 0

test excursion-missing {a log without the figure, or with two, fails} -body {
    list [catch {modrun::excursion "idd_ua = 512.2\n"}] \
        [catch {modrun::excursion "plate_excursion_mv = 1.0\nplate_excursion_mv = 2.0\n"}]
} -result {1 1}

test excursion-garbled {a garbled or negative figure fails} -body {
    list [catch {modrun::excursion "plate_excursion_mv = abc\n"}] \
        [catch {modrun::excursion "plate_excursion_mv = -3.0\n"}] \
        [catch {modrun::excursion "plate_excursion_mv =\n"}]
} -result {1 1 1}

test worst-excursion-order {the larger of unequal figures wins in either order} -body {
    set low [dict create excursion_mv 150.5]
    set high [dict create excursion_mv 224.0]
    list [modrun::worst_excursion [list $low $high]] [modrun::worst_excursion [list $high $low]]
} -result {224.0 224.0}

test worst-excursion-missing {a conversion without the figure, or no conversion, fails} -body {
    list [catch {modrun::worst_excursion [list [dict create excursion_mv 1.0] [dict create estimate_ff 2.0]]}] \
        [catch {modrun::worst_excursion {}}]
} -result {1 1}

file delete -force $scratch
cleanupTests
