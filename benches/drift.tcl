# Drift of the trimmed residual from 0 C to 85 C, trimmed at the corner's own temperature
set here [file dirname [info script]]
source [file join $here .. tcl demod.tcl]
source [file join $here .. tcl modrun.tcl]

set imbalance 200
set dir $env(SIGNOFF_DIR)

if {[catch {
    set weights [modrun::weights [file join $dir weights]]
    set zero [modrun::convert [file join $dir zero] 0 $imbalance 0 128]
    set code [modrun::nearest_code [dict get $zero estimate_ff] $weights]
    set cold [modrun::convert [file join $dir cold] 0 $imbalance $code 128 0]
    set hot [modrun::convert [file join $dir hot] 0 $imbalance $code 128 85]
} message]} {
    puts stderr "drift bench: $message"
    exit 1
}

set residual_cold [dict get $cold estimate_ff]
set residual_hot [dict get $hot estimate_ff]
puts "code = $code"
puts "residual_cold_ff = [format %.2f $residual_cold]"
puts "residual_hot_ff = [format %.2f $residual_hot]"
puts "drift_ff = [format %.2f [expr {abs($residual_hot - $residual_cold)}]]"
