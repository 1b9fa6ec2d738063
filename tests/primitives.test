# ------------------------------------------------------------------------------
# primitives.test             devices of a block only inside primitives
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

namespace eval ::layout {variable library 1}
source [file join $::root checks layout.tcl]

# ---- the switch pair as the cases place it -------------------------------------

# Rectangles (um) of some layers of the built gh_swpair, from left to right, in
# the coordinates of a block that puts the pair's lower-left corner at the origin
proc pair_rects {layers} {
    set mag [layout::read_mag [file join $::root build mag gh_swpair.mag]]
    lassign [dict get $mag scale] multiplier divisor
    set unit [expr {0.01 * $multiplier / $divisor}]
    set paint [dict remove [dict get $mag paint] {*}$layout::plain_sections]
    lassign [layout::bounds [concat {*}[dict values $paint]]] left bottom
    set rects {}
    dict for {layer found} $paint {
        if {$layer ni $layers} {
            continue
        }
        foreach rect $found {
            lassign $rect x1 y1 x2 y2
            lappend rects [list [expr {($x1 - $left) * $unit}] [expr {($y1 - $bottom) * $unit}] \
                [expr {($x2 - $left) * $unit}] [expr {($y2 - $bottom) * $unit}]]
        }
    }
    return [lsort -real -index 0 $rects]
}

proc um {args} {
    return [lmap value $args {format %.3f $value}]
}

proc at {x1 y1 x2 y2} {
    return "([um $x1 $y1 $x2 $y2])"
}

# Diffusion and gates of the placed pair. A block wire runs along the row from
# the gap beside the left end tap to the gap beside the right one.
lassign [layout::bounds [pair_rects {ndiff ndiffc nmos}]] diff_x1 diff_y1 diff_x2 diff_y2
lassign [layout::bounds [pair_rects nmos]] gate_x1 gate_y1 gate_x2 gate_y2

