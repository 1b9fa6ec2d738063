# ------------------------------------------------------------------------------
# runner.test                 listed misses of the test runner
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# Run all.tcl on a folder holding only the sample file, against an open list
# of the given rows; returns {exit-code output}
proc run_sample {rows} {
    set folder [makeDirectory runner_[clock microseconds]]
    file copy [file join $::root tests cases runner_sample.test] [file join $folder sample.test]
    set pending [makeFile [join $rows \n] pending $folder]
    set code [catch {
        exec [info nameofexecutable] [file join $::root tests all.tcl] -pending $pending -dir $folder 2>@1
    } output]
    return [list $code $output]
}

set reason {deliberate sample miss}

test runner-1.1 {an unlisted failing case fails the run} -body {
    lassign [run_sample {{grainhold:spec:sfdr  not met yet}}] code output
    list $code [regexp {1 passed, 1 failed} $output]
} -result {1 1}

test runner-1.2 {a listed failing case does not fail the run} -body {
    lassign [run_sample [list "test:sample:sample-2  $reason"]] code output
    list $code [regexp {listed misses: sample:sample-2} $output] [regexp {1 passed, 0 failed} $output]
} -result {0 1 1}

test runner-1.3 {a listed case that passes fails the run until its row goes} -body {
    lassign [run_sample [list "test:sample:sample-2  $reason" "test:sample:sample-1  $reason"]] code output
    list $code [regexp {remove from the open list: test:sample:sample-1 passes} $output]
} -result {1 1}

test runner-1.4 {a listed case that no file ran fails the run} -body {
    lassign [run_sample [list "test:sample:sample-2  $reason" "test:sample:sample-9  $reason"]] code output
    list $code [regexp {test:sample:sample-9 did not run} $output]
} -result {1 1}

test runner-2.1 {a row without a case name is garbled and fails the run} -body {
    lassign [run_sample [list "test:sample  $reason"]] code output
    list $code [regexp {garbled row at line 1} $output]
} -result {1 1}

test runner-2.2 {a row without a reason is garbled and fails the run} -body {
    lassign [run_sample [list "test:sample:sample-2"]] code output
    list $code [regexp {garbled row} $output]
} -result {1 1}

test runner-2.3 {a missing open list fails the run} -body {
    set code [catch {
        exec [info nameofexecutable] [file join $::root tests all.tcl] -pending [file join [temporaryDirectory] none] \
            -dir [file join $::root tests cases] 2>@1
    } output]
    list $code [regexp {cannot be read} $output]
} -result {1 1}

cleanupTests
