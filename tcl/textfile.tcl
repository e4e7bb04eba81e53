# Whole text files for the measurement readers
namespace eval textfile {}

# Returns the text of a file that must exist and hold more than white space.
proc textfile::read_nonempty {path kind} {
    if {![file isfile $path]} {
        error "no $kind at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq {}} {
        error "$path is empty"
    }
    return $text
}

# Reads a table that ngspice's wrdata writes for the given count of vectors, a time column before
# each. Returns one list a line: the time, then the vectors' values.
proc textfile::read_wrdata {path vectors} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set text [read_nonempty $path {waveform file}]

    set rows {}
    set lineNumber 0
    set previous {}
    foreach line [split [string trimright $text] \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $vectors} {
            error "$path line $lineNumber: expected [expr {2 * $vectors}] columns"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path line $lineNumber: not a number"
            }
        }
        set t [lindex $fields 0]
        set row [list [expr {double($t)}]]
        foreach {time value} $fields {
            if {$time != $t} {
                error "$path line $lineNumber: time columns differ"
            }
            lappend row [expr {double($value)}]
        }
        if {$previous ne {} && $t < $previous} {
            error "$path line $lineNumber: time goes back"
        }
        set previous $t
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}

# Reads a file of "key number" lines into a dict of doubles. A key may appear once, and where known
# lists keys, only those. A line whose first word is a key of lists holds that many more words
# instead of a number, and each such line is appended to the list under its word.
proc textfile::read_numbers {path kind {known {}} {lists {}}} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set text [read_nonempty $path $kind]

    set values [dict create]
    dict for {word count} $lists {
        dict set values $word {}
    }
    set lineNumber 0
    foreach line [split [string trimright $text] \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        set word [lindex $fields 0]
        if {[dict exists $lists $word]} {
            if {[llength $fields] != [dict get $lists $word] + 1} {
                error "$path line $lineNumber: expected $word and [dict get $lists $word] words"
            }
            dict lappend values $word [lrange $fields 1 end]
            continue
        }
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 1]]} {
            error "$path line $lineNumber: expected a key and a number"
        }
        lassign $fields key value
        if {[llength $known] && $key ni $known} {
            error "$path line $lineNumber: unknown key $key"
        }
        if {[dict exists $values $key]} {
            error "$path line $lineNumber: $key repeated"
        }
        dict set values $key [expr {double($value)}]
    }
    return $values
}
