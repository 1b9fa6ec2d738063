# ------------------------------------------------------------------------------
# ring.test                   guard-ring layout query
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

set ::ring_library 1
source [file join $::root checks ring.tcl]

# ---- test layouts --------------------------------------------------------------

# The cases hold the built gh_swpair inside a gh_ringp 0.5 um wide, sized as
# gh_th_diff sizes its own: the pair's outline and 0.3 um on each side, rounded
# up to 0.1 um, which also puts 80 % of every side on the 5 nm grid. The ring's
# outer corner is the origin and the pair's centre is the ring's. The built
# gh_clkdrv, with the n-well ring gh_ringn at its own origin, stands to the
# left with its lower-left corner at driver_corner. The ring's size is given
# to its generator, because gh_th_diff registers its own defaults for it.
set ring_width    0.5
set clearance     0.3
set driver_corner {-23.2 0.0}

# Outline (um) of a cell and every cell below it, in its own coordinates
proc outline {folder cell} {
    set rects [ring::geometry [file join $folder $cell.mag] {1 0 0 0 1 0} *]
    return [lmap value [layout::bounds $rects] {expr {$value * $ring::unit}}]
}

# Inner width and height of the ring around the built pair
proc ring_size {} {
    lassign [outline [file join $::root build mag] gh_swpair] x1 y1 x2 y2
    return [lmap extent [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        format %.1f [expr {ceil(round(($extent + 2 * $::clearance) / 0.005) / 20.0) / 10.0}]
    }]
}

proc primitives {} {
    if {[info exists ::primitives]} {
        return $::primitives
    }
    set folder [makeDirectory ring_primitives]
    lassign [ring_size] width height
    lassign [generate gh_ringp [list inner_width $width inner_height $height ring_width $::ring_width]] code output built
    if {$code} {
        error "gh_ringp did not build: $output"
    }
    file copy -force [file join $built mag gh_ringp.mag] $folder
    set driver [file join $::root build mag gh_clkdrv.mag]
    set cells [list gh_swpair gh_swsingle gh_tgswitch gh_clkdrv {*}[lmap use [dict get [ring::read_mag $driver] uses] {dict get $use cell}]]
    foreach cell [lsort -unique $cells] {
        file copy -force [file join $::root build mag $cell.mag] $folder
    }
    set ::primitives $folder
}

# Build a test layout from tests/cases/ring_case.tcl; returns its top cell.
# Unless the spec says otherwise, the pair sits at the ring's centre and one
# gh_clkdrv at driver_corner.
proc ring_layout {name spec {top ring_case}} {
    lassign [outline [primitives] gh_ringp] - - width height
    set defaults [dict create pair [list [expr {$width / 2.0}] [expr {$height / 2.0}]] drivers [list $::driver_corner]]
    set folder [file join [temporaryDirectory] ring_$name]
    file delete -force $folder
    set settings [dict create GH_CASE $folder GH_CASE_PRIMITIVES [primitives] GH_CASE_SPEC [dict merge $defaults $spec]]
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

# Gates (um) of a built switch from left to right, in its own coordinates
proc pair_gates {{cell gh_swpair}} {
    set mag [ring::read_mag [file join [primitives] $cell.mag]]
    set unit [expr {$ring::unit * [dict get $mag scale]}]
    set gates [lmap rect [dict get $mag layers nmos] {
        lmap value $rect {expr {$value * $unit}}
    }]
    return [lsort -real -index 0 $gates]
}

# Outline (um) of the default case cell: the ring from the origin, the pair
# centred on it and the driver block at its corner
proc case_outline {} {
    lassign [outline [primitives] gh_ringp] - - width height
    lassign [outline [primitives] gh_swpair] x1 y1 x2 y2
    lassign [outline [primitives] gh_clkdrv] d1 e1 d2 e2
    lassign $::driver_corner dx dy
    set x [expr {$width / 2.0}]
    set y [expr {$height / 2.0}]
    return [layout::bounds [list [list 0 0 $width $height] \
        [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]] \
        [list [expr {$dx + $d1}] [expr {$dy + $e1}] [expr {$dx + $d2}] [expr {$dy + $e2}]]]]
}

