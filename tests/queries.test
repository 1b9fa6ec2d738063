# ------------------------------------------------------------------------------
# queries.test                make targets of the layout queries
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# ---- a copy of the tree --------------------------------------------------------

# Blocks that every query target judges, from the Makefile's QUERIED line
proc queried {} {
    if {![regexp -line {^QUERIED\s*:?=\s*(.*)$} [read_file [file join $::root Makefile]] -> cells]
            || ![llength $cells]} {
        error "the Makefile has no QUERIED line"
    }
    return $cells
}

# The query rule runs checks/NAME.tcl on build/mag/BLOCK.mag of every queried
# block from the folder it is started in, so each case runs the project's
# Makefile in a copy holding the Makefile, checks/, layout/ and the built
# layouts. The given query's script is replaced by the text given, if any.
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
    foreach cell [queried] {
        close [open [file join $folder build stamp $cell] w]
    }
    if {$script ne ""} {
        set channel [open [file join $folder checks $query.tcl] w]
        puts -nonewline $channel $script
        close $channel
    }
    return $folder
}

# Run one query's make target in a copy; returns the exit code of make, its
# output and the query's log of each queried block by name. The stamps of the
# views are taken as up to date, so that make runs the rule and builds nothing.
proc make_query {query folder} {
    set settings [dict create MAKEFLAGS "" MFLAGS "" MAKELEVEL ""]
    set old {}
    foreach cell [queried] {
        lappend old -o build/stamp/$cell
    }
    set code [with_environment $settings {
        exec make -s -C $folder {*}$old $query-check 2>@1
    } output]
    if {$code} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set logs {}
    foreach cell [queried] {
        set log [file join $folder build log $query.$cell.check]
        dict set logs $cell [expr {[file exists $log] ? [read_file $log] : ""}]
    }
    return [list $code $output $logs]
}

proc last_line {text} {
    return [lindex [split [string trimright $text \n] \n] end]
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

test queries-1.0 {the queries judge the three track-and-hold blocks} -body {
    queried
} -result {gh_th_diff gh_th_se gh_th_tg}

# Each query runs to its own verdict on every block in the copy, and make
# exits 0 exactly when every verdict passes
test queries-1.1 {every query's target in an intact copy ends on the query's verdicts and follows them} -body {
    set results {}
    foreach query {primitives dummies ring} {
        lassign [make_query $query [query_tree $query]] code output logs
        set judged 1
        set passed 1
        dict for {cell log} $logs {
            set last [last_line $log]
            set judged [expr {$judged && [regexp {^(primitives: (PASS|FAIL) |dummies: (PASS|FAIL) |guard ring (closed|open: |undecided: ))} $last]}]
            set passed [expr {$passed && [regexp {^(primitives: PASS |dummies: PASS |guard ring closed$)} $last]}]
        }
        lappend results $judged [expr {($code == 0) == $passed}]
    }
    set results
} -result {1 1 1 1 1 1}

# ---- scripts that die while they are read in -----------------------------------

test queries-2.1 {a query that dies with a Tcl error while Magic reads it in fails its target} -body {
    set results {}
    foreach query {primitives dummies ring} {
        set script [planted $query {{error "planted error while the query is read in"}}]
        lassign [make_query $query [query_tree $query $script]] code output logs
        set every 1
        dict for {cell log} $logs {
            set every [expr {$every && [regexp {planted error while the query is read in} $log]}]
        }
        lappend results [expr {$code != 0}] $every
    }
    set results
} -result {1 1 1 1 1 1}

test queries-2.2 {a query that prints a passing line and then dies fails its target} -body {
    set results {}
    foreach query {primitives dummies ring} {
        set line [list puts [dict get $verdicts $query]]
        set script [planted $query [list $line {error "planted error after a passing line"}]]
        lassign [make_query $query [query_tree $query $script]] code output logs
        set printed 1
        set died 1
        dict for {cell log} $logs {
            set printed [expr {$printed && [regexp -line "^[dict get $verdicts $query]\$" $log]}]
            set died [expr {$died && [regexp {planted error after a passing line} $log]}]
        }
        lappend results [expr {$code != 0}] $printed $died
    }
    set results
} -result {1 1 1 1 1 1 1 1 1}

test queries-2.3 {a query script with a syntax error fails its target} -body {
    set script [planted ring [list "proc broken \{ \{"]]
    lassign [make_query ring [query_tree ring $script]] code output logs
    list [expr {$code != 0}] [regexp {missing close-brace} [dict get $logs gh_th_diff]] \
        [regexp {missing close-brace} [dict get $logs gh_th_se]] [regexp {missing close-brace} [dict get $logs gh_th_tg]]
} -result {1 1 1 1}

# ---- one block failing ---------------------------------------------------------

set failing {
    primitives {primitives: FAIL planted}
    dummies    {dummies: FAIL planted}
    ring       {guard ring open: planted}
}

# The query fails on the named block only and runs as written on the others,
# wherever it comes in the rule
test queries-3.1 {a query that fails on any one block alone fails its target and names that block} -body {
    set results {}
    foreach query {primitives dummies ring} {
        foreach block [queried] {
            set line [list if "\[string match */$block.mag \$::env(GH_LAYOUT)\]" \
                "puts [list [dict get $failing $query]]; exit 1"]
            lassign [make_query $query [query_tree $query [planted $query [list $line]]]] code output logs
            set others 1
            dict for {cell log} $logs {
                if {$cell ne $block} {
                    set others [expr {$others && [regexp {^(primitives: PASS |dummies: PASS |guard ring closed$)} [last_line $log]]}]
                }
            }
            lappend results [expr {$code != 0}] [regexp -line "^$block: [dict get $failing $query]\$" $output] $others
        }
    }
    set results
} -result [lrepeat 27 1]

cleanupTests
