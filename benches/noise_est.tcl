# Post script of ota: in-band noise estimate from the terms that the deck wrote
source [file join [file dirname [info script]] .. tcl noise.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "noise_est: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {noise::run $env(SIGNOFF_DIR)} figures]} {
    puts stderr "noise_est: $figures"
    exit 1
}

puts [format "sndr_est_db = %.3f" [dict get $figures sndr_db]]
foreach name {ktc_dbc released_dbc ota_dbc quantization_dbc leakage_dbc} {
    puts [format "%s = %.3f" $name [dict get $figures $name]]
}