# Rectangles (um) of some layers of a cell of the cases, in its own coordinates
proc layer_rects {cell layers} {
    set rects [ring::geometry [file join [primitives] $cell.mag] {1 0 0 0 1 0} $layers]
    return [lmap rect $rects {lmap value $rect {expr {$value * $ring::unit}}}]
}

# One side of a ring's tap between the corners (um), in the case's coordinates
# when the ring's corner is at x y: {x1 y1 x2 y2 length}
proc tap_side {cell layers side {x 0.0} {y 0.0}} {
    set unit $ring::unit
    set rects [ring::geometry [file join [primitives] $cell.mag] {1 0 0 0 1 0} $layers]
    lassign [layout::bounds $rects] x1 y1 x2 y2
    set width [ring::width $rects]
    switch -- $side {
        bottom { set strip [list [expr {$x1 + $width}] $y1 [expr {$x2 - $width}] [expr {$y1 + $width}]] }
        right  { set strip [list [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]] }
    }
    lassign $strip s1 t1 s2 t2
    set length [expr {$side eq "bottom" ? $s2 - $s1 : $t2 - $t1}]
    return [list [expr {$x + $s1 * $unit}] [expr {$y + $t1 * $unit}] [expr {$x + $s2 * $unit}] \
        [expr {$y + $t2 * $unit}] [expr {$length * $unit}]]
}

proc side_words {side} {
    lassign $side x1 y1 x2 y2
    return [format "x %.3f to %.3f um, y %.3f to %.3f um" $x1 $x2 $y1 $y2]
}

# The contact strip of a layer along the bottom or the right side of a ring,
# um from its corner: the lowest of the strips that lie along x, or the one
# furthest right of those that lie along y
proc strip {cell layer side} {
    set along {}
    foreach rect [layer_rects $cell [list $layer]] {
        lassign $rect x1 y1 x2 y2
        if {($side eq "bottom") == ($x2 - $x1 > $y2 - $y1)} {
            lappend along $rect
        }
    }
    switch -- $side {
        bottom { return [lindex [lsort -real -index 1 $along] 0] }
        right  { return [lindex [lsort -real -index 2 $along] end] }
    }
}

# Edits that leave a contact strip along the bottom side only from its start
# up to x, the rest turned back into tap, or into li and metal 1 for mcon
proc cut_strip {cell contact x} {
    lassign [dict get {psc {psubdiffcont psd} nsc {nsubdiffcont nsd} mcon {viali {li metal1}}} $contact] layer fill
    lassign [strip $cell $layer bottom] x1 y1 x2 y2
    set box [um $x $y1 $x2 $y2]
    return [list [list erase $contact {*}$box] [list paint $fill {*}$box]]
}

# Edits that take away a whole contact strip along one side
proc drop_strip {cell contact side} {
    lassign [dict get {psc {psubdiffcont psd} nsc {nsubdiffcont nsd} mcon {viali {li metal1}}} $contact] layer fill
    set box [um {*}[strip $cell $layer $side]]
    return [list [list erase $contact {*}$box] [list paint $fill {*}$box]]
}

proc um {args} {
    return [lmap value $args {format %.3f $value}]
}

# The least x up to which a contact strip that starts at start covers 80 % of
# a bottom side, a whole number of grid steps on, and the share (rounded down,
# as the query rounds it) of one grid step less
proc at_limit {side start} {
    lassign $side x1 - - - length
    set start [expr {max($start, $x1)}]
    set steps [expr {round($length / 0.005)}]
    set need [expr {(4 * $steps + 4) / 5}]
    set short [expr {floor(10000.0 * ($need - 1) / $steps) / 100.0}]
    return [list [expr {$start + $need * 0.005}] [format %.2f $short]]
}

