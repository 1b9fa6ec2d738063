# ------------------------------------------------------------------------------
# all.tcl                     run every tcltest file of the project
# ------------------------------------------------------------------------------

# Each file runs in its own tclsh so that a crash in one cannot hide another.
# A failure named in tests/misses is reported as a listed miss and does not
# fail the run; a skipped test counts as failed, because nothing may be skipped.

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set selected [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set selected [lmap name $argv {file join $here $name.test}]
}

set passed 0
set failed {}
set listed {}
foreach file $selected {
    set name [file rootname [file tail $file]]
    set status [catch {exec $tclsh $file -verbose ps 2>@1} output]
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
    dict for {test result} $results {
        if {$result eq "pass"} {
            incr passed
        } else {
            lappend failed $test
        }
    }
    if {[regexp {Test file error} $output] || ($status && !$seen) || !$seen} {
        lappend failed $name.test
    }
    puts [format "%-28s %s" $name [expr {$seen ? "$seen tests" : "no test ran"}]]
    if {$status || [regexp {FAILED|SKIPPED|Test file error} $output]} {
        puts $output
    }
}

foreach test $failed {
    if {$test in $misses} {
        lappend listed $test
    }
}
if {[llength $listed]} {
    puts "listed misses: [join $listed {, }]"
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $failed] > [llength $listed]}]
