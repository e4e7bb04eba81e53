# Post script of trim_array
source [file join [file dirname [info script]] .. tcl trimstats.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "trim_stats: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    set figures [trimstats::figures [trimstats::read_table [file join $env(SIGNOFF_DIR) trim_array.dat]]]
} message]} {
    puts stderr "trim_stats: $message"
    exit 1
}

foreach name {range_pos_ff range_neg_ff step_max_ff step_min_ff} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