# ---- closed ring ---------------------------------------------------------------

test ring-1.1 {the switch pair inside the default ring is closed} -body {
    ring_query [ring_layout closed {}]
} -result {0 {guard ring closed}}

test ring-1.2 {the same case inside a turned cell is closed} -body {
    ring_query [ring_layout turned {wrap 90} ring_wrap]
} -result {0 {guard ring closed}}

test ring-1.3 {the pair fits inside the ring with the clearance of gh_th_diff} -body {
    lassign [outline [primitives] gh_ringp] - - width height
    lassign [outline [primitives] gh_swpair] x1 y1 x2 y2
    list [expr {$x2 - $x1 + 2 * ($ring_width + $clearance) <= $width + 1e-9}] \
        [expr {$y2 - $y1 + 2 * ($ring_width + $clearance) <= $height + 1e-9}]
} -result {1 1}

test ring-1.4 {the one-sided switch inside the default ring is closed} -body {
    lassign [outline [primitives] gh_ringp] - - width height
    ring_query [ring_layout single [list switch gh_swsingle pair [list [expr {$width / 2.0}] [expr {$height / 2.0}]]]]
} -result {0 {guard ring closed}}

test ring-1.5 {the built single-ended block is closed, its ring holding the gates of gh_swsingle} -body {
    set layout [file join $::root build mag gh_th_se.mag]
    set code [with_environment [dict create GH_LAYOUT $layout] {
        exec magic -dnull -noconsole -norcfile [file join $::root checks ring.tcl] </dev/null 2>@1
    } output]
    list $code [regexp -line {^  gh_ringp: 5 gates of gh_swsingle$} $output] [lindex [split [string trimright $output \n] \n] end]
} -result {0 1 {guard ring closed}}

# ---- gaps and devices ----------------------------------------------------------

test ring-2.1 {a gap of one grid across the bottom side is found and placed} -body {
    ring_query [ring_layout gap {edits {{erase {psd psc} 5.0 0 5.005 0.5}}}]
} -result {1 {guard ring open: gap in the tap of gh_ringp at x 5.000 to 5.005 um, y 0.000 to 0.500 um}}

# The wrapping cell flips the case about a vertical line and puts the lower-left
# corner of the case's outline at 5 -10, so the gap of ring-2.1 lands at a place
# set by that outline, which the driver block widens to the left and upwards.
test ring-2.2 {a gap in a flipped cell is placed in the top's coordinates} -body {
    ring_query [ring_layout gap_flipped {edits {{erase {psd psc} 5.0 0 5.005 0.5}} wrap h} ring_wrap]
} -result [apply {{} {
    lassign [case_outline] x1 y1 x2 y2
    set left  [expr {5.0 + $x2 - 5.005}]
    set right [expr {5.0 + $x2 - 5.0}]
    set low   [expr {-10.0 - $y1}]
    list 1 [format "guard ring open: gap in the tap of gh_ringp at x %.3f to %.3f um, y %.3f to %.3f um" \
        $left $right $low [expr {$low + 0.5}]]
}}]

test ring-2.3 {a notch that leaves one grid of tap keeps the ring closed} -body {
    ring_query [ring_layout notch {edits {{erase {psd psc} 0 3.0 0.495 3.5}}}]
} -result {0 {guard ring closed}}

# The pair's second gate from the left reaches 0.135 um into the ring's left
# side, and its first lies wholly outside the ring.
test ring-2.4 {a pair placed partly outside the ring is refused device by device} -body {
    lassign [outline [primitives] gh_ringp] - - width height
    set x [expr {0.135 - [lindex [pair_gates] 1 0]}]
    ring_query [ring_layout outside [list pair [list $x [expr {$height / 2.0}]]]]
} -result [apply {{} {
    lassign [outline [primitives] gh_ringp] - - width height
    lassign [pair_gates] first second
    set x [expr {0.135 - [lindex $second 0]}]
    set y [expr {$height / 2.0}]
    set words {}
    foreach gate [list $first $second] {
        lassign $gate x1 y1 x2 y2
        lappend words [side_words [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]]
    }
    list 1 "guard ring open: device at [lindex $words 0] lies outside gh_ringp;\
        device at [lindex $words 1] overlaps the tap of gh_ringp"
}}]

