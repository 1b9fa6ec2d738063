# ------------------------------------------------------------------------------
# layouts.tcl                 small blocks for the layout query tests
# ------------------------------------------------------------------------------

# Run inside Magic with GH_CASE naming the case and GH_FOLDER a folder that
# already holds the built primitives; writes gh_case.mag there, and for the
# row cases a stand-in gh_nmirror or gh_mimpair drawn from GH_ROWS. GH_RECT
# is the layer and corners (um) of the extra shape of the wire cases, and
# GH_PAIR the lower-left corner (um) of gh_swpair in the well_over case.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout gh.tcl]
source [gh::kit_file libs.tech/magic/sky130A.magicrc]

set folder [file normalize $::env(GH_FOLDER)]
set case   $::env(GH_CASE)
set layer  [expr {[info exists ::env(GH_LAYER)] ? $::env(GH_LAYER) : "nmos"}]
set pattern [expr {[info exists ::env(GH_ROWS)] ? $::env(GH_ROWS) : {}}]
set shape  [expr {[info exists ::env(GH_RECT)] ? $::env(GH_RECT) : {poly 0.5 1.0 9.2 1.15}}]
path search [list $folder]
snap internal

# ---- cells ---------------------------------------------------------------------

proc start {cell} {
    load $cell -silent
}

proc finish {cell} {
    cellname filepath $cell $::folder
    save
}

proc place {cell x y} {
    box values [gh::internal $x] [gh::internal $y] [gh::internal $x] [gh::internal $y]
    getcell $cell
}

# Metal-1 wire and the primitives of the product, apart from one another
proc block_body {} {
    place gh_swpair 0 0
    place gh_mimpair 0 10
    place gh_pmirror 20 0
    place gh_nmirror 20 -6
    gh::rect metal1 -5 -8 40 -7.7
}

# ---- stand-in rows -------------------------------------------------------------

# nfet finger with its gate's left edge at x, centred on y; a dummy's contacts
# and gate are joined by local interconnect, an active finger's are labelled
# apart
proc finger {kind x y width} {
    set half [expr {$width / 2.0}]
    gh::rect ndiff [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.45}] [expr {$y + $half}]
    gh::rect poly $x [expr {$y - $half - 0.13}] [expr {$x + 0.15}] [expr {$y + $half + 0.5}]
    gh::rect poly [expr {$x - 0.05}] [expr {$y + $half + 0.2}] [expr {$x + 0.2}] [expr {$y + $half + 0.47}]
    gh::rect pc [expr {$x - 0.01}] [expr {$y + $half + 0.25}] [expr {$x + 0.16}] [expr {$y + $half + 0.42}]
    gh::rect ndc [expr {$x - 0.25}] [expr {$y - 0.085}] [expr {$x - 0.08}] [expr {$y + 0.085}]
    gh::rect ndc [expr {$x + 0.23}] [expr {$y - 0.085}] [expr {$x + 0.4}] [expr {$y + 0.085}]
    if {$kind eq "D"} {
        gh::rect li [expr {$x - 0.25}] [expr {$y - 0.085}] [expr {$x + 0.4}] [expr {$y + $half + 0.42}]
        label vss c li
        return
    }
    foreach {x1 y1 x2 y2 name} [list \
            [expr {$x - 0.25}] [expr {$y - 0.085}] [expr {$x - 0.08}] [expr {$y + 0.085}] in \
            [expr {$x + 0.23}] [expr {$y - 0.085}] [expr {$x + 0.4}] [expr {$y + 0.085}] out \
            [expr {$x - 0.01}] [expr {$y + $half + 0.25}] [expr {$x + 0.16}] [expr {$y + $half + 0.42}] gate] {
        gh::rect li $x1 $y1 $x2 $y2
        label $name c li
    }
}

