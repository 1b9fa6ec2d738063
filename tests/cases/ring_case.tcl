# ------------------------------------------------------------------------------
# ring_case.tcl               test layouts of the guard-ring check
# ------------------------------------------------------------------------------

# Run inside Magic with GH_CASE (folder written), GH_CASE_PRIMITIVES (folder of
# gh_ringp.mag, gh_swpair.mag, gh_swsingle.mag, gh_tgswitch.mag, gh_clkdrv.mag
# and the cells gh_clkdrv places)
# and GH_CASE_SPEC, a dictionary:
#   edits   {{erase|paint LAYERS x1 y1 x2 y2} ...} on gh_ringp, um from its corner
#   nedits  the same on the gh_ringn of gh_clkdrv, um from its corner
#   sedits  the same on the switch cell, um from its origin
#   pair    {x y} of the switch's origin in ring coordinates, or none
#   switch  the switch cell placed there, gh_swpair, gh_swsingle or gh_tgswitch
#   ring    1, or 0 to leave the ring out
#   drivers {{x y} ...} lower-left corners of gh_clkdrv instances in ring
#           coordinates
#   nrings  {{x y} ...} lower-left corners of gh_ringn instances placed alone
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

# Erase or paint on a cell, um from its origin
proc edit {cell edits} {
    load $cell -silent
    snap internal
    foreach edit $edits {
        lassign $edit action layers x1 y1 x2 y2
        box values [gh::internal $x1] [gh::internal $y1] [gh::internal $x2] [gh::internal $y2]
        $action [join $layers ,]
    }
}

# Edit both rings and the switch, and copy the cells into the case's folder
proc primitives {spec folder} {
    edit gh_ringp [dict get $spec edits]
    keep gh_ringp $folder
    edit [dict get $spec switch] [dict get $spec sedits]
    foreach cell {gh_swpair gh_swsingle gh_tgswitch} {
        keep $cell $folder
    }
    load gh_clkdrv -silent
    edit gh_ringn [dict get $spec nedits]
    foreach cell [cellname list children gh_clkdrv] {
        keep $cell $folder
    }
    keep gh_clkdrv $folder
}

# ---- case cells ----------------------------------------------------------------

proc case {spec folder} {
    set switch_cell [dict get $spec switch]
    set pair_box [bounding $switch_cell]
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
        getcell $switch_cell
    }
    foreach cell {gh_clkdrv gh_ringn} key {drivers nrings} {
        foreach corner [dict get $spec $key] {
            lassign $corner x y
            box values [gh::internal $x] [gh::internal $y] [gh::internal $x] [gh::internal $y]
            getcell $cell
        }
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
    set spec [dict merge {edits {} nedits {} sedits {} pair none switch gh_swpair ring 1 drivers {}
        nrings {} wrap none} $spec]
    file mkdir $folder
    addpath [file normalize $::env(GH_CASE_PRIMITIVES)]
    primitives $spec $folder
    case $spec $folder
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
