# Post script of the rails benches: worst excursion of any node beyond VSS or VDD
source [file join [file dirname [info script]] .. tcl rails.tcl]
source [file join [file dirname [info script]] .. tcl textfile.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "rails: SIGNOFF_DIR is not set"
    exit 1
}

# A run that stopped short has written only part of the record, so it fails here.
if {[catch {
    set folder $env(SIGNOFF_DIR)
    set parameters [textfile::read_nonempty [file join $folder rails.par] {rails parameter file}]
    if {![regexp {^tstop (\S+)\s*$} $parameters -> stop] || ![string is double -strict $stop] || $stop <= 0} {
        error "garbled rails.par: [string trim $parameters]"
    }
    set result [rails::worst [file join $folder rails.raw]]
    if {[dict get $result end_s] < $stop * (1 - 1e-9)} {
        error "the transient ended at [dict get $result end_s] s, before its stop time of $stop s"
    }
} message]} {
    puts stderr "rails: $message"
    exit 1
}

puts [format "worst node: %s at %.4g us" [dict get $result node] [expr {[dict get $result time_s] * 1e6}]]
puts [format "excursion_mv = %.1f" [expr {[dict get $result excursion_v] * 1e3}]]
