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
}

# The ring that encloses the drivers is the library's gh_ringn, sized here
gh::register gh_ringn ringn [list inner_width $gh::clkdrv::inner_width inner_height $gh::clkdrv::inner_height \
    ring_width $gh::clkdrv::ring_width]

# The complementary drivers gh_clkdrvb are registered with their own stage,
# source and output names. gh_clkdrv takes the settings below.
proc gh::clkdrv::defaults {} {
    return {}
}

proc gh::clkdrv::setting {parameters key} {
    if {[dict exists $parameters $key]} {
        return [dict get $parameters $key]
    }
    return [dict get {stage gh_inv source gh_pmirror outputs {gate gate_dummy}} $key]
}

proc gh::clkdrv::check {parameters} {
    set outputs [setting $parameters outputs]
    if {[llength $outputs] != 2 || [lindex $outputs 0] eq [lindex $outputs 1]} {
        gh::fail "gh_clkdrv: parameter 'outputs' = '$outputs' must name two nets"
    }
}

proc gh::clkdrv::ports {parameters} {
    return [list phi phid ibias {*}[setting $parameters outputs] vdd vss]
}

# Where the primitives may lie: the ring's inside less a clearance
proc gh::clkdrv::inside {} {
    variable ring_width
    variable inner_width
    variable inner_height
    variable clearance
    set low [expr {$ring_width + $clearance}]
    return [list $low $low [expr {$ring_width + $inner_width - $clearance}] \
        [expr {$ring_width + $inner_height - $clearance}]]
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

    set outer_width  [expr {$inner_width + 2 * $ring_width}]
    set outer_height [expr {$inner_height + 2 * $ring_width}]

    set stage_cell [setting $parameters stage]
    set ring   [gh::place gh_ringn 0 0]
    set source [gh::place [setting $parameters source] $left $bottom]
    lassign [gh::extent $source] source_width source_height
    set sink_view [gh::view gh_nmirror]
    lassign [gh::extent [dict create view $sink_view]] sink_width sink_height
    set sink_y [expr {$bottom + $source_height + $row_gap}]
    set sink   [gh::place gh_nmirror [expr {$left + ($source_width - $sink_width) / 2.0}] $sink_y v]
    set stage_y [expr {$sink_y + $sink_height + $row_gap}]
    set phi    [gh::place $stage_cell $left $stage_y]
    lassign [gh::extent $phi] stage_width
    set phid   [gh::place $stage_cell [expr {$left + $stage_width + $stage_gap}] $stage_y h]
    foreach placement [list $source $sink $phi $phid] {
        gh::within $placement [inside] "the inside of the ring"
    }

    # n-well bridge between the stages, which are both on vdd. gh_inv's pfet
    # diffusion sits 0.18 um inside its well, so the bridge overlaps each
    # stage's well by 0.1 um and stays clear of the diffusion.
    lassign [gh::map $phi [dict get $phi view well]] x1 y1 x2 y2
    lassign [gh::map $phid [dict get $phid view well]] a1 b1 a2 b2
    gh::rect nwell [expr {$x2 - 0.1}] $y1 [expr {$a1 + 0.1}] $y2

    # nbias: a metal-2 plate joins the source output's bus to the sink diode's
    # bus, and metal 2 rises from it through the sink to each stage
    lassign [gh::terminal $source out1] ox1 oy1 ox2 oy2
    lassign [gh::terminal $sink bias] sx1 sy1 sx2 sy2
    gh::rect metal2 [expr {max($ox1, $sx1)}] $oy1 [expr {min($ox2, $sx2)}] $sy2
    foreach stage [list $phi $phid] {
        lassign [gh::terminal $stage nbias] x1 y1 x2 y2
        set x [expr {$x2 - 0.4}]
        if {$x < $sx1 + 0.2 || $x > $sx2 - 0.2} {
            set x [expr {$x1 + 0.4}]
        }
        set y [expr {($y1 + $y2) / 2.0}]
        gh::vertical metal2 $x $sy1 $y
        gh::via1 $x $y
    }

    # pbias: the source's bias bus up to each stage on metal 3
    set bias_bus [gh::terminal $source bias]
    set bias_y [lindex [gh::centre $bias_bus] 1]
    foreach stage [list $phi $phid] {
        lassign [gh::terminal $stage pbias] x1 y1 x2 y2
        set x [expr {$x1 + 0.4}]
        set y [expr {($y1 + $y2) / 2.0}]
        gh::via2 $x $bias_y
        gh::vertical metal3 $x $bias_y $y
        gh::via1 $x $y
        gh::via2 $x $y
    }

    # vss: the stages' rails and the sink's rail are joined at both ends of the
    # sink, and a trunk at the right leaves the ring on metal 2
    lassign [gh::terminal $phi vss] px1 py1 px2 py2
    lassign [gh::terminal $phid vss] qx1 qy1 qx2 qy2
    gh::rect metal1 $px2 $py1 $qx1 $py2
    lassign [gh::terminal $sink vss] vx1 vy1 vx2 vy2
    foreach x [list $vx1 [expr {$vx2 - $gh::wire}]] {
        gh::rect metal1 $x $vy1 [expr {$x + $gh::wire}] $py2
    }
    set right [expr {max($left + $source_width, [lindex [gh::map $phid [dict get $phid view box]] 2])}]
    set trunk_x [expr {$right + $trunk_gap + $gh::wire / 2.0}]
    gh::rect metal1 $qx2 $qy1 [expr {$trunk_x + 0.2}] $qy2
    set vss_y [expr {($qy1 + $qy2) / 2.0}]
    gh::via1 $trunk_x $vss_y
    gh::vertical metal2 $trunk_x 0 $vss_y
    gh::pin vss metal2 [expr {$trunk_x - $gh::wire / 2.0}] 0 [expr {$trunk_x + $gh::wire / 2.0}] $ring_width ground

    # vdd: the rails of the source and the stages reach the ring's metal 1
    set ring_inner [expr {$ring_width - 0.25}]
    set ring_far [expr {$outer_width - $ring_inner}]
    lassign [gh::terminal $source vdd] x1 y1 x2 y2
    gh::rect metal1 $ring_inner $y1 $ring_far $y2
    lassign [gh::terminal $phi vdd] x1 y1 x2 y2
    gh::rect metal1 $ring_inner $y1 $x1 $y2
    lassign [gh::terminal $phid vdd] a1 b1 a2 b2
    gh::rect metal1 $x2 $y1 $a1 $y2
    gh::rect metal1 $a2 $b1 $ring_far $b2
    gh::pin vdd metal1 0.25 0.25 [expr {$outer_width - 0.25}] 0.6 power

    # inputs leave the ring on metal 2, phi to the left and phid to the right
    lassign [gh::centre [gh::terminal $phi in]] x y
    gh::via1 $x $y
    gh::horizontal metal2 $y 0 $x
    gh::pin phi metal2 0 [expr {$y - $gh::wire / 2.0}] $ring_width [expr {$y + $gh::wire / 2.0}]
    lassign [gh::centre [gh::terminal $phid in]] x y
    gh::via1 $x $y
    gh::horizontal metal2 $y $x $outer_width
    gh::pin phid metal2 [expr {$outer_width - $ring_width}] [expr {$y - $gh::wire / 2.0}] $outer_width [expr {$y + $gh::wire / 2.0}]

    # bias input at the left edge on the source diode's bus
    gh::horizontal metal2 $bias_y 0 [lindex $bias_bus 0]
    gh::pin ibias metal2 0 [expr {$bias_y - $gh::wire / 2.0}] $ring_width [expr {$bias_y + $gh::wire / 2.0}]

    # gate outputs leave the ring at the top on metal 2
    foreach stage [list $phi $phid] name [setting $parameters outputs] {
        lassign [gh::terminal $stage out] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {$y2 - 0.2}]
        gh::via1 $x $y
        gh::vertical metal2 $x $y $outer_height
        gh::pin $name metal2 [expr {$x - $gh::wire / 2.0}] [expr {$outer_height - $ring_width}] \
            [expr {$x + $gh::wire / 2.0}] $outer_height
    }
}

gh::register gh_clkdrvb clkdrv {stage gh_invb source gh_psource outputs {gate_b gate_dummy_b}}
