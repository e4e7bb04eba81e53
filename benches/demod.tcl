# Post script of mod and mod_span
source [file join [file dirname [info script]] .. tcl demod.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "demod: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {demod::run $env(SIGNOFF_DIR)} figures]} {
    puts stderr "demod: $figures"
    exit 1
}

puts [format "d = %.6f" [dict get $figures d]]
foreach name {estimate_ff error_ff cdac_ff} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}

if {[catch {demod::cost $env(SIGNOFF_DIR)} cost]} {
    puts stderr "demod: $cost"
    exit 1
}
puts [format "cpu_s_per_cycle = %.3f" $cost]
