# ------------------------------------------------------------------------------
# doc_section.tcl             a study's table inside a hand-written document
# ------------------------------------------------------------------------------

# A study writes its table between two comment lines of the document,
# ".. study-NAME begin: ..." and ".. study-NAME end", and leaves the rest of
# the document as it is. A document without the markers gets the table at its
# end, a new document its title first.

namespace eval doc_section {}

# COMMAND names what writes the section; make study-NAME unless given
proc doc_section::begin {name {command ""}} {
    if {$command eq ""} {
        set command "make study-$name"
    }
    return ".. study-$name begin: written by $command; do not edit by hand"
}

proc doc_section::end {name} {
    return ".. study-$name end"
}

# TEXT must start with the begin marker and end with the end marker of NAME
proc doc_section::write {path name text title {command ""}} {
    set begin [begin $name $command]
    set end [end $name]
    if {![string match "$begin*" $text] || ![string match "*$end" [string trimright $text]]} {
        error "the study-$name text does not stand between its markers"
    }
    if {[file exists $path]} {
        set channel [open $path]
        set old [read $channel]
        close $channel
    } else {
        set rule [string repeat = [string length $title]]
        set old "$rule\n$title\n$rule\n"
    }
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first >= 0 && $last > $first} {
        set new "[string range $old 0 [expr {$first - 1}]]$text[string range $old [expr {$last + [string length $end]}] end]"
    } elseif {$first < 0 && $last < 0} {
        set new "[string trimright $old \n]\n\n$text\n"
    } else {
        error "$path holds one study-$name marker without the other"
    }
    set channel [open $path w]
    puts -nonewline $channel $new
    close $channel
}

# An RST list-table of CAPTION with a header row and ROWS, each a list of cells
proc doc_section::list_table {caption headers rows {widths ""}} {
    set lines [list ".. list-table:: $caption" "   :header-rows: 1"]
    if {$widths ne ""} {
        lappend lines "   :widths: $widths"
    }
    lappend lines ""
    foreach row [linsert $rows 0 $headers] {
        set mark "   * - "
        foreach cell $row {
            lappend lines "$mark$cell"
            set mark "     - "
        }
    }
    return [join $lines \n]
}
