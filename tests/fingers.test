# Tests of the finger merging of extracted netlists
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl fingers.tcl]

proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {sg13_lv_[np]mos} $line]} {
            lappend found $line
        }
    }
    return $found
}

proc value {line key} {
    regexp "\\m$key=(\\S+)" $line -> value
    return $value
}

set header ".subckt cell A B G VSS"

test fingers-1 {two fingers in the same order become one device} -body {
    set text "$header\nX1 A G B VSS sg13_lv_nmos ad=1p as=2p pd=3u ps=4u w=10u l=1u\nX2 A G B VSS sg13_lv_nmos ad=1p as=2p pd=3u ps=4u w=10u l=1u\n.ends"
    set found [devices [fingers::merge $text]]
    list [llength $found] [value [lindex $found 0] w] [value [lindex $found 0] ng] [value [lindex $found 0] ad]
} -result {1 2e-05 2 2e-12}

test fingers-2 {a turned finger adds its drain area to the source, in both orders} -body {
    set first "X1 A G B VSS sg13_lv_nmos ad=1p as=5p pd=2u ps=7u w=10u l=1u"
    set turned "X2 B G A VSS sg13_lv_nmos ad=3p as=11p pd=13u ps=17u w=10u l=1u"
    set one [lindex [devices [fingers::merge "$header\n$first\n$turned\n.ends"]] 0]
    set two [lindex [devices [fingers::merge "$header\n$turned\n$first\n.ends"]] 0]
    list [value $one ad] [value $one as] [value $one pd] [value $one ps] \
        [value $two ad] [value $two as] [value $two pd] [value $two ps]
} -result {1.2e-11 8e-12 1.9e-05 2e-05 8e-12 1.2e-11 2e-05 1.9e-05}

test fingers-3 {another length, gate or bulk stays a device of its own} -body {
    set text "$header\nX1 A G B VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=1u l=1u\nX2 A G B VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=1u l=2u\nX3 A B G VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=1u l=1u\nX4 A G B A sg13_lv_pmos ad=1p as=1p pd=1u ps=1u w=1u l=1u\n.ends"
    llength [devices [fingers::merge $text]]
} -result 4

test fingers-4 {capacitors and other lines are kept} -body {
    set text "$header\nX9 A B cap_cmim l=5u w=5u\nCw1 A VSS 1.5e-15\n.ends"
    string equal [fingers::merge $text] $text
} -result 1

test fingers-5 {a garbled parameter fails} -body {
    fingers::merge "$header\nX1 A G B VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=1x l=1u\n.ends"
} -returnCodes error -match glob -result {*bad number*}

test fingers-6 {a finger with no width fails} -body {
    fingers::merge "$header\nX1 A G B VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u l=1u\n.ends"
} -returnCodes error -match glob -result {*no w*}

test fingers-7 {a subcircuit with no end fails} -body {
    fingers::merge "$header\nX1 A G B VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=1u l=1u\n"
} -returnCodes error -match glob -result {*without .ends*}

test fingers-8 {a missing netlist fails} -body {
    fingers::merge_file /nonexistent/cell.spice /tmp/unused.spice
} -returnCodes error -match glob -result {no extracted netlist*}

cleanupTests
