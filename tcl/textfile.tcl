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
