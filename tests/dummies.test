# ------------------------------------------------------------------------------
# dummies.test                dummy devices at the ends of matched rows
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# ---- clean blocks --------------------------------------------------------------

test dummies-1.1 {a block of the product's primitives passes, every row counted} -body {
    query dummies [case_layout block]
} -result {0 {dummies: PASS gh_case: every row ends in a dummy at both ends (gh_mimpair 2 rows, gh_nmirror 1 row, gh_pmirror 1 row, gh_swpair 1 row)}}

test dummies-1.2 {the built driver block passes} -body {
    query dummies [file join $::root build mag gh_clkdrv.mag]
} -result {0 {dummies: PASS gh_clkdrv: every row ends in a dummy at both ends (gh_nmirror 1 row, gh_pmirror 1 row)}}

test dummies-1.3 {the built product block passes with the rows of all four matched primitives} -body {
    query dummies [file join $::root build mag gh_th_diff.mag]
} -result {0 {dummies: PASS gh_th_diff: every row ends in a dummy at both ends (gh_mimpair 2 rows, gh_nmirror 1 row, gh_pmirror 1 row, gh_swpair 1 row)}}

test dummies-1.4 {the built single-ended block passes with the rows of its one-sided primitives} -body {
    query dummies [file join $::root build mag gh_th_se.mag]
} -result {0 {dummies: PASS gh_th_se: every row ends in a dummy at both ends (gh_mimsingle 1 row, gh_nmirror 1 row, gh_pmirror 1 row, gh_swsingle 1 row)}}

test dummies-1.5 {the built transmission-gate block passes, both rows of its switch and the source row counted} -body {
    query dummies [file join $::root build mag gh_th_tg.mag]
} -result {0 {dummies: PASS gh_th_tg: every row ends in a dummy at both ends (gh_mimsingle 1 row, gh_nmirror 1 row, gh_pmirror 1 row, gh_psource 1 row, gh_tgswitch 2 rows)}}

# ---- active ends ---------------------------------------------------------------

test dummies-2.1 {an active device at the left end of a row fails, naming cell, row and end} -body {
    query dummies [case_layout nmirror_row {GH_ROWS {{A A A D}}}]
} -result {1 {dummies: FAIL gh_case: gh_nmirror row 1 left end is active (sky130_fd_pr__nfet_01v8 at x 0.000 to 0.150 um, y -0.250 to 0.250 um, nets gate in out)}}

test dummies-2.2 {an active device at the right end of a row fails} -body {
    query dummies [case_layout nmirror_row {GH_ROWS {{D A A A}}}]
} -result {1 {dummies: FAIL gh_case: gh_nmirror row 1 right end is active (sky130_fd_pr__nfet_01v8 at x 3.600 to 3.750 um, y -0.250 to 0.250 um, nets gate in out)}}

test dummies-2.3 {rows drawn from the right give the same verdicts} -body {
    set results {}
    foreach row {{D A A D} {A A A D} {D A A A}} {
        lassign [query dummies [case_layout nmirror_row [list GH_ROWS [list $row]]]] code verdict
        lassign [query dummies [case_layout nmirror_row [list GH_ROWS [list [linsert $row 0 <]]]]] code2 verdict2
        lappend results $code [expr {$code2 == $code && $verdict2 eq $verdict}]
    }
    set results
} -result {0 1 1 1 1 1}

test dummies-2.4 {fingers of unequal width on one axis are one row} -body {
    lassign [query dummies [case_layout nmirror_row {GH_ROWS {{D:0.5 A:1.0 A:1.0 D:0.5}}}]] code verdict
    lassign [query dummies [case_layout nmirror_row {GH_ROWS {{D:0.5 A:1.0 A:1.0 A:0.5}}}]] code2 verdict2
    list $code [regexp {gh_nmirror 1 row} $verdict] $code2 [regexp {gh_nmirror row 1 right end is active} $verdict2]
} -result {0 1 1 1}

test dummies-2.5 {each of two capacitor rows is judged at both ends} -body {
    set results {}
    foreach rows {{{D A B D} {D B A D}} {{D A B D} {B B A D}} {{D A B A} {D B A D}} {{D A B D} {< D B A A}}} {
        lassign [query dummies [case_layout mimpair_row [list GH_ROWS $rows]]] code verdict
        lappend results $code [lindex [regexp -inline {gh_mimpair (2 rows|row \d \w+ end)} $verdict] 1]
    }
    set results
} -result {0 {2 rows} 1 {row 2 left end} 1 {row 1 right end} 1 {row 2 right end}}

