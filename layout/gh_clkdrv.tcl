# ------------------------------------------------------------------------------
# gh_clkdrv.tcl               gate drivers of phi and phid inside an n-well ring
# ------------------------------------------------------------------------------

namespace eval gh::clkdrv {
    # placement, um; the ring's inside is sized to hold the three rows
    variable ring_width   0.84
    variable inner_width  19.6
    variable inner_height 14.3
    variable left         2.3
    variable bottom       2.2
    variable row_gap      0.5
    variable stage_gap    0.6
    variable trunk_gap    0.6
    variable clearance    0.3

    # wires, um
    variable wire    0.3
    variable via1    0.26
    variable via2    0.28
    variable pad     0.36
}

# The ring that encloses the drivers is the library's gh_ringn, sized here
gh::register gh_ringn ringn [list inner_width $gh::clkdrv::inner_width inner_height $gh::clkdrv::inner_height \
    ring_width $gh::clkdrv::ring_width]

proc gh::clkdrv::defaults {} {
    return {}
}

proc gh::clkdrv::check {parameters} {}

proc gh::clkdrv::ports {parameters} {
    return {phi phid ibias gate gate_dummy vdd vss}
}

# ---- views of the primitives ---------------------------------------------------

# Bounding box, n-well extent and labelled rectangles of a built primitive, in
# um, read from its .mag file, whose unit is 0.01 um times its magscale
proc gh::clkdrv::view {cell} {
    set path [file join $gh::build_folder mag $cell.mag]
    if {![file readable $path]} {
        gh::fail "gh_clkdrv: the primitive $cell is not built ($path is missing)"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set unit 0.01
    set box {}
    set well {}
    set pins {}
    set section ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set unit [expr {0.01 * [lindex $words 1] / double([lindex $words 2])}]
            }
            rect {
                if {$section in {checkpaint labels properties}} {
                    continue
                }
                set corners [lmap value [lrange $words 1 4] {expr {$value * $unit}}]
                set box [union $box $corners]
                if {$section eq "nwell"} {
                    set well [union $well $corners]
                }
            }
            rlabel {
                set corners [lmap value [lrange $words 2 5] {expr {$value * $unit}}]
                dict set pins [lindex $words end] [list [lindex $words 1] {*}$corners]
            }
        }
    }
    if {![llength $box]} {
        gh::fail "gh_clkdrv: $path holds no geometry"
    }
    return [dict create box $box well $well pins $pins]
}

