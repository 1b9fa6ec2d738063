# ------------------------------------------------------------------------------
# ring.test                   guard-ring layout query
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

set ::ring_library 1
source [file join $::root checks ring.tcl]

# ---- test layouts --------------------------------------------------------------

# A gh_ringp 10 x 6 um inside and 0.5 um wide, corner at the origin, has the
# default gh_swpair with its origin at the ring's centre, 5.5 3.5. The pair's
# gates lie inside the ring, while its end taps and rails run onto the ring's
# tap. The ring's size is given, because gh_th_diff registers its own defaults
# for it.
proc primitives {} {
    if {[info exists ::primitives]} {
        return $::primitives
    }
    set folder [makeDirectory ring_primitives]
    foreach {cell parameters} {gh_ringp {inner_width 10.0 inner_height 6.0 ring_width 0.5} gh_swpair {}} {
        lassign [generate $cell $parameters] code output built
        if {$code} {
            error "$cell did not build: $output"
        }
        file copy -force [file join $built mag $cell.mag] $folder
    }
    set ::primitives $folder
}

# Build a test layout from tests/cases/ring_case.tcl; returns its top cell
proc ring_layout {name spec {top ring_case}} {
    set folder [file join [temporaryDirectory] ring_$name]
    file delete -force $folder
    set settings [dict create GH_CASE $folder GH_CASE_PRIMITIVES [primitives] GH_CASE_SPEC $spec]
    if {[with_environment $settings {
        exec magic -dnull -noconsole -norcfile [file join $::root tests cases ring_case.tcl] </dev/null 2>@1
    } output]} {
        error "test layout $name was not built: $output"
    }
    set path [file join $folder $top.mag]
    if {![file exists $path]} {
        error "test layout $name wrote no $top.mag: $output"
    }
    return $path
}

# Run the query; returns its exit code and every verdict line it printed,
# which must be exactly one, the last
proc ring_query {layout} {
    set code [with_environment [dict create GH_LAYOUT $layout] {
        exec magic -dnull -noconsole -norcfile [file join $::root checks ring.tcl] </dev/null 2>@1
    } output]
    if {$code} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set verdicts [regexp -all -inline -line {^guard ring.*$} $output]
    set last [lindex [split [string trimright $output \n] \n] end]
    if {[llength $verdicts] != 1 || $last ne [lindex $verdicts 0]} {
        return [list $code "no single verdict at the end: $output"]
    }
    return [list $code $last]
}

# Outline (um) of a built primitive of the cases, in its own coordinates
proc outline {cell} {
    set mag [ring::read_mag [file join [primitives] $cell.mag]]
    set unit [expr {$ring::unit * [dict get $mag scale]}]
    set rects [concat {*}[dict values [dict get $mag layers]]]
    return [lmap value [layout::bounds $rects] {expr {$value * $unit}}]
}

# Gates (um) of the built gh_swpair from left to right, in its own coordinates
proc pair_gates {} {
    set mag [ring::read_mag [file join [primitives] gh_swpair.mag]]
    set unit [expr {$ring::unit * [dict get $mag scale]}]
    set gates [lmap rect [dict get $mag layers nmos] {
        lmap value $rect {expr {$value * $unit}}
    }]
    return [lsort -real -index 0 $gates]
}

# Outline (um) of the default case cell: the ring from the origin and the pair
# centred on it
proc case_outline {} {
    lassign [outline gh_ringp] - - width height
    lassign [outline gh_swpair] x1 y1 x2 y2
    set x [expr {$width / 2.0}]
    set y [expr {$height / 2.0}]
    return [layout::bounds [list [list 0 0 $width $height] \
        [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]]]
}

# Bottom side of the default ring: psc runs from x 0.535 to 10.465 um, and the
# side between the corners from 0.5 to 10.5 um
proc cut_psc {from} {
    return [list edits [list [list erase psc $from 0 11 0.5] [list paint psd $from 0 11 0.5]]]
}

# ---- closed ring ---------------------------------------------------------------

