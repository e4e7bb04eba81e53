# Reruns every conversion of the last signoff runs of the macro and of the trim bench at other step
# ceilings
#   tclsh sweeps/ceilings.tcl ?ceiling_ns ...?
# Each conversion folder under build/signoff/ardiq and build/signoff/residual is copied to
# build/ceilings/NS/..., its transient ceiling changed, and run again. A run that stops is a failure.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl textfile.tcl]

set ceilings [expr {[llength $argv] ? $argv : {5 20}}]
set sources [list [file join $root build signoff ardiq spec] [file join $root build signoff residual spec]]
set target [file join $root build ceilings]
set workers 8
set pattern {tran 10n $&tstop 0 10n uic}

# signoff's ngspice start-up file, with the kit's compiled models
set init [file join $root build signoff ardiq spice .spiceinit]
if {![file isfile $init]} {
    puts stderr "ceilings: no $init; run the macro's signoff first"
    exit 1
}

# conversion decks: the tran line of benches/modulator.inc and a written mod.par
set decks {}
foreach source $sources {
    foreach deck [glob -nocomplain -directory $source */*/run.sp */*/*/run.sp] {
        set text [textfile::read_nonempty $deck deck]
        if {[string first $pattern $text] >= 0 && [string first mod.par $text] >= 0} {
            lappend decks [list $source $deck]
        }
    }
}
if {![llength $decks]} {
    puts stderr "ceilings: no conversion decks under build/signoff; run the macro's signoff first"
    exit 1
}

# copies with the new ceiling
set jobs {}
foreach ceiling $ceilings {
    if {![string is double -strict $ceiling] || $ceiling <= 0} {
        puts stderr "ceilings: bad ceiling '$ceiling'"
        exit 1
    }
    foreach entry [lsort $decks] {
        lassign $entry source deck
        set folder [file dirname $deck]
        set relative [file join [file tail [file dirname $source]] [string range $folder [string length $source]+1 end]]
        set copy [file join $target $ceiling $relative]
        file delete -force $copy
        file mkdir $copy
        if {[file exists [file join $folder cells.spice]]} {
            file copy [file join $folder cells.spice] $copy
        }
        file copy $init $copy
        set text [textfile::read_nonempty $deck deck]
        set text [string map [list $pattern "tran 10n \$&tstop 0 ${ceiling}n uic"] $text]
        set channel [open [file join $copy run.sp] w]
        puts -nonewline $channel $text
        close $channel
        lappend jobs [list $ceiling $relative $copy]
    }
}

# a pool of ngspice runs, one thread each
proc start {job} {
    lassign $job ceiling relative copy
    set channel [open "|sh -c {cd $copy && exec ngspice -b run.sp > run.log 2>&1}" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $job]
}

proc finish {channel job} {
    global running results
    if {![eof $channel]} {
        read $channel
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    lassign $job ceiling relative copy
    set log [file join $copy run.log]
    set text [expr {[file exists $log] ? [textfile::read_nonempty $log {ngspice log}] : {}}]
    set stopped [regexp -line {^.*(Timestep too small|aborted).*$} $text line]
    set finished [expr {!$failed && !$stopped && [file exists [file join $copy mod.par]]}]
    lappend results [list $ceiling $relative $finished [expr {$stopped ? $line : ""}]]
    puts "[expr {$finished ? {finished} : {STOPPED}}] ${ceiling} ns $relative [expr {$stopped ? $line : ""}]"
    incr running -1
}

set results {}
set running 0
set queue $jobs
while {[llength $queue] || $running} {
    while {[llength $queue] && $running < $workers} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
        incr running
    }
    vwait running
}

# summary for the README
set total 0
set done 0
foreach ceiling $ceilings {
    set count 0
    set good 0
    foreach result $results {
        if {[lindex $result 0] == $ceiling} {
            incr count
            incr good [lindex $result 2]
        }
    }
    puts "ceiling $ceiling ns: $good of $count conversions finished"
    incr total $count
    incr done $good
}
exit [expr {$done == $total ? 0 : 1}]