proc gh::clkdrv::union {box corners} {
    if {![llength $box]} {
        return $corners
    }
    lassign $box x1 y1 x2 y2
    lassign $corners a1 b1 a2 b2
    return [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
}

# Place a primitive with its bounding box's lower-left corner at x y, flipped
# left to right (h) or upside down (v) if asked; returns a placement that maps
# the primitive's coordinates into the block
proc gh::clkdrv::place {cell x y {flip ""}} {
    set view [view $cell]
    box values [gh::internal $x] [gh::internal $y] [gh::internal $x] [gh::internal $y]
    if {$flip eq ""} {
        getcell $cell
    } else {
        getcell $cell $flip
    }
    return [dict create view $view x $x y $y flip $flip]
}

# A labelled rectangle of a placed primitive, in block coordinates
proc gh::clkdrv::pin {placement name} {
    set view [dict get $placement view]
    if {![dict exists $view pins $name]} {
        gh::fail "gh_clkdrv: the primitive has no pin $name"
    }
    return [map $placement [lrange [dict get $view pins $name] 1 4]]
}

proc gh::clkdrv::map {placement rect} {
    lassign $rect x1 y1 x2 y2
    lassign [dict get $placement view box] bx1 by1 bx2 by2
    set x [dict get $placement x]
    set y [dict get $placement y]
    if {[dict get $placement flip] eq "h"} {
        lassign [list [expr {$x + $bx2 - $x2}] [expr {$x + $bx2 - $x1}]] x1 x2
    } else {
        lassign [list [expr {$x + $x1 - $bx1}] [expr {$x + $x2 - $bx1}]] x1 x2
    }
    if {[dict get $placement flip] eq "v"} {
        lassign [list [expr {$y + $by2 - $y2}] [expr {$y + $by2 - $y1}]] y1 y2
    } else {
        lassign [list [expr {$y + $y1 - $by1}] [expr {$y + $y2 - $by1}]] y1 y2
    }
    return [list $x1 $y1 $x2 $y2]
}

# Every primitive must sit inside the ring with some clearance
proc gh::clkdrv::inside {placement} {
    variable ring_width
    variable inner_width
    variable inner_height
    variable clearance
    lassign [map $placement [dict get $placement view box]] x1 y1 x2 y2
    set low [expr {$ring_width + $clearance}]
    if {$x1 < $low || $y1 < $low || $x2 > $ring_width + $inner_width - $clearance
            || $y2 > $ring_width + $inner_height - $clearance} {
        gh::fail "gh_clkdrv: a primitive at [format {%.2f %.2f %.2f %.2f} $x1 $y1 $x2 $y2] reaches past the inside of the ring"
    }
}

proc gh::clkdrv::size {placement} {
    lassign [dict get $placement view box] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc gh::clkdrv::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ---- wires ---------------------------------------------------------------------

# Vertical or horizontal wire of the standard width along a centre line
proc gh::clkdrv::vertical {layer x y1 y2} {
    variable wire
    gh::rect $layer [expr {$x - $wire / 2.0}] $y1 [expr {$x + $wire / 2.0}] $y2
}

proc gh::clkdrv::horizontal {layer y x1 x2} {
    variable wire
    gh::rect $layer $x1 [expr {$y - $wire / 2.0}] $x2 [expr {$y + $wire / 2.0}]
}

# Via 1 with metal-1 and metal-2 pads, centred on x y
proc gh::clkdrv::via1 {x y} {
    variable via1
    variable pad
    gh::block metal1 $x $y $pad $pad
    gh::block metal2 $x $y $pad $pad
    gh::block via1 $x $y $via1 $via1
}

# Via 2 with metal-2 and metal-3 pads, centred on x y; both pads enclose the
# contact by 0.09 um all round, which meets the two-sided enclosure rules
proc gh::clkdrv::via2 {x y} {
    variable via2
    set pad [expr {$via2 + 0.18}]
    gh::block metal2 $x $y $pad $pad
    gh::block metal3 $x $y $pad $pad
    gh::block via2 $x $y $via2 $via2
}

# ---- drawing -------------------------------------------------------------------

# Three rows inside the ring: the source mirror at the bottom, the sink diode
# upside down above it so that the two nbias buses face each other, and the two
# stages at the top with phid's flipped, so that each input leaves at its own
# side and both outputs leave at the top.
proc gh::clkdrv::draw {parameters} {
    variable ring_width
    variable inner_width
    variable inner_height
    variable left
    variable bottom
    variable row_gap
    variable stage_gap
    variable trunk_gap
    variable wire

    set outer_width  [expr {$inner_width + 2 * $ring_width}]
    set outer_height [expr {$inner_height + 2 * $ring_width}]

    set ring   [place gh_ringn 0 0]
    set source [place gh_pmirror $left $bottom]
    lassign [size $source] source_width source_height
    set sink_view [view gh_nmirror]
    lassign [size [dict create view $sink_view]] sink_width sink_height
    set sink_y [expr {$bottom + $source_height + $row_gap}]
    set sink   [place gh_nmirror [expr {$left + ($source_width - $sink_width) / 2.0}] $sink_y v]
    set stage_y [expr {$sink_y + $sink_height + $row_gap}]
    set phi    [place gh_inv $left $stage_y]
    lassign [size $phi] stage_width
    set phid   [place gh_inv [expr {$left + $stage_width + $stage_gap}] $stage_y h]
    foreach placement [list $source $sink $phi $phid] {
        inside $placement
    }

    # n-well bridge between the stages, which are both on vdd
    lassign [map $phi [dict get $phi view well]] x1 y1 x2 y2
    lassign [map $phid [dict get $phid view well]] a1 b1 a2 b2
    gh::rect nwell [expr {$x2 - 0.2}] $y1 [expr {$a1 + 0.2}] $y2

    # nbias: a metal-2 plate joins the source output's bus to the sink diode's
    # bus, and metal 2 rises from it through the sink to each stage
    lassign [pin $source out1] ox1 oy1 ox2 oy2
    lassign [pin $sink bias] sx1 sy1 sx2 sy2
    gh::rect metal2 [expr {max($ox1, $sx1)}] $oy1 [expr {min($ox2, $sx2)}] $sy2
    foreach stage [list $phi $phid] {
        lassign [pin $stage nbias] x1 y1 x2 y2
        set x [expr {$x2 - 0.4}]
        if {$x < $sx1 + 0.2 || $x > $sx2 - 0.2} {
            set x [expr {$x1 + 0.4}]
        }
        set y [expr {($y1 + $y2) / 2.0}]
        vertical metal2 $x $sy1 $y
        via1 $x $y
    }

    # pbias: the source diode's bus up to each stage on metal 3
    set bias_bus [pin $source bias]
    set bias_y [lindex [centre $bias_bus] 1]
    foreach stage [list $phi $phid] {
        lassign [pin $stage pbias] x1 y1 x2 y2
        set x [expr {$x1 + 0.4}]
        set y [expr {($y1 + $y2) / 2.0}]
        via2 $x $bias_y
        vertical metal3 $x $bias_y $y
        via1 $x $y
        via2 $x $y
    }

    # vss: the stages' rails and the sink's rail are joined at both ends of the
    # sink, and a trunk at the right leaves the ring on metal 2
    lassign [pin $phi vss] px1 py1 px2 py2
    lassign [pin $phid vss] qx1 qy1 qx2 qy2
    gh::rect metal1 $px2 $py1 $qx1 $py2
    lassign [pin $sink vss] vx1 vy1 vx2 vy2
    foreach x [list $vx1 [expr {$vx2 - $wire}]] {
        gh::rect metal1 $x $vy1 [expr {$x + $wire}] $py2
    }
    set right [expr {max($left + $source_width, [lindex [map $phid [dict get $phid view box]] 2])}]
    set trunk_x [expr {$right + $trunk_gap + $wire / 2.0}]
    gh::rect metal1 $qx2 $qy1 [expr {$trunk_x + 0.2}] $qy2
    set vss_y [expr {($qy1 + $qy2) / 2.0}]
    via1 $trunk_x $vss_y
    vertical metal2 $trunk_x 0 $vss_y
    gh::pin vss metal2 [expr {$trunk_x - $wire / 2.0}] 0 [expr {$trunk_x + $wire / 2.0}] $ring_width ground

    # vdd: the rails of the source and the stages reach the ring's metal 1
    set ring_inner [expr {$ring_width - 0.25}]
    set ring_far [expr {$outer_width - $ring_inner}]
    lassign [pin $source vdd] x1 y1 x2 y2
    gh::rect metal1 $ring_inner $y1 $ring_far $y2
    lassign [pin $phi vdd] x1 y1 x2 y2
    gh::rect metal1 $ring_inner $y1 $x1 $y2
    lassign [pin $phid vdd] a1 b1 a2 b2
    gh::rect metal1 $x2 $y1 $a1 $y2
    gh::rect metal1 $a2 $b1 $ring_far $b2
    gh::pin vdd metal1 0.25 0.25 [expr {$outer_width - 0.25}] 0.6 power

    # inputs leave the ring on metal 2, phi to the left and phid to the right
    lassign [centre [pin $phi in]] x y
    via1 $x $y
    horizontal metal2 $y 0 $x
    gh::pin phi metal2 0 [expr {$y - $wire / 2.0}] $ring_width [expr {$y + $wire / 2.0}]
    lassign [centre [pin $phid in]] x y
    via1 $x $y
    horizontal metal2 $y $x $outer_width
    gh::pin phid metal2 [expr {$outer_width - $ring_width}] [expr {$y - $wire / 2.0}] $outer_width [expr {$y + $wire / 2.0}]

    # bias input at the left edge on the source diode's bus
    horizontal metal2 $bias_y 0 [lindex $bias_bus 0]
    gh::pin ibias metal2 0 [expr {$bias_y - $wire / 2.0}] $ring_width [expr {$bias_y + $wire / 2.0}]

    # gate outputs leave the ring at the top on metal 2
    foreach stage [list $phi $phid] name {gate gate_dummy} {
        lassign [pin $stage out] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {$y2 - 0.2}]
        via1 $x $y
        vertical metal2 $x $y $outer_height
        gh::pin $name metal2 [expr {$x - $wire / 2.0}] [expr {$outer_height - $ring_width}] \
            [expr {$x + $wire / 2.0}] $outer_height
    }
}