test ring-1.1 {the switch pair inside the default ring is closed} -body {
    ring_query [ring_layout closed {}]
} -result {0 {guard ring closed}}

test ring-1.2 {the same case inside a turned cell is closed} -body {
    ring_query [ring_layout turned {wrap 90} ring_wrap]
} -result {0 {guard ring closed}}

# ---- gaps and devices ----------------------------------------------------------

test ring-2.1 {a gap of one grid across the bottom side is found and placed} -body {
    ring_query [ring_layout gap {edits {{erase {psd psc} 5.0 0 5.005 0.5}}}]
} -result {1 {guard ring open: gap in the tap at x 5.000 to 5.005 um, y 0.000 to 0.500 um}}

# The wrapping cell flips the case about a vertical line and puts the lower-left
# corner of the case's outline at 5 -10, so the gap of ring-2.1 lands at a place
# set by that outline, which the pair's rails reach below the ring.
test ring-2.2 {a gap in a flipped cell is placed in the top's coordinates} -body {
    ring_query [ring_layout gap_flipped {edits {{erase {psd psc} 5.0 0 5.005 0.5}} wrap h} ring_wrap]
} -result [apply {{} {
    lassign [case_outline] x1 y1 x2 y2
    set left  [expr {5.0 + $x2 - 5.005}]
    set right [expr {5.0 + $x2 - 5.0}]
    set low   [expr {-10.0 - $y1}]
    list 1 [format "guard ring open: gap in the tap at x %.3f to %.3f um, y %.3f to %.3f um" \
        $left $right $low [expr {$low + 0.5}]]
}}]

test ring-2.3 {a notch that leaves one grid of tap keeps the ring closed} -body {
    ring_query [ring_layout notch {edits {{erase {psd psc} 0 3.0 0.495 3.5}}}]
} -result {0 {guard ring closed}}