# The one-sided row's first gate from the left reaches 0.135 um into the
# ring's left side, and the end dummy before it lies wholly outside.
test ring-2.5 {a one-sided switch placed partly outside the ring is refused device by device} -body {
    lassign [outline [primitives] gh_ringp] - - width height
    set x [expr {0.135 - [lindex [pair_gates gh_swsingle] 1 0]}]
    ring_query [ring_layout single_outside [list switch gh_swsingle pair [list $x [expr {$height / 2.0}]]]]
} -result [apply {{} {
    lassign [outline [primitives] gh_ringp] - - width height
    lassign [pair_gates gh_swsingle] first second
    set x [expr {0.135 - [lindex $second 0]}]
    set y [expr {$height / 2.0}]
    set words {}
    foreach gate [list $first $second] {
        lassign $gate x1 y1 x2 y2
        lappend words [side_words [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]]
    }
    list 1 "guard ring open: device at [lindex $words 0] lies outside gh_ringp;\
        device at [lindex $words 1] overlaps the tap of gh_ringp"
}}]

# ---- contact strips of gh_ringp ------------------------------------------------

set ringp_tap {psubdiff psubdiffcont}
set ringn_tap {nsubdiff nsubdiffcont}

test ring-3.1 {a side with its whole psc strip gone is open} -body {
    ring_query [ring_layout no_psc [list edits [drop_strip gh_ringp psc bottom]]]
} -result [apply {{} {
    set side [tap_side gh_ringp $::ringp_tap bottom]
    list 1 [format "guard ring open: gh_ringp bottom side at %s: psc covers 0.00 %% of its %.3f um, below 80 %%" \
        [side_words $side] [lindex $side 4]]
}}]

test ring-3.2 {a side with its whole mcon strip gone is open} -body {
    ring_query [ring_layout no_mcon [list edits [drop_strip gh_ringp mcon right]]]
} -result [apply {{} {
    set side [tap_side gh_ringp $::ringp_tap right]
    list 1 [format "guard ring open: gh_ringp right side at %s: mcon covers 0.00 %% of its %.3f um, below 80 %%" \
        [side_words $side] [lindex $side 4]]
}}]

# The bottom side is 11.3 um between the corners, so 80 % is 9.04 um
test ring-3.3 {psc over exactly 80 % of a side passes} -body {
    set side [tap_side gh_ringp $ringp_tap bottom]
    lassign [at_limit $side [lindex [strip gh_ringp psubdiffcont bottom] 0]] x
    ring_query [ring_layout psc_80 [list edits [cut_strip gh_ringp psc $x]]]
} -result {0 {guard ring closed}}

test ring-3.4 {psc one grid short of 80 % of a side is open} -body {
    set side [tap_side gh_ringp $ringp_tap bottom]
    lassign [at_limit $side [lindex [strip gh_ringp psubdiffcont bottom] 0]] x
    ring_query [ring_layout psc_below [list edits [cut_strip gh_ringp psc [expr {$x - 0.005}]]]]
} -result [apply {{} {
    set side [tap_side gh_ringp $::ringp_tap bottom]
    lassign [at_limit $side [lindex [strip gh_ringp psubdiffcont bottom] 0]] x short
    list 1 [format "guard ring open: gh_ringp bottom side at %s: psc covers %s %% of its %.3f um, below 80 %%" \
        [side_words $side] $short [lindex $side 4]]
}}]