# MiM unit with its lower-left corner at x y on the shared metal-3 sheet; a
# dummy's top plate goes down to the sheet through via 3 at its right
proc unit {kind x y} {
    gh::rect mimcap $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    gh::rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.8}] [expr {$y + 1.8}]
    gh::rect metal4 [expr {$x + 0.15}] [expr {$y + 0.15}] [expr {$x + 1.85}] [expr {$y + 1.85}]
    if {$kind eq "D"} {
        gh::rect metal4 [expr {$x + 1.85}] [expr {$y + 0.5}] [expr {$x + 2.9}] [expr {$y + 1.5}]
        gh::rect via3 [expr {$x + 2.4}] [expr {$y + 0.8}] [expr {$x + 2.8}] [expr {$y + 1.2}]
        return
    }
    label [expr {$kind eq "A" ? "outp" : "outn"}] c metal4
}

# Rows are given bottom first as lists of D (dummy) and A or B (active), each
# optionally followed by :width for a finger; a row listed with a leading "<"
# is drawn from the right, so that Magic records its devices in the other order.
proc row_cell {cell pattern} {
    file delete [file join $::folder $cell.mag]
    start $cell
    set y 0.0
    foreach row $pattern {
        set reverse [expr {[lindex $row 0] eq "<"}]
        set entries [lrange $row $reverse end]
        set positions {}
        for {set index 0} {$index < [llength $entries]} {incr index} {
            lappend positions $index
        }
        if {$reverse} {
            set positions [lreverse $positions]
        }
        foreach index $positions {
            lassign [split [lindex $entries $index] :] kind width
            if {$cell eq "gh_mimpair"} {
                unit $kind [expr {$index * 3.2}] $y
            } else {
                finger $kind [expr {$index * 1.2}] $y [expr {$width eq "" ? 0.5 : $width}]
            }
        }
        set y [expr {$y + 4.0}]
    }
    if {$cell eq "gh_mimpair"} {
        gh::rect metal3 -0.5 -0.5 [expr {[llength [lindex $pattern 0]] * 3.2 + 0.5}] [expr {$y - 1.5}]
        label vss c metal3
    }
    finish $cell
}

# ---- cases ---------------------------------------------------------------------

switch -- $case {
    block {
        start gh_case
        block_body
        finish gh_case
    }
    top_device {
        start gh_case
        block_body
        gh::rect $layer 30 10 31 12
        finish gh_case
    }
    sub_device {
        start gh_extra
        gh::rect $layer 0 0 1 2
        finish gh_extra
        start gh_case
        block_body
        place gh_extra 30 10
        finish gh_case
    }
    wrapped {
        start gh_wrap
        place gh_swpair 0 0
        finish gh_wrap
        start gh_case
        place gh_wrap 0 0
        place gh_mimpair 0 10
        finish gh_case
    }
    wire {
        start gh_case
        block_body
        gh::rect {*}$shape
        finish gh_case
    }
    sub_wire {
        start gh_extra
        gh::rect {*}$shape
        finish gh_extra
        start gh_case
        block_body
        box values 0 0 0 0
        getcell gh_extra child 0 0
        finish gh_case
    }
    overlap {
        start gh_case
        block_body
        place gh_swpair 0.1 0
        finish gh_case
    }
    well_over {
        start gh_case
        place gh_pmirror 20 0
        place gh_swpair {*}$::env(GH_PAIR)
        finish gh_case
    }
    turned {
        start gh_case
        place gh_swpair 0 0
        rotate 90
        place gh_swpair 0 20
        upsidedown
        sideways
        place gh_nmirror 20 20
        array 3 2
        place gh_mimpair 40 0
        rotate 270
        array 2 1
        gh::rect {*}$shape
        finish gh_case
    }
    triangle {
        start gh_case
        block_body
        box values [gh::internal 0.5] [gh::internal 1.0] [gh::internal 1.5] [gh::internal 2.0]
        splitpaint ne poly
        finish gh_case
    }
    no_primitive {
        start gh_case
        gh::rect metal1 0 0 10 0.3
        finish gh_case
    }
    nmirror_row - mimpair_row {
        set cell [expr {$case eq "nmirror_row" ? "gh_nmirror" : "gh_mimpair"}]
        row_cell $cell $pattern
        start gh_wrap
        place $cell 0 0
        finish gh_wrap
        start gh_case
        place $cell 0 0
        place gh_wrap 0 30
        place gh_swpair 40 0
        finish gh_case
    }
    default {
        puts stderr "error: no case $case"
        exit 1
    }
}
quit -noprompt
