# Residual offset after trim: offset at code zero, nearest code as pins, residual
set here [file dirname [info script]]
source [file join $here .. tcl demod.tcl]
source [file join $here .. tcl modrun.tcl]

# Baseline imbalance near +-200 fF from the sample's seed, so that a trim with a dead or
# reversed sign leaves about 200 fF and fails.
set seed $env(SIGNOFF_SEED)
if {![string is integer -strict $seed]} {
    set seed 0
}
set imbalance [expr {($seed % 2 ? 1 : -1) * (200 - 9 * ($seed % 3))}]
set dir $env(SIGNOFF_DIR)

if {[catch {
    set zero [modrun::convert [file join $dir zero] 0 $imbalance 0]
    set offset [dict get $zero estimate_ff]
    set code [modrun::nearest_code $offset [dict get $zero cunit_ff]]
    set trimmed [modrun::convert [file join $dir trimmed] 0 $imbalance $code]
} message]} {
    puts stderr "trim bench: $message"
    exit 1
}

puts "imbalance_ff = $imbalance"
puts "offset_ff = [format %.2f $offset]"
puts "code = $code"
puts "residual_ff = [format %.2f [expr {abs([dict get $trimmed estimate_ff])}]]"