test ring-3.5 {the ring and the limits of the cases are the ones meant} -body {
    set side [tap_side gh_ringp $ringp_tap bottom]
    lassign [at_limit $side [lindex [strip gh_ringp psubdiffcont bottom] 0]] x short
    list [um {*}[outline [primitives] gh_ringp]] [um [lindex $side 4]] [um $x] $short
} -result {{0.000 0.000 12.300 9.400} 11.300 9.575 79.95}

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

test ring-4.4 {a layout with none of the switch cells fails} -body {
    ring_query [ring_layout no_pair {pair none}]
} -result {2 {guard ring undecided: the layout holds no gh_swpair or gh_swsingle or gh_tgswitch instance}}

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

test ring-4.8 {a layout with no gh_ringn instance fails} -body {
    ring_query [ring_layout no_driver {drivers {}}]
} -result {2 {guard ring undecided: the layout holds no gh_ringn instance}}

# Every instance of a ring is judged: a strip taken from gh_ringn is missing
# from both drivers' rings, and each is named where it lies.
test ring-4.9 {a layout with two gh_ringn instances judges both, naming a fault in each} -body {
    list [ring_query [ring_layout two_drivers [list drivers [list $driver_corner {-23.2 20.0}]]]] \
        [ring_query [ring_layout two_drivers_open [list drivers [list $driver_corner {-23.2 20.0}] \
            nedits [drop_strip gh_ringn nsc bottom]]]]
} -result [apply {{} {
    set lines {}
    foreach corner [list $::driver_corner {-23.2 20.0}] {
        set side [tap_side gh_ringn $::ringn_tap bottom {*}$corner]
        lappend lines [format "gh_ringn bottom side at %s: nsc covers 0.00 %% of its %.3f um, below 80 %%" \
            [side_words $side] [lindex $side 4]]
    }
    list {0 {guard ring closed}} [list 1 "guard ring open: [join $lines {; }]"]
}}]

test ring-4.10 {a gh_ringn without its n-well fails} -body {
    ring_query [ring_layout no_well [list nedits [list [list erase nwell {*}[outline [primitives] gh_ringn]]]]]
} -result {2 {guard ring undecided: the gh_ringn instance holds no n-well}}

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
    set first [lindex [ring::judge gh_ringp [loop 2000 800 100 100] $contacts $gates] 1]
    set contacts [dict create psc [list {100 0 1300 100} {100 700 1460 800} {0 100 100 700} {1900 100 2000 700}]]
    set second [lindex [ring::judge gh_ringp [loop 2000 800 100 100] $contacts $gates] 1]
    list [regexp -all -inline {(?:bottom|top) side[^:]*: psc covers [0-9.]+} $first] \
        [regexp -all -inline {(?:bottom|top) side[^:]*: psc covers [0-9.]+} $second]
} -result {{{bottom side at x 0.500 to 9.500 um, y 0.000 to 0.500 um: psc covers 75.55} {top side at x 0.500 to 9.500 um, y 3.500 to 4.000 um: psc covers 66.66}} {{bottom side at x 0.500 to 9.500 um, y 0.000 to 0.500 um: psc covers 66.66} {top side at x 0.500 to 9.500 um, y 3.500 to 4.000 um: psc covers 75.55}}}

test ring-5.3 {a tap with no gate or no tap at all cannot be judged} -body {
    list [catch {ring::judge gh_ringp [loop 2000 800 100 100] {} {}} message] $message \
        [catch {ring::judge gh_ringp {} {} [ring::devices {{900 300 930 400}}]} message] $message
} -result {1 {the gh_swpair instance holds no transistor gate} 1 {the gh_ringp instance holds no p+ tap}}

