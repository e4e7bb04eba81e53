# Post script of cost: CPU seconds, points and iterations of the cycles after reset, and MOS count
source [file join [file dirname [info script]] .. tcl cost.tcl]

if {[catch {
    set folder $env(SIGNOFF_DIR)
    set log [textfile::read_nonempty [file join $folder run.log] {ngspice log}]
    if {[regexp -line {^.*(Timestep too small|aborted).*$} $log line]} {
        error "the transient stopped: $line"
    }
    set parameters [textfile::read_nonempty [file join $folder cost.par] {cost parameter file}]
    if {![regexp -line {^cycles (\d+)\s*$} $parameters -> cycles]} {
        error "no cycle count in cost.par"
    }
    set figures [cost::per_cycle $log $cycles]
    set netlist [textfile::read_nonempty [file join $folder run.sp] deck]
    append netlist \n [textfile::read_nonempty [file join $folder cells.spice] netlist]
    dict set figures mos_count [cost::mos_count $netlist ardiq]
} message]} {
    puts stderr "cost: $message"
    exit 1
}

foreach name {cpu_s_per_cycle points_per_cycle iterations_per_point} {
    puts [format "%s = %.3f" $name [dict get $figures $name]]
}
puts "mos_count = [dict get $figures mos_count]"
