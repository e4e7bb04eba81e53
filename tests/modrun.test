package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tcl demod.tcl]
source [file join [file dirname [info script]] .. tcl modrun.tcl]

# nearest code
test nearest-positive-offset {a positive offset takes a negative code} -body {
    modrun::nearest_code 100.0 6.0
} -result -17

test nearest-negative-offset {a negative offset takes a positive code} -body {
    modrun::nearest_code -100.0 6.0
} -result 17

test nearest-rounds {half a unit or more rounds up, less rounds down} -body {
    list [modrun::nearest_code 8.9 6.0] [modrun::nearest_code 9.1 6.0] [modrun::nearest_code 2.9 6.0]
} -result {-1 -2 0}

test nearest-unit-scales {a larger unit at the slow corner gives a smaller code} -body {
    list [modrun::nearest_code 200.0 6.0] [modrun::nearest_code 200.0 6.6]
} -result {-33 -30}

test nearest-clamps {beyond the range the code stops at 63} -body {
    list [modrun::nearest_code 1000.0 6.0] [modrun::nearest_code -1000.0 6.0]
} -result {-63 63}

test nearest-bad-unit {a zero or garbled unit fails} -body {
    list [catch {modrun::nearest_code 10.0 0.0}] [catch {modrun::nearest_code 10.0 abc}] \
        [catch {modrun::nearest_code {} 6.0}]
} -result {1 1 1}

# code to pins
test pins-sign {TRIM6 is set for negative codes only} -body {
    list [modrun::code_pins 17] [modrun::code_pins -17] [modrun::code_pins 0]
} -result {{0 17} {1 17} {0 0}}

test pins-range {codes beyond 63 and garbage fail} -body {
    list [catch {modrun::code_pins 64}] [catch {modrun::code_pins -64}] [catch {modrun::code_pins 1.5}]
} -result {1 1 1}

cleanupTests