# An n-well loop 0.84 um wide around a tap loop 0.48 um wide, 0.18 um in
test ring-5.4 {the n-well ring needs no gate, but its n-well, and a gap in the well is placed} -body {
    set tap [lmap rect [loop 1936 1296 96 96] {lmap value $rect {expr {$value + 36}}}]
    set contacts [dict create nsc [list {132 60 1940 90} {132 1278 1940 1308} {60 132 90 1300} {1900 132 1930 1300}]]
    set closed [ring::judge gh_ringn $tap $contacts {} [loop 2008 1368 168 168]]
    set well [list {0 0 2008 168} {0 1200 2008 1368} {0 168 168 700} {0 701 168 1200} {1840 0 2008 1368}]
    set open [ring::judge gh_ringn $tap $contacts {} $well]
    list [lrange $closed 0 1] [lrange $open 0 1] [catch {ring::judge gh_ringn $tap $contacts {} {}} message] $message
} -result {{0 {}} {1 {{gap in the n-well of gh_ringn at x 0.000 to 0.840 um, y 3.500 to 3.505 um}}} 1 {the gh_ringn instance holds no n-well}}

# ---- the n-well ring of gh_clkdrv ----------------------------------------------

# gh_ringn sits at the origin of gh_clkdrv, so its corner is driver_corner in
# the case's coordinates. Its nsc and mcon strips along the bottom and the top
# run into the corners, and those along the left and right sides stop short.

proc ringn_side {side} {
    return [tap_side gh_ringn $::ringn_tap $side {*}$::driver_corner]
}

proc ringn_open {side layer share} {
    set side_box [ringn_side $side]
    return [list 1 [format "guard ring open: gh_ringn %s side at %s: %s covers %s %% of its %.3f um, below 80 %%" \
        $side [side_words $side_box] $layer $share [lindex $side_box 4]]]
}

# Least coverage of the bottom side that reaches 80 %, in the ring's own
# coordinates, and the share one grid step less
proc ringn_limit {layer} {
    return [at_limit [tap_side gh_ringn $::ringn_tap bottom] [lindex [strip gh_ringn $layer bottom] 0]]
}

test ring-6.1 {the built n-well ring passes, and its sides and limit are the ones meant} -body {
    lassign [ringn_limit nsubdiffcont] x short
    list [ring_query [ring_layout ringn {}]] [um {*}[lrange [ringn_side bottom] 0 3]] \
        [um [lindex [ringn_side bottom] 4] [lindex [ringn_side right] 4]] [um $x] $short
} -result {{0 {guard ring closed}} {-22.540 0.180 -2.580 0.660} {19.960 14.660} 16.630 79.98}

test ring-6.2 {gh_ringn with its nsc strip gone from the bottom side is open, naming ring and side} -body {
    ring_query [ring_layout no_nsc [list nedits [drop_strip gh_ringn nsc bottom]]]
} -result [ringn_open bottom nsc 0.00]

# The draw of seed 1226: the whole mcon strip of one side of gh_ringn
test ring-6.3 {gh_ringn with its mcon strip gone from the right side is open, naming ring and side} -body {
    ring_query [ring_layout no_ringn_mcon [list nedits [drop_strip gh_ringn mcon right]]]
} -result [ringn_open right mcon 0.00]

test ring-6.4 {nsc over the least grid share that reaches 80 % of a gh_ringn side passes} -body {
    lassign [ringn_limit nsubdiffcont] x
    ring_query [ring_layout nsc_80 [list nedits [cut_strip gh_ringn nsc $x]]]
} -result {0 {guard ring closed}}

test ring-6.5 {nsc one grid short of 80 % of a gh_ringn side is open} -body {
    lassign [ringn_limit nsubdiffcont] x
    ring_query [ring_layout nsc_below [list nedits [cut_strip gh_ringn nsc [expr {$x - 0.005}]]]]
} -result [ringn_open bottom nsc [lindex [ringn_limit nsubdiffcont] 1]]

test ring-6.6 {mcon over the least grid share that reaches 80 % of a gh_ringn side passes} -body {
    lassign [ringn_limit viali] x
    ring_query [ring_layout ringn_mcon_80 [list nedits [cut_strip gh_ringn mcon $x]]]
} -result {0 {guard ring closed}}

