# Tests of the cycle cost and MOS count readers
package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tcl cost.tcl]

proc report {seconds iterations points} {
    return "Total analysis time (seconds) = $seconds\nTransient iterations = $iterations\nTransient timepoints = $points\n"
}

test cost-known {the counts after reset are the difference of the two reports} -body {
    set log "[report 10.0 3000 1000]note\n[report 50.0 9000 3000]"
    set figures [cost::per_cycle $log 20]
    lmap name {cpu_s_per_cycle points_per_cycle iterations_per_point} {format %.3f [dict get $figures $name]}
} -result {2.000 100.000 3.000}

test cost-one-report {a log with one report, or three, fails} -body {
    list [catch {cost::per_cycle [report 10.0 3000 1000] 20}] \
        [catch {cost::per_cycle "[report 1 2 1][report 2 4 2][report 3 6 3]" 20}]
} -result {1 1}

test cost-garbled {a garbled count, a count that did not grow or a bad cycle count fails} -body {
    list [catch {cost::per_cycle "[report 10.0 3000 1000][report abc 9000 3000]" 20}] \
        [catch {cost::per_cycle "[report 10.0 3000 1000][report 50.0 3000 3000]" 20}] \
        [catch {cost::per_cycle "[report 10.0 3000 1000][report 50.0 9000 3000]" 0}]
} -result {1 1 1}

set netlist {
* two levels
.subckt inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u
XM2 y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u ; with a continuation
XC1 y vss cap_cmim w=1u l=1u
.ends inv
.subckt top a y vdd vss
Xa a b vdd vss inv
Xb b y vdd vss inv
XM3 y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends top
}

test mos-known {each instance of a subcircuit counts in full, capacitors do not} -body {
    list [cost::mos_count $netlist top] [cost::mos_count $netlist inv]
} -result {5 2}

test mos-missing {an unknown top or a loop fails} -body {
    list [catch {cost::mos_count $netlist ardiq}] \
        [catch {cost::mos_count ".subckt a x\nX1 x a\n.ends a" a}]
} -result {1 1}

cleanupTests