# The pair's second gate from the left reaches 0.135 um into the ring's left
# side, and its first lies wholly outside the ring.
test ring-2.4 {a pair placed partly outside the ring is refused device by device} -body {
    set x [expr {0.135 - [lindex [pair_gates] 1 0]}]
    ring_query [ring_layout outside [list pair [list $x 3.5]]]
} -result {1 {guard ring open: device at x -0.865 to -0.715 um, y 3.250 to 3.750 um lies outside the ring; device at x 0.135 to 0.285 um, y 3.250 to 3.750 um overlaps the ring's tap}}

# ---- contact strips ------------------------------------------------------------

test ring-3.1 {a side with its whole psc strip gone is open} -body {
    ring_query [ring_layout no_psc {edits {{erase psc 0 0 11 0.5} {paint psd 0 0 11 0.5}}}]
} -result {1 {guard ring open: bottom side at x 0.500 to 10.500 um, y 0.000 to 0.500 um: psc covers 0.00 % of its 10.000 um, below 80 %}}

test ring-3.2 {a side with its whole mcon strip gone is open} -body {
    ring_query [ring_layout no_mcon {edits {{erase mcon 10.5 0 11 7} {paint {li metal1} 10.55 0.05 10.95 6.95}}}]
} -result {1 {guard ring open: right side at x 10.500 to 11.000 um, y 0.500 to 6.500 um: mcon covers 0.00 % of its 6.000 um, below 80 %}}

test ring-3.3 {psc over exactly 80 % of a side passes} -body {
    ring_query [ring_layout psc_80 [cut_psc 8.535]]
} -result {0 {guard ring closed}}

test ring-3.4 {psc one grid short of 80 % of a side is open} -body {
    ring_query [ring_layout psc_below [cut_psc 8.530]]
} -result {1 {guard ring open: bottom side at x 0.500 to 10.500 um, y 0.000 to 0.500 um: psc covers 79.95 % of its 10.000 um, below 80 %}}

# ---- inputs that cannot be judged ----------------------------------------------

test ring-4.1 {a missing layout fails} -body {
    ring_query [file join [temporaryDirectory] no_such_cell.mag]
} -match regexp -result {^2 \{guard ring undecided: cannot read the layout .*no_such_cell\.mag\}$}

test ring-4.2 {no layout named fails} -body {
    ring_query ""
} -result {2 {guard ring undecided: GH_LAYOUT does not name a layout}}

test ring-4.3 {a layout with no gh_ringp instance fails} -body {
    ring_query [ring_layout no_ring {ring 0}]
} -result {2 {guard ring undecided: the layout holds no gh_ringp instance}}

test ring-4.4 {a layout with no gh_swpair instance fails} -body {
    ring_query [ring_layout no_pair {pair none}]
} -result {2 {guard ring undecided: the layout holds no gh_swpair instance}}

test ring-4.5 {a garbled rectangle in the ring's file fails} -body {
    set top [ring_layout garbled {}]
    set path [file join [file dirname $top] gh_ringp.mag]
    set text [read_file $path]
    regsub {<< psubdiff >>\nrect 0 } $text "<< psubdiff >>\nrect 0 oops " text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    ring_query $top
} -match regexp -result {^2 \{guard ring undecided: .*gh_ringp\.mag line \d+: garbled rectangle 'rect 0 oops .*'\}$}

test ring-4.6 {a ring whose file is missing fails} -body {
    set top [ring_layout lost {}]
    file delete [file join [file dirname $top] gh_ringp.mag]
    ring_query $top
} -match regexp -result {^2 \{guard ring undecided: cell gh_ringp of instance gh_ringp_0 cannot be read at .*\}$}

test ring-4.7 {a layout that is not a Magic file fails} -body {
    ring_query [makeFile "GDS? no\n" ring_text.mag]
} -match regexp -result {^2 \{guard ring undecided: .*ring_text\.mag is not a Magic layout .*\}$}

# ---- geometry of the judgement -------------------------------------------------

# A ring of rectangles in 0.005 um units: outer size, side widths
proc loop {width height bottom left} {
    list [list 0 0 $width $bottom] [list 0 [expr {$height - $bottom}] $width $height] \
        [list 0 0 $left $height] [list [expr {$width - $left}] 0 $width $height]
}

test ring-5.1 {the ring width is the depth that runs furthest, in both orders} -body {
    list [ring::width [loop 2000 400 100 120]] [ring::width [loop 400 2000 100 120]] \
        [ring::width [loop 2000 400 120 100]]
} -result {100 120 120}

test ring-5.2 {two short sides are named with their own shares, in both orders} -body {
    set gates [ring::devices {{900 300 930 400}}]
    set contacts [dict create psc [list {100 0 1460 100} {100 700 1300 800} {0 100 100 700} {1900 100 2000 700}]]
    set first [lindex [ring::judge [loop 2000 800 100 100] $contacts $gates] 1]
    set contacts [dict create psc [list {100 0 1300 100} {100 700 1460 800} {0 100 100 700} {1900 100 2000 700}]]
    set second [lindex [ring::judge [loop 2000 800 100 100] $contacts $gates] 1]
    list [regexp -all -inline {(?:bottom|top) side[^:]*: psc covers [0-9.]+} $first] \
        [regexp -all -inline {(?:bottom|top) side[^:]*: psc covers [0-9.]+} $second]
} -result {{{bottom side at x 0.500 to 9.500 um, y 0.000 to 0.500 um: psc covers 75.55} {top side at x 0.500 to 9.500 um, y 3.500 to 4.000 um: psc covers 66.66}} {{bottom side at x 0.500 to 9.500 um, y 0.000 to 0.500 um: psc covers 66.66} {top side at x 0.500 to 9.500 um, y 3.500 to 4.000 um: psc covers 75.55}}}

test ring-5.3 {a tap with no gate or no tap at all cannot be judged} -body {
    list [catch {ring::judge [loop 2000 800 100 100] {} {}} message] $message \
        [catch {ring::judge {} {} [ring::devices {{900 300 930 400}}]} message] $message
} -result {1 {the gh_swpair instance holds no transistor gate} 1 {the gh_ringp instance holds no p+ tap}}

cleanupTests
