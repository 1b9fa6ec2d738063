# ------------------------------------------------------------------------------
# primitives.test             devices of a block only inside primitives
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# ---- cases and runs ------------------------------------------------------------

# Catch a script run with some environment variables set, an empty value
# leaving the variable out; the others are restored afterwards
proc with_environment {settings script resultVar} {
    upvar 1 $resultVar result
    set saved {}
    dict for {key value} $settings {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        unset -nocomplain ::env($key)
        if {$value ne ""} {
            set ::env($key) $value
        }
    }
    set code [catch {uplevel 1 $script} result]
    dict for {key value} $settings {
        unset -nocomplain ::env($key)
    }
    dict for {key value} $saved {
        set ::env($key) $value
    }
    return $code
}

# A folder holding the built primitives and the case's gh_case.mag
proc build_case {case {settings {}}} {
    set folder [makeDirectory case_[clock microseconds]]
    set built [glob -nocomplain -directory [file join $::root build mag] *.mag]
    if {![llength $built]} {
        error "no built layout in build/mag: run make views first"
    }
    file copy {*}$built $folder
    set code [with_environment [dict merge $settings [dict create GH_CASE $case GH_FOLDER $folder]] {
        exec magic -dnull -noconsole -norcfile [file join $::root tests cases layouts.tcl] </dev/null 2>@1
    } output]
    if {$code} {
        error "case $case was not drawn: $output"
    }
    return $folder
}

# Run a query on a layout; returns its exit code and verdict line
proc query {name layout} {
    set code [with_environment [dict create GH_LAYOUT $layout] {
        exec magic -dnull -noconsole -norcfile [file join $::root checks $name.tcl] </dev/null 2>@1
    } output]
    set verdicts [regexp -all -inline -line "^$name: .*$" $output]
    if {[llength $verdicts] != 1} {
        return [list $code "no single verdict: $output"]
    }
    return [list $code [lindex $verdicts 0]]
}

proc case_layout {case {settings {}}} {
    return [file join [build_case $case $settings] gh_case.mag]
}

# ---- clean blocks --------------------------------------------------------------

test primitives-1.1 {a block of the product's primitives and a wire passes} -body {
    lassign [query primitives [case_layout block]] code verdict
    list $code [regexp {^primitives: PASS gh_case: every device is inside a primitive \(gh_mimpair, gh_nmirror, gh_pmirror, gh_swpair;} $verdict]
} -result {0 1}

test primitives-1.2 {the built driver block passes} -body {
    lassign [query primitives [file join $::root build mag gh_clkdrv.mag]] code verdict
    list $code [regexp {^primitives: PASS gh_clkdrv:} $verdict]
} -result {0 1}

test primitives-1.3 {a primitive placed through a cell that holds only instances passes} -body {
    lassign [query primitives [case_layout wrapped]] code verdict
    list $code [regexp {blocks gh_case, gh_wrap hold none} $verdict]
} -result {0 1}

test primitives-1.4 {the built product block passes} -body {
    lassign [query primitives [file join $::root build mag gh_th_diff.mag]] code verdict
    list $code [regexp {^primitives: PASS gh_th_diff:} $verdict]
} -result {0 1}

# ---- devices outside primitives ------------------------------------------------

test primitives-2.1 {a transistor painted in the top cell fails, with its cell and place} -body {
    query primitives [case_layout top_device {GH_LAYER nmos}]
} -result {1 {primitives: FAIL gh_case: device layers outside any primitive: nmos in gh_case at (30.000 10.000 31.000 12.000) um}}

test primitives-2.2 {every kind of device layer in the top cell fails} -body {
    set results {}
    foreach layer {pmos varactor mimcap xhrpoly rmetal1 pdiode} {
        lassign [query primitives [case_layout top_device [list GH_LAYER $layer]]] code verdict
        lappend results $code [regexp {FAIL gh_case: device layers outside any primitive: \S+ in gh_case at} $verdict]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test primitives-2.3 {a capacitor in a cell that is not a primitive fails, naming that cell} -body {
    query primitives [case_layout sub_device {GH_LAYER mimcap}]
} -result {1 {primitives: FAIL gh_case: device layers outside any primitive: mimcap in gh_extra at (0.000 0.000 1.000 2.000) um}}

test primitives-2.4 {a transistor in a cell that is not a primitive fails} -body {
    lassign [query primitives [case_layout sub_device {GH_LAYER nmos}]] code verdict
    list $code [regexp {nmos in gh_extra at} $verdict]
} -result {1 1}

# ---- layouts that cannot be judged ---------------------------------------------

test primitives-3.1 {a missing layout, or none named, fails} -body {
    set folder [makeDirectory empty_[clock microseconds]]
    lassign [query primitives [file join $folder gh_case.mag]] code verdict
    lassign [query primitives ""] code2 verdict2
    list $code [regexp {gh_case.mag is missing} $verdict] $code2 [regexp {GH_LAYOUT does not name a layout} $verdict2]
} -result {1 1 1 1}

test primitives-3.2 {a block whose subcell file is missing or garbled fails} -body {
    set layout [case_layout block]
    file delete [file join [file dirname $layout] gh_pmirror.mag]
    lassign [query primitives $layout] code verdict
    set layout [case_layout block]
    set path [file join [file dirname $layout] gh_swpair.mag]
    set text [read_file $path]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 200]
    close $channel
    lassign [query primitives $layout] code2 verdict2
    list $code [regexp {gh_pmirror.mag is missing, a cell used in gh_case} $verdict] \
        $code2 [regexp {gh_swpair.mag is garbled} $verdict2]
} -result {1 1 1 1}

test primitives-3.3 {a truncated, a garbled or a foreign layout fails, saying why} -body {
    set layout [case_layout block]
    set text [read_file $layout]
    set results {}
    foreach {garbled reason} [list \
            [string range $text 0 [expr {[string length $text] / 2}]] {does not end with << end >>} \
            "hello\n$text" {the first line is not 'magic'} \
            [regsub {rect (-?\d+)} $text {rect x}] {line \d+ is garbled: 'x' is not a whole number} \
            [regsub {<< metal1 >>} $text {<< shiny >>}] {layer 'shiny' is not a layer of sky130A} \
            [regsub {tech sky130A} $text {tech gf180mcuD}] {is not a sky130A layout}] {
        set channel [open $layout w]
        puts -nonewline $channel $garbled
        close $channel
        lassign [query primitives $layout] code verdict
        lappend results $code [regexp "^primitives: FAIL .*$reason" $verdict]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test primitives-3.4 {a layout with no primitive, or a primitive itself, fails} -body {
    lassign [query primitives [case_layout no_primitive]] code verdict
    lassign [query primitives [file join $::root build mag gh_swpair.mag]] code2 verdict2
    list $code [regexp {gh_case places no primitive} $verdict] $code2 [regexp {gh_swpair is a primitive, not a block} $verdict2]
} -result {1 1 1 1}

test primitives-3.5 {the query fails outside Magic} -body {
    set code [catch {exec [info nameofexecutable] [file join $::root checks primitives.tcl]} output]
    list $code [regexp {^primitives: FAIL the query runs inside Magic} $output]
} -result {1 1}

test primitives-4.1 {the primitives are the Makefile's list} -setup {
    namespace eval ::layout {variable library 1}
    source [file join $::root checks layout.tcl]
} -body {
    regexp -line {^PRIMITIVES\s*:=\s*(.*)$} [read_file [file join $::root Makefile]] -> listed
    expr {[layout::primitives] eq $listed}
} -result 1

cleanupTests