# ---- rows and dummies ----------------------------------------------------------

namespace eval ::layout {variable library 1}
source [file join $::root checks dummies.tcl]

proc device {x1 y1 x2 y2 args} {
    return [dict create model nfet box [list $x1 $y1 $x2 $y2] terminals $args]
}

proc order {rows} {
    return [lmap row $rows {lmap device $row {lindex [dict get $device box] 0}}]
}

test dummies-3.1 {rows go bottom up and left to right, whatever the order of the records} -body {
    set devices [list [device 2.0 -0.25 2.15 0.25 vss vss vss] [device 1.0 -0.5 1.15 0.5 g a b] \
        [device 0.0 -0.25 0.15 0.25 vss vss vss] [device 0.0 3.0 2.0 5.0 vss vss]]
    list [order [dummies::rows $devices]] [order [dummies::rows [lreverse $devices]]]
} -result {{{0.0 1.0 2.0} 0.0} {{0.0 1.0 2.0} 0.0}}

test dummies-3.2 {heights that only touch are two rows, one grid step of overlap is one} -body {
    set touching [list [device 0.0 0.0 0.15 0.5 a] [device 1.0 0.5 1.15 1.0 a]]
    set overlapping [list [device 0.0 0.0 0.15 0.5 a] [device 1.0 0.495 1.15 1.0 a]]
    list [llength [dummies::rows $touching]] [llength [dummies::rows $overlapping]]
} -result {2 1}

test dummies-3.3 {a dummy has every terminal on one net} -body {
    lmap terminals {{vss vss vss} {vdd vdd vdd} {outp gate_dummy outp} {vss vss} {outp vss} {bias bias vdd}} {
        dummies::is_dummy [dict create terminals $terminals]
    }
} -result {1 1 0 1 0 0}

test dummies-3.4 {both ends are reported, left before right, in either order of records} -body {
    set row [list [device 0.0 0.0 0.15 0.5 g a b] [device 1.0 0.0 1.15 0.5 g a b] [device 2.0 0.0 2.15 0.5 g b c]]
    set faults [dummies::faults gh_nmirror $row]
    list [llength $faults] [regexp {row 1 left end .* nets g a b} [lindex $faults 0]] \
        [regexp {row 1 right end .* nets g b c} [lindex $faults 1]] \
        [expr {[dummies::faults gh_nmirror [lreverse $row]] eq $faults}]
} -result {2 1 1 1}

test dummies-3.5 {device records of an extraction are read, a garbled one or none at all refused} -body {
    set good [makeFile [join {
        {device msubckt sky130_fd_pr__nfet_01v8 743 -50 744 -49 l=30 w=100 "vss" "vss" 60 0 "vss" 0 0 "vss" 200 5800,316}
        {device csubckt sky130_fd_pr__cap_mim_m3_1 180 261 181 262 w=2206 l=2206 "None" "outn" 4648 0 "vss" 0 70848984,38900}
    } \n] good.ext]
    set garbled [makeFile {device msubckt sky130_fd_pr__nfet_01v8 743 -50 744 -49 l=30 w=100 "vss" "vss" 60} garbled.ext]
    list [dummies::ext_devices $good] [catch {dummies::ext_devices $garbled} message] \
        [regexp {cannot be read} $message] [catch {dummies::ext_devices [file join [file dirname $good] none.ext]}]
} -result {{{sky130_fd_pr__nfet_01v8 743 -50 {vss vss vss}} {sky130_fd_pr__cap_mim_m3_1 180 261 {outn vss}}} 1 1 1}

# ---- layouts that cannot be judged ---------------------------------------------

test dummies-4.1 {a missing or a truncated layout fails} -body {
    set folder [makeDirectory empty_[clock microseconds]]
    lassign [query dummies [file join $folder gh_case.mag]] code verdict
    set layout [case_layout block]
    set text [read_file $layout]
    set channel [open $layout w]
    puts -nonewline $channel [string range $text 0 300]
    close $channel
    lassign [query dummies $layout] code2 verdict2
    list $code [regexp {gh_case.mag is missing} $verdict] $code2 [regexp {garbled} $verdict2]
} -result {1 1 1 1}

test dummies-4.2 {a layout with no matched row fails} -body {
    query dummies [case_layout no_primitive]
} -result {1 {dummies: FAIL gh_case places none of gh_swpair, gh_mimpair, gh_pmirror, gh_nmirror, gh_swsingle, gh_mimsingle, gh_tgswitch, gh_psource}}

cleanupTests
