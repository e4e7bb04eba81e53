# Post script of settle: settling of y1 in each held P2, against 0.05 % of the full-scale step
source [file join [file dirname [info script]] .. tcl settle.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "settle: SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {settle::run $env(SIGNOFF_DIR)} result]} {
    puts stderr "settle: $result"
    exit 1
}

lassign $result tolerance cases
foreach case $cases {
    lassign $case name results
    set phase 0
    foreach held $results {
        set time [dict get $held settle_s]
        puts [format "x +%s fF, cycle %d: step %.1f mV, error at 195 ns %+.3f mV, settled in %.1f ns" \
            $name [expr {24 + $phase}] [expr {[dict get $held step_v] * 1e3}] [expr {[dict get $held error_195_v] * 1e3}] \
            [expr {$time * 1e9}]]
        incr phase
    }
}
puts [format "tolerance_mv = %.4f" [expr {$tolerance * 1e3}]]
lassign [settle::worst $cases] worst name index
puts [format "worst: x +%s fF, cycle %d" $name [expr {24 + $index}]]
puts [format "time_ns = %.1f" [expr {$worst * 1e9}]]
