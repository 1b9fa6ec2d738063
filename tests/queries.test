# ------------------------------------------------------------------------------
# queries.test                make targets of the layout queries
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# ---- a copy of the tree --------------------------------------------------------

# The query rule runs checks/NAME.tcl on build/mag/gh_th_diff.mag from the
# folder it is started in, so each case runs the project's Makefile in a copy
# holding the Makefile, checks/, layout/ and the built layouts. The given
# query's script is replaced by the text given, if any.
proc query_tree {query {script ""}} {
    set folder [makeDirectory tree_[clock microseconds]]
    file copy [file join $::root Makefile] $folder
    foreach part {checks layout} {
        file mkdir [file join $folder $part]
        file copy {*}[glob -directory [file join $::root $part] *.tcl] [file join $folder $part]
    }
    set built [glob -nocomplain -directory [file join $::root build mag] *.mag]
    if {![llength $built]} {
        error "no built layout in build/mag: run make views first"
    }
    file mkdir [file join $folder build mag] [file join $folder build stamp]
    file copy {*}$built [file join $folder build mag]
    close [open [file join $folder build stamp gh_th_diff] w]
    if {$script ne ""} {
        set channel [open [file join $folder checks $query.tcl] w]
        puts -nonewline $channel $script
        close $channel
    }
    return $folder
}

# Run one query's make target in a copy; returns the exit code of make, its
# output and the query's log. The stamp of the views is taken as up to date,
# so that make runs the rule and builds nothing.
proc make_query {query folder} {
    set settings [dict create MAKEFLAGS "" MFLAGS "" MAKELEVEL ""]
    set code [with_environment $settings {
        exec make -s -C $folder -o build/stamp/gh_th_diff $query-check 2>@1
    } output]
    if {$code} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set log [file join $folder build log $query.check]
    return [list $code $output [expr {[file exists $log] ? [read_file $log] : ""}]]
}

# The query's script with lines put in just after it sources layout.tcl, so
# that they run while Magic reads the script in
proc planted {query lines} {
    set text [read_file [file join $::root checks $query.tcl]]
    set anchor "layout.tcl\]\n"
    set at [string first $anchor $text]
    if {$at < 0} {
        error "checks/$query.tcl does not source layout.tcl"
    }
    set at [expr {$at + [string length $anchor]}]
    return [string cat [string range $text 0 $at-1] [join $lines \n] \n [string range $text $at end]]
}

set verdicts {
    primitives {primitives: PASS planted}
    dummies    {dummies: PASS planted}
    ring       {guard ring closed}
}

# ---- intact copies -------------------------------------------------------------

# Each query runs to its own verdict in the copy, and make exits 0 exactly
# when that verdict passes
test queries-1.1 {every query's target in an intact copy ends on the query's verdict and follows it} -body {
    set results {}
    foreach query {primitives dummies ring} {
        lassign [make_query $query [query_tree $query]] code output log
        set last [lindex [split [string trimright $log \n] \n] end]
        set verdict [regexp {^(primitives: (PASS|FAIL) |dummies: (PASS|FAIL) |guard ring (closed|open: |undecided: ))} $last]
        set passed [regexp {^(primitives: PASS |dummies: PASS |guard ring closed$)} $last]
        lappend results $verdict [expr {($code == 0) == $passed}]
    }
    set results
} -result {1 1 1 1 1 1}

# ---- scripts that die while they are read in -----------------------------------

test queries-2.1 {a query that dies with a Tcl error while Magic reads it in fails its target} -body {
    set results {}
    foreach query {primitives dummies ring} {
        set script [planted $query {{error "planted error while the query is read in"}}]
        lassign [make_query $query [query_tree $query $script]] code output log
        lappend results [expr {$code != 0}] [regexp {planted error while the query is read in} $log]
    }
    set results
} -result {1 1 1 1 1 1}

test queries-2.2 {a query that prints a passing line and then dies fails its target} -body {
    set results {}
    foreach query {primitives dummies ring} {
        set line [list puts [dict get $verdicts $query]]
        set script [planted $query [list $line {error "planted error after a passing line"}]]
        lassign [make_query $query [query_tree $query $script]] code output log
        lappend results [expr {$code != 0}] [regexp -line "^[dict get $verdicts $query]\$" $log] \
            [regexp {planted error after a passing line} $log]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1}

test queries-2.3 {a query script with a syntax error fails its target} -body {
    set script [planted ring [list "proc broken \{ \{"]]
    lassign [make_query ring [query_tree ring $script]] code output log
    list [expr {$code != 0}] [regexp {missing close-brace} $log]
} -result {1 1}

cleanupTests