proc along {layer y1 y2} {
    return [list $layer {*}[um [expr {$::diff_x1 - 0.18}] $y1 [expr {$::diff_x2 + 0.21}] $y2]]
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

test primitives-1.5 {a block poly wire over field oxide only, or a metal wire over diffusion, passes} -body {
    lassign [query primitives [case_layout wire {GH_RECT {poly 0.5 1.0 9.2 1.15}}]] code verdict
    lassign [query primitives [case_layout wire [list GH_RECT [along metal1 [expr {$diff_y1 - 0.05}] [expr {$diff_y2 + 0.05}]]]]] code2 verdict2
    list $code [regexp {^primitives: PASS gh_case: every device is inside a primitive .* the 79 device shapes of the flattened layout are the primitives' own\)$} $verdict] \
        $code2 [regexp {^primitives: PASS gh_case:} $verdict2]
} -result {0 1 0 1}

test primitives-1.6 {a block poly wire that ends on the edge of the diffusion passes} -body {
    lassign [query primitives [case_layout wire [list GH_RECT [along poly [expr {$diff_y1 - 0.15}] $diff_y1]]]] code verdict
    list $code [regexp {^primitives: PASS gh_case:} $verdict]
} -result {0 1}

test primitives-1.7 {primitives turned, mirrored and arrayed pass} -body {
    lassign [query primitives [case_layout turned {GH_RECT {metal1 10 -10 50 40}}]] code verdict
    list $code [regexp {^primitives: PASS gh_case: .* the 166 device shapes} $verdict]
} -result {0 1}

test primitives-1.8 {the built single-ended block passes, its one-sided primitives named} -body {
    lassign [query primitives [file join $::root build mag gh_th_se.mag]] code verdict
    list $code [regexp {^primitives: PASS gh_th_se: every device is inside a primitive \(gh_inv, gh_mimsingle, gh_nmirror, gh_pmirror, gh_ringn, gh_ringp, gh_swsingle;} $verdict]
} -result {0 1}

test primitives-1.9 {the built transmission-gate block passes, its switch, inverting stages and source named} -body {
    lassign [query primitives [file join $::root build mag gh_th_tg.mag]] code verdict
    list $code [regexp {^primitives: PASS gh_th_tg: every device is inside a primitive \(gh_inv, gh_invb, gh_mimsingle, gh_nmirror, gh_pmirror, gh_psource, gh_ringn, gh_ringp, gh_tgswitch; blocks gh_th_tg, gh_clkdrv, gh_clkdrvb hold none;} $verdict]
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
            [regsub {tech sky130A} $text {tech nokit}] {is not a sky130A layout}] {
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

test primitives-3.6 {non-Manhattan paint on a device plane fails} -body {
    query primitives [case_layout triangle]
} -result {1 {primitives: FAIL non-Manhattan poly in the flattened gh_case cannot be compared with the primitives}}

test primitives-3.7 {a layout that cannot be flattened for want of a scratch folder fails} -body {
    set layout [case_layout block]
    set blocker [makeFile {} blocker_[clock microseconds]]
    with_environment [dict create TMPDIR $blocker] {query primitives $layout} result
    lassign $result code verdict
    list $code [regexp {^primitives: FAIL no scratch folder for the flattened layout} $verdict]
} -result {1 1}

test primitives-4.1 {the primitives are the Makefile's list} -setup {
    namespace eval ::layout {variable library 1}
    source [file join $::root checks layout.tcl]
} -body {
    regexp -line {^PRIMITIVES\s*:=\s*(.*)$} [read_file [file join $::root Makefile]] -> listed
    expr {[layout::primitives] eq $listed}
} -result 1

# ---- devices formed across cells -----------------------------------------------

test primitives-5.1 {a block poly wire across the diffusion of gh_swpair fails, with its cell and place} -body {
    query primitives [case_layout wire [list GH_RECT [along poly $diff_y1 [expr {$diff_y1 + 0.06}]]]]
} -result [list 1 "primitives: FAIL gh_case: devices formed across cells: nmos at [at $diff_x1 $diff_y1 $diff_x2 [expr {$diff_y1 + 0.06}]] um from gh_case, gh_swpair (16 shapes)"]

test primitives-5.2 {a block poly wire one grid step over the diffusion edge fails} -body {
    query primitives [case_layout wire [list GH_RECT [along poly [expr {$diff_y1 - 0.15}] [expr {$diff_y1 + 0.005}]]]]
} -result [list 1 "primitives: FAIL gh_case: devices formed across cells: nmos at [at $diff_x1 $diff_y1 $diff_x2 [expr {$diff_y1 + 0.005}]] um from gh_case, gh_swpair (16 shapes)"]

test primitives-5.3 {a block diffusion strip under the poly of gh_swpair fails} -body {
    query primitives [case_layout wire [list GH_RECT [along ndiff [expr {$diff_y2 + 0.025}] [expr {$diff_y2 + 0.125}]]]]
} -result [list 1 "primitives: FAIL gh_case: devices formed across cells: nmos at [at $gate_x1 [expr {$diff_y2 + 0.025}] $gate_x2 [expr {$diff_y2 + 0.125}]] um from gh_case, gh_swpair (8 shapes)"]

test primitives-5.4 {a poly wire in a cell below the block names that cell} -body {
    lassign [query primitives [case_layout sub_wire [list GH_RECT [along poly $diff_y1 [expr {$diff_y1 + 0.06}]]]]] code verdict
    set place [at $diff_x1 $diff_y1 $diff_x2 [expr {$diff_y1 + 0.06}]]
    list $code [string match "*devices formed across cells: nmos at $place um from gh_extra, gh_swpair*" $verdict]
} -result {1 1}

# The case turns the pair a quarter turn with its lower-left corner kept at the
# origin, so the row runs up the y axis from 0. The row is its own mirror
# image, so the gate nearest the bottom ends where the first gate of the
# unturned pair does, and the wire starts 0.12 um inside that gate.
set first_gate_edge [lindex [pair_rects nmos] 0 2]

test primitives-5.5 {a poly wire across a turned primitive fails at the turned diffusion} -body {
    set wire [list poly 0.5 {*}[um [expr {$first_gate_edge - 0.12}]] 9.2 {*}[um [expr {$first_gate_edge + 0.03}]]]
    query primitives [case_layout turned [list GH_RECT $wire]]
} -result [list 1 "primitives: FAIL gh_case: devices formed across cells: nmos at [at $diff_y1 $first_gate_edge $diff_y2 [expr {$first_gate_edge + 0.03}]] um from gh_case, gh_swpair"]

test primitives-5.6 {two overlapping primitives fail} -body {
    lassign [query primitives [case_layout overlap]] code verdict
    list $code [regexp {primitive devices altered by other cells: nmos of gh_swpair at} $verdict] \
        [regexp {devices of two instances overlapping: nmos of gh_swpair and nmos of gh_swpair at} $verdict]
} -result {1 1 1}

test primitives-5.7 {a device layer painted in a block over a primitive's devices fails, naming the block} -body {
    query primitives [case_layout wire [list GH_RECT [along nmos [expr {$diff_y1 - 0.15}] [expr {$diff_y1 + 0.005}]]]]
} -result [list 1 "primitives: FAIL gh_case: device layers outside any primitive: nmos in gh_case at ([lrange [along nmos [expr {$diff_y1 - 0.15}] [expr {$diff_y1 + 0.005}]] 1 end]) um"]

# The wire lies inside the first diffusion contact of the row
proc contact_wire {} {
    lassign [lindex [pair_rects ndiffc] 0] x1 y1 x2 y2
    return [list poly {*}[um [expr {$x1 + 0.02}] [expr {$y1 + 0.04}] [expr {$x2 - 0.02}] [expr {$y2 - 0.04}]]]
}

test primitives-5.8 {a block poly wire that ends on a diffusion contact of gh_swpair fails} -body {
    query primitives [case_layout wire [list GH_RECT [contact_wire]]]
} -result [list 1 "primitives: FAIL gh_case: devices formed across cells: poly of gh_case on ndiffc of gh_swpair at ([lrange [contact_wire] 1 end]) um, where the flat layout shows no device"]

# ---- wells ---------------------------------------------------------------------

# A block well over the whole row, from 0.45 um below its diffusion to 0.55 um above
proc row_well {layer} {
    return [along $layer [expr {$::diff_y1 - 0.45}] [expr {$::diff_y2 + 0.55}]]
}

# Bounds of the pair's diffusion contacts
lassign [layout::bounds [pair_rects ndiffc]] contact_x1 contact_y1 contact_x2 contact_y2

test primitives-6.1 {a block n-well over the transistors of gh_swpair fails, with its cell and place} -body {
    query primitives [case_layout wire [list GH_RECT [row_well nwell]]]
} -result [list 1 "primitives: FAIL gh_case: primitive devices under wells of other cells:\
    nmos of gh_swpair under nwell of gh_case at [at $gate_x1 $gate_y1 $gate_x2 $gate_y2] um (8 shapes);\
    ndiff of gh_swpair under nwell of gh_case at [at $diff_x1 $diff_y1 $diff_x2 $diff_y2] um (64 shapes);\
    ndiffc of gh_swpair under nwell of gh_case at [at $contact_x1 $contact_y1 $contact_x2 $contact_y2] um (16 shapes)"]

test primitives-6.2 {a block n-well over field only passes} -body {
    lassign [query primitives [case_layout wire {GH_RECT {nwell -5 -5 -1 -1}}]] code verdict
    list $code [regexp {^primitives: PASS gh_case: .* the 79 device shapes of the flattened layout are the primitives' own\)$} $verdict]
} -result {0 1}

test primitives-6.3 {a block n-well that ends on the gates' edge passes, one grid step over fails} -body {
    set below [expr {$diff_y1 - 0.45}]
    lassign [query primitives [case_layout wire [list GH_RECT [along nwell $below $gate_y1]]]] code verdict
    lassign [query primitives [case_layout wire [list GH_RECT [along nwell $below [expr {$gate_y1 + 0.005}]]]]] code2 verdict2
    list $code [regexp {^primitives: PASS gh_case:} $verdict] $code2 $verdict2
} -result [list 0 1 1 "primitives: FAIL gh_case: primitive devices under wells of other cells:\
    nmos of gh_swpair under nwell of gh_case at [at $gate_x1 $gate_y1 $gate_x2 [expr {$gate_y1 + 0.005}]] um (8 shapes);\
    ndiff of gh_swpair under nwell of gh_case at [at $diff_x1 $diff_y1 $diff_x2 [expr {$diff_y1 + 0.005}]] um (16 shapes)"]

test primitives-6.4 {an n-well in a cell below the block, or a deep n-well, over gh_swpair fails} -body {
    lassign [query primitives [case_layout sub_wire [list GH_RECT [row_well nwell]]]] code verdict
    lassign [query primitives [case_layout wire [list GH_RECT [row_well dnwell]]]] code2 verdict2
    set place [at $gate_x1 $gate_y1 $gate_x2 $gate_y2]
    list $code [string match "*under wells of other cells: nmos of gh_swpair under nwell of gh_extra at $place um*" $verdict] \
        $code2 [regexp {under wells of other cells: nmos of gh_swpair under dnwell of gh_case at} $verdict2]
} -result {1 1 1 1}

# gh_pmirror at 20 0 has its n-well from y = 0; the pair's gates reach 0.2 um
# into it, and the pair's end taps run on up through the pfet row
test primitives-6.5 {the n-well of one primitive over the transistors of another fails} -body {
    lassign [query primitives [case_layout well_over [list GH_PAIR [list 21.0 [expr {0.2 - $gate_y2}]]]]] code verdict
    set gates "nmos of gh_swpair under nwell of gh_pmirror at [at [expr {21.0 + $gate_x1}] 0 [expr {21.0 + $gate_x2}] 0.2] um (8 shapes);"
    list $code [string first "primitives: FAIL gh_case: primitive devices under wells of other cells: $gates" $verdict] \
        [regexp {; ndiff of gh_swpair under nwell of gh_pmirror at [^;]*; ndiffc of gh_swpair under nwell of gh_pmirror at } $verdict] \
        [regexp {; primitive taps under paint of other cells: psubdiff of gh_swpair under pmos of gh_pmirror at } $verdict]
} -result {1 0 1 1}

test primitives-6.6 {a block n-well over pfets that sit in their own well fails} -body {
    query primitives [case_layout wire {GH_RECT {nwell 20.0 0.0 32.55 2.13}}]
} -result [list 1 "primitives: FAIL gh_case: primitive devices under wells of other cells:\
    pmos of gh_pmirror under nwell of gh_case at (21.150 1.030 31.400 1.530) um (6 shapes);\
    pdiff of gh_pmirror under nwell of gh_case at (20.860 1.030 31.690 1.530) um (48 shapes);\
    pdiffc of gh_pmirror under nwell of gh_case at (20.920 1.090 31.630 1.470) um (12 shapes)"]

# The strip runs between the n+ tap of gh_pmirror, which ends at x 20.59 um,
# and the diffusion of its first pfet, which starts at 20.86 um
test primitives-6.7 {a block p-well across the n-well of gh_pmirror, clear of its pfets, fails} -body {
    query primitives [case_layout wire {GH_RECT {pwell 20.6 -1 20.8 3}}]
} -result {1 {primitives: FAIL gh_case: primitive wells cut by other cells: nwell of gh_pmirror cut by pwell of gh_case at (20.600 0.000 20.800 2.130) um}}

test primitives-6.8 {the driver block paints an n-well bridge of its own and passes} -body {
    set text [read_file [file join $::root build mag gh_clkdrv.mag]]
    lassign [query primitives [file join $::root build mag gh_clkdrv.mag]] code verdict
    list [regexp {<< nwell >>\nrect } $text] $code [regexp {^primitives: PASS gh_clkdrv:} $verdict]
} -result {1 0 1}

test primitives-6.9 {clashing wells of two primitives are named once, in either order of instances} -setup {
    namespace eval ::layout {variable library 1}
    source [file join $::root checks primitives.tcl]
    set primitives::unit 0.005
    set planes {nwell well pwell well nmos active}
    set names {nwell nwell pwell pwell nmos ntransistor}
    set first [dict create cell gh_a kind primitive paint {nwell {{0 0 1000 1000}}}]
    set second [dict create cell gh_b kind primitive paint {pwell {{500 0 2000 1000}} nmos {{800 200 900 300}}}]
} -body {
    list [primitives::well_faults [list $first $second] $planes $names {well} {ntransistor}] \
        [primitives::well_faults [list $second $first] $planes $names {well} {ntransistor}]
} -result {{{{nmos of gh_b under nwell of gh_a at (4.000 1.000 4.500 1.500) um}} {{nwell of gh_a cut by pwell of gh_b at (2.500 0.000 5.000 5.000) um}}} {{{nmos of gh_b under nwell of gh_a at (4.000 1.000 4.500 1.500) um}} {{pwell of gh_b cut by nwell of gh_a at (2.500 0.000 5.000 5.000) um}}}}

# The first and second gates from the left; the diffusion between them holds
# the drain of the first finger and the source of the second, each on its own
# island with one contact
lassign [lrange [pair_rects nmos] 0 1] first_gate second_gate
set drain_x  [lindex $first_gate 2]
set source_x [lindex $second_gate 0]
lassign [layout::bounds [lrange [pair_rects ndiffc] 1 2]] between_x1 between_y1 between_x2 between_y2

test primitives-6.10 {a block n-well over the source and drain of gh_swpair, clear of its gates, fails} -body {
    query primitives [case_layout wire [list GH_RECT [list nwell {*}[um $drain_x [expr {$diff_y1 - 0.45}] $source_x [expr {$diff_y2 + 0.55}]]]]]
} -result [list 1 "primitives: FAIL gh_case: primitive devices under wells of other cells:\
    ndiff of gh_swpair under nwell of gh_case at [at $drain_x $diff_y1 $source_x $diff_y2] um (8 shapes);\
    ndiffc of gh_swpair under nwell of gh_case at [at $between_x1 $between_y1 $between_x2 $between_y2] um (2 shapes)"]

# Edges of the field between the first finger's island and the second's: the
# right edge of the first island and the left edge of the second
proc island_edges {} {
    set middle [expr {($::drain_x + $::source_x) / 2.0}]
    set right $::drain_x
    set left $::source_x
    foreach rect [pair_rects ndiff] {
        lassign $rect x1 y1 x2 y2
        if {$x1 >= $::drain_x && $x2 <= $middle} {
            set right [expr {max($right, $x2)}]
        } elseif {$x1 >= $middle && $x2 <= $::source_x} {
            set left [expr {min($left, $x1)}]
        }
    }
    return [list $right $left]
}

test primitives-6.11 {a block n-well on the field between two islands passes, one grid step onto either fails} -body {
    lassign [island_edges] right left
    set results {}
    foreach {x1 x2} [list $right $left [expr {$right - 0.005}] $left $right [expr {$left + 0.005}]] {
        set well [list nwell {*}[um $x1 [expr {$diff_y1 - 0.45}] $x2 [expr {$diff_y2 + 0.55}]]]
        lassign [query primitives [case_layout wire [list GH_RECT $well]]] code verdict
        lappend results $code [regexp {primitive devices under wells of other cells: ndiff of gh_swpair under nwell of gh_case at \(([0-9.]+) [0-9.]+ ([0-9.]+) [0-9.]+\) um} $verdict -> a b]
        if {$code} {
            lappend results [expr {abs($b - $a - 0.005) < 1e-9}]
        }
    }
    set results
} -result {0 0 1 1 1 1 1 1}

# ---- taps ----------------------------------------------------------------------

# The tap at the left end of gh_swpair and its contact strip
lassign [layout::bounds [pair_rects psubdiff]] tap_x1
lassign [lindex [pair_rects psubdiffcont] 0] tap_contact_x1

test primitives-7.1 {a block poly wire that ends on the p+ tap of gh_swpair fails, with its cell and place} -body {
    set end [expr {$tap_contact_x1 - 0.02}]
    query primitives [case_layout wire [list GH_RECT [list poly -0.5 1.0 {*}[um $end] 1.15]]]
} -result [list 1 "primitives: FAIL gh_case: primitive taps under paint of other cells: psubdiff of gh_swpair under poly of gh_case at [at $tap_x1 1.0 [expr {$tap_contact_x1 - 0.02}] 1.15] um"]

test primitives-7.2 {a block poly wire that ends on the tap's edge passes, one grid step over fails} -body {
    lassign [query primitives [case_layout wire [list GH_RECT [list poly -0.5 1.0 {*}[um $tap_x1] 1.15]]]] code verdict
    lassign [query primitives [case_layout wire [list GH_RECT [list poly -0.5 1.0 {*}[um [expr {$tap_x1 + 0.005}]] 1.15]]]] code2 verdict2
    list $code [regexp {^primitives: PASS gh_case:} $verdict] $code2 $verdict2
} -result [list 0 1 1 "primitives: FAIL gh_case: primitive taps under paint of other cells: psubdiff of gh_swpair under poly of gh_case at [at $tap_x1 1.0 [expr {$tap_x1 + 0.005}] 1.15] um"]

test primitives-7.3 {a block poly wire across the tap and its contacts fails on both} -body {
    query primitives [case_layout wire [list GH_RECT {poly -0.5 1.0 0.5 1.15}]]
} -match regexp -result {^1 \{primitives: FAIL gh_case: primitive taps under paint of other cells: psubdiff of gh_swpair under poly of gh_case at [^;]*; psubdiffcont of gh_swpair under poly of gh_case at \(0\.120 1\.000 0\.290 1\.150\) um\}$}

test primitives-7.4 {clashing taps of two primitives are named once, in either order; a contact on a tap is no fault} -setup {
    namespace eval ::layout {variable library 1}
    source [file join $::root checks primitives.tcl]
    set primitives::unit 0.005
    set planes {psubdiff active nsubdiff active poly active psubdiffcont active}
    set names {psubdiff psubstratepdiff nsubdiff nsubstratendiff poly polysilicon psubdiffcont psubstratepcontact}
    set taps {psubstratepdiff nsubstratendiff psubstratepcontact}
    set residues {psubstratepcontact {psubstratepdiff locali}}
    set first [dict create cell gh_a kind primitive paint {psubdiff {{0 0 1000 1000}}}]
    set second [dict create cell gh_b kind primitive paint {nsubdiff {{800 0 2000 1000}} poly {{100 100 200 300}}}]
    set block [dict create cell gh_case kind block paint {psubdiffcont {{300 300 400 400}}}]
} -body {
    list [primitives::tap_faults [list $first $second $block] $planes $names $taps $residues] \
        [primitives::tap_faults [list $block $second $first] $planes $names $taps $residues]
} -result {{{psubdiff of gh_a under nsubdiff of gh_b at (4.000 0.000 5.000 5.000) um} {psubdiff of gh_a under poly of gh_b at (0.500 0.500 1.000 1.500) um}} {{nsubdiff of gh_b under psubdiff of gh_a at (4.000 0.000 5.000 5.000) um} {psubdiff of gh_a under poly of gh_b at (0.500 0.500 1.000 1.500) um}}}

# Run inside Magic: the taps and the terminals the query reads from the kit
test primitives-7.5 {taps and device terminals come from the kit's technology file} -body {
    set script [makeFile [join [list \
        "namespace eval ::layout {variable library 1}" \
        "source [list [file join $::root checks layout.tcl]]" \
        "layout::kit" \
        "set layers \[layout::device_layers\]" \
        "set planes \[layout::planes\]" \
        "set residues \[dict get \[layout::compositions \$layers\] residues\]" \
        "puts \"kinds \[list {*}\[layout::taps_and_terminals \$planes \$layers \$residues\]\]\"" \
        "quit -noprompt"] \n] kinds_[clock microseconds].tcl]
    set output [exec magic -dnull -noconsole -norcfile $script </dev/null 2>@1]
    regexp -line {^kinds (.*)$} $output -> kinds
    lassign $kinds taps terminals
    set results {}
    foreach name {psubstratepdiff psubstratepcontact nsubstratendiff nsubstratencontact} {
        lappend results [expr {$name in $taps}] [expr {$name in $terminals}]
    }
    foreach name {ndiffusion ndcontact pdiffusion pdcontact} {
        lappend results [expr {$name in $taps}] [expr {$name in $terminals}]
    }
    foreach name {ntransistor ptransistor polysilicon nwell} {
        lappend results [expr {$name in $taps || $name in $terminals}]
    }
    set results
} -result {1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 0 0 0}

cleanupTests