test ring-6.7 {mcon one grid short of 80 % of a gh_ringn side is open} -body {
    lassign [ringn_limit viali] x
    ring_query [ring_layout ringn_mcon_below [list nedits [cut_strip gh_ringn mcon [expr {$x - 0.005}]]]]
} -result [ringn_open bottom mcon [lindex [ringn_limit viali] 1]]

test ring-6.8 {a gap of one grid across the n-well of gh_ringn is found and placed} -body {
    ring_query [ring_layout ringn_well_gap {nedits {{erase nwell 0 7.0 0.84 7.005}}}]
} -result [apply {{} {
    lassign $::driver_corner x y
    list 1 [format "guard ring open: gap in the n-well of gh_ringn at x %.3f to %.3f um, y %.3f to %.3f um" \
        $x [expr {$x + 0.84}] [expr {$y + 7.0}] [expr {$y + 7.005}]]
}}]

test ring-6.9 {a gap of one grid across the n+ tap of gh_ringn is found and placed} -body {
    ring_query [ring_layout ringn_tap_gap {nedits {{erase {nsd nsc} 0 7.0 0.84 7.005}}}]
} -result [apply {{} {
    lassign $::driver_corner x y
    list 1 [format "guard ring open: gap in the tap of gh_ringn at x %.3f to %.3f um, y %.3f to %.3f um" \
        [expr {$x + 0.18}] [expr {$x + 0.66}] [expr {$y + 7.0}] [expr {$y + 7.005}]]
}}]

test ring-6.10 {faults of both rings are all named, gh_ringp first} -body {
    ring_query [ring_layout both [list edits [drop_strip gh_ringp psc bottom] nedits [drop_strip gh_ringn mcon right]]]
} -match regexp -result {^1 \{guard ring open: gh_ringp bottom side at [^;]*: psc covers 0\.00 % [^;]*; gh_ringn right side at [^;]*: mcon covers 0\.00 % [^;]*\}$}

# ---- the rings of the transmission gate ----------------------------------------

# The built gh_th_tg holds a gh_ringp around the nfet row of gh_tgswitch and
# a gh_ringn of its own around the pfet row, beside the rings of both drivers.
test ring-7.1 {the built transmission-gate block is closed, each row's gates held by its own ring} -body {
    set layout [file join $::root build mag gh_th_tg.mag]
    set code [with_environment [dict create GH_LAYOUT $layout] {
        exec magic -dnull -noconsole -norcfile [file join $::root checks ring.tcl] </dev/null 2>@1
    } output]
    list $code [regexp -all -line {^  gh_ringp: tap at} $output] [regexp -all -line {^  gh_ringn: tap at} $output] \
        [regexp -line {^  gh_ringp: 5 gates of gh_tgswitch$} $output] \
        [regexp -line {^  gh_ringn: 5 gates of gh_tgswitch$} $output] \
        [lindex [split [string trimright $output \n] \n] end]
} -result {0 1 3 1 1 {guard ring closed}}

# Corners (um) of the switch's origin and of the lone gh_ringn against the
# corner of gh_ringp, as the built gh_th_tg places them
proc tg_places {} {
    set top [file join $::root build mag gh_th_tg.mag]
    set offsets {}
    foreach instance [ring::instances $top] {
        if {[llength [dict get $instance path]] == 1} {
            lassign [dict get $instance transform] a b c d e f
            dict set offsets [dict get $instance cell] [list [expr {$c * $ring::unit}] [expr {$f * $ring::unit}]]
        }
    }
    lassign [dict get $offsets gh_ringp] rx ry
    set places {}
    foreach cell {gh_tgswitch gh_ringn} {
        lassign [dict get $offsets $cell] x y
        lappend places [list [format %.3f [expr {$x - $rx}]] [format %.3f [expr {$y - $ry}]]]
    }
    return $places
}

