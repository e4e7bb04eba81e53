# Offset at code zero, nearest code as pins, and the residual with that code
# The specification's residual needs the code found by the search, which is not built, so this
# bench prints its residual as nearest_residual_ff and leaves residual_ff unmeasured.
set here [file dirname [info script]]
source [file join $here .. tcl demod.tcl]
source [file join $here .. tcl modrun.tcl]

# The offset run only seeds the code, so a 128-cycle window (about 2 fF) serves there. The
# residual keeps 256 cycles.
if {[catch {
    foreach name {SIGNOFF_SEED SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set imbalance [modrun::imbalance $env(SIGNOFF_SEED)]
    set dir $env(SIGNOFF_DIR)
    set zero [modrun::convert [file join $dir zero] 0 $imbalance 0 128]
    set offset [dict get $zero estimate_ff]
    set code [modrun::nearest_code $offset [dict get $zero cunit_ff]]
    set trimmed [modrun::convert [file join $dir trimmed] 0 $imbalance $code 256]
    set excursion [modrun::worst_excursion [list $zero $trimmed]]
} message]} {
    puts stderr "trim bench: $message"
    exit 1
}

puts "imbalance_ff = $imbalance"
puts "offset_ff = [format %.2f $offset]"
puts "code = $code"
puts "nearest_residual_ff = [format %.2f [expr {abs([dict get $trimmed estimate_ff])}]]"
puts "plate_excursion_mv = [format %.1f $excursion]"
