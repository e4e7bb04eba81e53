# Bit weights, offset at code zero, nearest code as pins, and the residual with that code
# The specification's residual needs the code found by the search, which is not built, so this
# bench prints its residual as nearest_residual_ff and leaves residual_ff unmeasured.
set here [file dirname [info script]]
source [file join $here .. tcl demod.tcl]
source [file join $here .. tcl modrun.tcl]

if {[catch {
    foreach name {SIGNOFF_SEED SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set imbalance [modrun::imbalance $env(SIGNOFF_SEED)]
    set dir $env(SIGNOFF_DIR)
    set weights [modrun::weights [file join $dir weights]]
    set zero [modrun::convert [file join $dir zero] 0 $imbalance 0 128]
    set offset [dict get $zero estimate_ff]
    set code [modrun::nearest_code $offset $weights]
    set trimmed [modrun::convert [file join $dir trimmed] 0 $imbalance $code 128]
    set excursion [modrun::worst_excursion [list $zero $trimmed]]
} message]} {
    puts stderr "trim bench: $message"
    exit 1
}

puts "bit weights, positive: [lmap weight [dict get $weights pos] {format %.2f $weight}] fF"
puts "bit weights, negative: [lmap weight [dict get $weights neg] {format %.2f $weight}] fF"
puts "imbalance_ff = $imbalance"
puts "offset_ff = [format %.2f $offset]"
puts "code = $code"
puts "nearest_residual_ff = [format %.2f [expr {abs([dict get $trimmed estimate_ff])}]]"
puts "plate_excursion_mv = [format %.1f $excursion]"
