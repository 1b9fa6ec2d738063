# ------------------------------------------------------------------------------
# ring_case.tcl               test layouts of the guard-ring check
# ------------------------------------------------------------------------------

# Run inside Magic with GH_CASE (folder written), GH_CASE_PRIMITIVES (folder of
# the built gh_ringp.mag and gh_swpair.mag) and GH_CASE_SPEC, a dictionary:
#   edits   {{erase|paint LAYERS x1 y1 x2 y2} ...} on gh_ringp, um from its corner
#   pair    {x y} of the switch pair's centre in ring coordinates, or none
#   ring    1, or 0 to leave the ring out
#   wrap    orientation of a wrapping cell (0, 90, 180, 270, h, v) or none
# The top cell ring_case.mag, or ring_wrap.mag with wrap, goes in GH_CASE.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] layout gh.tcl]

if {[catch {
    gh::kit_file libs.tech/magic/sky130A.tech
    source [gh::kit_file libs.tech/magic/sky130A.magicrc]
} message]} {
    puts stderr "error: $message"
    exit 1
}

# ---- primitives ----------------------------------------------------------------

proc bounding {cell} {
    load $cell -silent
    select top cell
    set box [box values]
    select clear
    return $box
}

proc keep {cell folder} {
    load $cell -silent
    cellname filepath $cell $folder
    save
}

# Edit gh_ringp and copy both primitives into the case's folder
proc primitives {spec folder} {
    load gh_ringp -silent
    snap internal
    foreach edit [dict get $spec edits] {
        lassign $edit action layers x1 y1 x2 y2
        box values [gh::internal $x1] [gh::internal $y1] [gh::internal $x2] [gh::internal $y2]
        $action [join $layers ,]
    }
    keep gh_ringp $folder
    keep gh_swpair $folder
}

# ---- case cells ----------------------------------------------------------------

proc case {spec folder} {
    set pair_box [bounding gh_swpair]
    load ring_case -silent
    snap internal
    if {[dict get $spec ring]} {
        box values 0 0 0 0
        getcell gh_ringp
    }
    if {[dict get $spec pair] ne "none"} {
        lassign [dict get $spec pair] x y
        lassign $pair_box x1 y1
        set x [expr {[gh::internal $x] + $x1}]
        set y [expr {[gh::internal $y] + $y1}]
        box values $x $y $x $y
        getcell gh_swpair
    }
    cellname filepath ring_case $folder
    save

    # the whole case once more inside a wrapping cell, turned or flipped
    if {[dict get $spec wrap] ne "none"} {
        load ring_wrap -silent
        snap internal
        box values 1000 -2000 1000 -2000
        getcell ring_case [dict get $spec wrap]
        cellname filepath ring_wrap $folder
        save
    }
}

# A script error would leave Magic at its prompt and end with 0, so every step
# runs under one catch.
if {[catch {
    set folder [file normalize $::env(GH_CASE)]
    set spec {}
    if {[info exists ::env(GH_CASE_SPEC)]} {
        set spec $::env(GH_CASE_SPEC)
    }
    set spec [dict merge {edits {} pair {5.5 3.5} ring 1 wrap none} $spec]
    file mkdir $folder
    addpath [file normalize $::env(GH_CASE_PRIMITIVES)]
    primitives $spec $folder
    case $spec $folder
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
