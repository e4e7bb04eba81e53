# Runs every tests/*.test in its own tclsh and sums the results
set folder [file normalize [file dirname [info script]]]
set files [lsort [glob -nocomplain -directory $folder *.test]]
set passed 0
set failed 0

if {![llength $files]} {
    puts "no test files in $folder"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output

    # a file that stops early, or exits with an error after passing, counts as one more failure
    set summary [regexp -line {^\S+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t\d+\tFailed\t(\d+)$} \
        $output -> filePassed fileFailed]
    if {$summary} {
        incr passed $filePassed
        incr failed $fileFailed
    }
    if {!$summary || ($status && $fileFailed == 0)} {
        puts "$name: did not finish cleanly"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