# The case as the block has it, moved up by lift (um), with or without the
# lone gh_ringn and with the driver at its usual corner
proc tg_case {name {lift 0.0} {nring 1} {more {}}} {
    lassign [tg_places] pair corner
    set pair [list [lindex $pair 0] [expr {[lindex $pair 1] + $lift}]]
    set corner [list [lindex $corner 0] [expr {[lindex $corner 1] + $lift}]]
    set spec [dict create switch gh_tgswitch pair $pair nrings [expr {$nring ? [list $corner] : {}}]]
    return [ring_layout $name [dict merge $spec $more]]
}

test ring-7.2 {gh_tgswitch with its nfet row in gh_ringp and its pfet row in a gh_ringn of its own is closed} -body {
    ring_query [tg_case tg_closed]
} -result {0 {guard ring closed}}

test ring-7.3 {the pfet row with no n-well ring of its own lies outside the drivers' ring, gate by gate} -body {
    ring_query [tg_case tg_no_nring 0.0 0]
} -match regexp -result {^1 \{guard ring open: device at [^;]* lies outside gh_ringn(; device at [^;]* lies outside gh_ringn){4}\}$}

# Lifted by 3 um, the nfet row leaves the top of gh_ringp while the pfet row
# stays in its ring, which moves with it.
test ring-7.4 {the nfet row above gh_ringp is refused, and the p+ ring judges no pfet} -body {
    ring_query [tg_case tg_lifted 3.0]
} -match regexp -result {^1 \{guard ring open: device at [^;]* lies outside gh_ringp(; device at [^;]* lies outside gh_ringp){4}\}$}

test ring-7.5 {a gap in the lone n-well ring is found and placed} -body {
    lassign [tg_places] pair corner
    lassign $corner x y
    list [ring_query [tg_case tg_gap 0.0 1 {nedits {{erase {nsd nsc} 0 7.0 0.84 7.005}}}]] $x $y
} -result [apply {{} {
    lassign [tg_places] pair corner
    set gaps {}
    foreach place [list $::driver_corner $corner] {
        lassign $place x y
        lappend gaps [format "gap in the tap of gh_ringn at x %.3f to %.3f um, y %.3f to %.3f um" \
            [expr {$x + 0.18}] [expr {$x + 0.66}] [expr {$y + 7.0}] [expr {$y + 7.005}]]
    }
    list [list 1 "guard ring open: [join $gaps {; }]"] {*}$corner
}}]

test ring-7.6 {a switch cell with no gate of the kind a ring holds cannot be judged} -body {
    lassign [outline [primitives] gh_tgswitch] x1 y1 x2 y2
    ring_query [tg_case tg_no_pfet 0.0 1 [list sedits [list [list erase pmos $x1 4.0 $x2 $y2]]]]
} -result {2 {guard ring undecided: the gh_tgswitch instance gh_tgswitch_0 holds no pmos gate for gh_ringn to hold}}

# Outlines and gates in 0.005 um units
test ring-7.7 {a gate goes to the ring it overlaps most, whichever ring comes first} -body {
    set device [list {100 0 300 100} {{100 0 300 100}}]
    set more {150 -50 400 200}
    set less {0 -50 150 200}
    list [lmap given [ring::assign [list $more $less] [list $device]] {llength $given}] \
        [lmap given [ring::assign [list $less $more] [list $device]] {llength $given}]
} -result {{1 0} {0 1}}

test ring-7.8 {a gate overlapping no ring goes to the nearest, whichever comes first, and a tie to the first} -body {
    set device [list {100 0 200 100} {{100 0 200 100}}]
    set near {300 0 400 100}
    set far {-500 0 -300 100}
    set left {0 0 150 100}
    set right {150 0 300 100}
    list [lmap given [ring::assign [list $near $far] [list $device]] {llength $given}] \
        [lmap given [ring::assign [list $far $near] [list $device]] {llength $given}] \
        [lmap given [ring::assign [list $left $right] [list $device]] {llength $given}] \
        [lmap given [ring::assign [list $right $left] [list $device]] {llength $given}]
} -result {{1 0} {0 1} {1 0} {1 0}}

cleanupTests
