# ------------------------------------------------------------------------------
# all.tcl                     run every tcltest file of the project
# ------------------------------------------------------------------------------

# Each file runs in its own tclsh so that a crash in one cannot hide another.
# A failing case listed in signoff/pending as test:FILE:CASE is a listed miss
# and does not fail the run. A listed case that passes, or that no file ran,
# fails the run until its row is removed. A skipped test counts as failed,
# because nothing may be skipped.

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set pending [file join [file dirname $here] signoff pending]
set folder $here

proc usage {} {
    puts stderr "usage: tclsh tests/all.tcl ?-pending FILE? ?-dir FOLDER? ?NAME ...?"
    exit 2
}

# ---- options -------------------------------------------------------------------

set names {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -pending - -dir {
            if {![llength $argv]} usage
            set argv [lassign $argv value]
            if {$word eq "-pending"} {
                set pending [file normalize $value]
            } else {
                set folder [file normalize $value]
            }
        }
        default {
            if {[string match -* $word]} usage
            lappend names $word
        }
    }
}

# ---- listed misses -------------------------------------------------------------

# Rows keyed test:FILE:CASE with a reason; any other test: row is garbled
proc listed_misses {path} {
    if {![file readable $path]} {
        error "the open list $path cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set misses {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {![string match test:* $line]} {
            continue
        }
        if {![regexp {^test:([^:\s]+):([^:\s]+)\s+(\S.*)$} $line -> file case reason]} {
            error "garbled row at line $number of $path: '$line' (wanted test:FILE:CASE and a reason)"
        }
        if {[dict exists $misses $file $case]} {
            error "row test:$file:$case is listed twice in $path"
        }
        dict set misses $file $case $reason
    }
    return $misses
}

if {[catch {listed_misses $pending} misses]} {
    puts stderr "error: $misses"
    exit 1
}

# ---- runs ----------------------------------------------------------------------

set selected [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $names]} {
    set selected [lmap name $names {file join $folder $name.test}]
}
if {![llength $selected]} {
    puts stderr "error: no test file in $folder"
    exit 1
}

set passed 0
set failed {}
set listed {}
set stale {}
foreach path $selected {
    set name [file rootname [file tail $path]]
    if {![file readable $path]} {
        puts [format "%-28s %s" $name "missing"]
        lappend failed $name.test
        continue
    }
    set status [catch {exec $tclsh $path -verbose ps 2>@1} output]
    set results {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            dict set results $test pass
        } elseif {[regexp {^==== (\S+) FAILED} $line -> test]} {
            dict set results $test fail
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> test]} {
            dict set results $test fail
        }
    }
    set seen [dict size $results]
    set expected [expr {[dict exists $misses $name] ? [dict get $misses $name] : {}}]
    dict for {test result} $results {
        set miss [dict exists $expected $test]
        if {$result eq "pass" && $miss} {
            lappend stale "test:$name:$test passes"
        } elseif {$result eq "pass"} {
            incr passed
        } elseif {$miss} {
            lappend listed "$name:$test"
        } else {
            lappend failed $test
        }
    }
    foreach test [dict keys $expected] {
        if {![dict exists $results $test]} {
            lappend stale "test:$name:$test did not run"
        }
    }
    if {[regexp {Test file error} $output] || !$seen} {
        lappend failed $name.test
    }
    puts [format "%-28s %s" $name [expr {$seen ? "$seen tests" : "no test ran"}]]
    if {$status || [regexp {FAILED|SKIPPED|Test file error} $output]} {
        puts $output
    }
}

# ---- summary -------------------------------------------------------------------

if {[llength $listed]} {
    puts "listed misses: [join $listed {, }]"
}
foreach row $stale {
    puts "listed miss to remove from the open list: $row"
}
puts "$passed passed, [expr {[llength $failed] + [llength $stale]}] failed"
exit [expr {[llength $failed] + [llength $stale] > 0}]
