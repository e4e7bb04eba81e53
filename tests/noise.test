# Tests of the in-band noise estimate
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl noise.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] noise-[pid]]
file mkdir $scratch

# Budget numbers of the architecture at 85 C: 2.2 pF switched, Cs = 2.5 pF, Cf = 7 pF, C_L = 3 pF,
# 9.5 nV/rtHz and a 12 MHz crossover.
set budget {temp_c 85 vref 1.0 white_nv 9.5 fc_mhz 12 cswitch_pf 2.2 cs_pf 2.5 cf_pf 7.0 cl_pf 3.0}

# Hand arithmetic for the budget: kT = 4.944e-21 J, signal (2 x 250 fF x 1 V)^2/4 = 6.25e-26 C^2.
#   kT/C      4 kT 2.2 pF / 128                      = 3.399e-34 C^2  -82.64 dBc
#   released  beta = 7/9.5, beta Cs = 1.842 pF, series with 3 pF = 1.141 pF,
#             4 kT 1.141 pF / 128                    = 1.763e-34 C^2  -85.49 dBc
#   OTA       2 (2.5 pF)^2 (9.5 nV)^2 (pi/2) 12 MHz / 128 = 1.662e-34 C^2  -85.75 dBc
#   with -85 and -90 dBc the sum is 9.425e-34 C^2, so the estimate is 78.22 dB.
set expected {sndr_db 78.22 ktc_dbc -82.64 released_dbc -85.49 ota_dbc -85.75
    quantization_dbc -85.0 leakage_dbc -90.0}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# every term within 1 dB, which a factor of 2 (3 dB) misses
proc terms_near {result reference tolerance} {
    set misses {}
    foreach key [dict keys $reference] {
        if {![near [dict get $result $key] [dict get $reference $key] $tolerance]} {
            lappend misses $key [dict get $result $key]
        }
    }
    return $misses
}

proc write_file {folder name text} {
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

proc par_text {terms} {
    set text {}
    dict for {key value} $terms {
        append text "$key $value\n"
    }
    return $text
}

test noise-1.1 {budget numbers give 78.22 dB} -body {
    near [dict get [noise::estimate $budget] sndr_db] 78.22 0.02
} -result 1

test noise-1.2 {each budget term within 1 dB of hand arithmetic} -body {
    terms_near [noise::estimate $budget] $expected 1.0
} -result {}

test noise-1.3 {each budget term within 0.02 dB} -body {
    terms_near [noise::estimate $budget] $expected 0.02
} -result {}

test noise-1.4 {a cold corner lowers the thermal terms only} -body {
    set cold [noise::estimate [dict replace $budget temp_c 0]]
    set hot [noise::estimate $budget]
    list [near [expr {[dict get $hot ktc_dbc] - [dict get $cold ktc_dbc]}] 1.18 0.01] \
        [near [dict get $cold ota_dbc] [dict get $hot ota_dbc] 1e-9]
} -result {1 1}

test noise-2.1 {doubling the crossover doubles the OTA term and lowers the estimate} -body {
    set result [noise::estimate [dict replace $budget fc_mhz 24]]
    list [near [dict get $result ota_dbc] -82.74 0.02] [near [dict get $result sndr_db] 77.51 0.02] \
        [near [dict get $result ktc_dbc] -82.64 0.02]
} -result {1 1 1}

test noise-2.2 {doubling the switched capacitance doubles the kT/C term} -body {
    set result [noise::estimate [dict replace $budget cswitch_pf 4.4]]
    list [near [dict get $result ktc_dbc] -79.63 0.02] [near [dict get $result sndr_db] 76.88 0.02]
} -result {1 1}

test noise-2.3 {a larger load at the release raises the released-pair term} -body {
    set light [noise::estimate $budget]
    set heavy [noise::estimate [dict replace $budget cl_pf 9.0]]
    list [expr {[dict get $heavy released_dbc] > [dict get $light released_dbc] + 1.0}] \
        [expr {[dict get $heavy released_dbc] < 10.0 * log10(4 * 1.380649e-23 * 358.15 * 1.842e-12 / 128 / 6.25e-26)}]
} -result {1 1}

test noise-2.4 {white noise enters squared} -body {
    set result [noise::estimate [dict replace $budget white_nv 19.0]]
    near [expr {[dict get $result ota_dbc] - [dict get $expected ota_dbc]}] 6.02 0.02
} -result 1

test noise-3.1 {terms read back from a file} -body {
    set folder [write_file [file join $scratch good] noise.par [par_text $budget]]
    near [dict get [noise::run $folder] sndr_db] 78.22 0.02
} -result 1

test noise-3.2 {missing file} -body {
    noise::run [file join $scratch none]
} -returnCodes error -match glob -result {no noise term file at *}

test noise-3.3 {empty file} -body {
    noise::run [write_file [file join $scratch empty] noise.par "\n"]
} -returnCodes error -match glob -result {*is empty}

test noise-3.4 {value that is not a number} -body {
    set text [string map {{white_nv 9.5} {white_nv 9.5nV}} [par_text $budget]]
    noise::run [write_file [file join $scratch garbled] noise.par $text]
} -returnCodes error -match glob -result {*line 3: expected a key and a number}

test noise-3.5 {value missing, as an echo of a failed measurement writes} -body {
    set text [string map {{fc_mhz 12} {fc_mhz }} [par_text $budget]]
    noise::run [write_file [file join $scratch blank] noise.par $text]
} -returnCodes error -match glob -result {*line 4: expected a key and a number}

test noise-3.6 {missing key} -body {
    set text [par_text [dict remove $budget cl_pf]]
    noise::run [write_file [file join $scratch nokey] noise.par $text]
} -returnCodes error -match glob -result {*: no cl_pf}

test noise-3.7 {repeated key} -body {
    set text "[par_text $budget]cs_pf 2.5\n"
    noise::run [write_file [file join $scratch repeated] noise.par $text]
} -returnCodes error -match glob -result {*cs_pf repeated}

test noise-3.8 {unknown key} -body {
    set text "[par_text $budget]gain_db 70\n"
    noise::run [write_file [file join $scratch unknown] noise.par $text]
} -returnCodes error -match glob -result {*unknown key gain_db}

test noise-3.9 {zero capacitance} -body {
    noise::estimate [dict replace $budget cl_pf 0]
} -returnCodes error -result {cl_pf must be positive}

test noise-3.10 {key missing from the dictionary} -body {
    noise::estimate [dict remove $budget white_nv]
} -returnCodes error -result {no white_nv}

proc run_post {folder} {
    set command [list [info nameofexecutable] [file join $::root benches noise_est.tcl]]
    set status [catch {exec env SIGNOFF_DIR=$folder {*}$command 2>@1} output]
    list $status $output
}

test noise-4.1 {post script prints the estimate and the five terms} -body {
    lassign [run_post [file join $scratch good]] status output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = [-0-9.]+$} $line -> name]} {
            lappend names $name
        }
    }
    list $status $names [regexp {sndr_est_db = 78\.2} $output]
} -result {0 {sndr_est_db ktc_dbc released_dbc ota_dbc quantization_dbc leakage_dbc} 1}

test noise-4.2 {post script fails on a missing file} -body {
    lassign [run_post [file join $scratch none]] status output
    list $status [string match "noise_est: no noise term file at *" $output] [string match *=* $output]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
