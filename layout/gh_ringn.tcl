# ------------------------------------------------------------------------------
# gh_ringn.tcl                closed n-well guard ring with n+ tap
# ------------------------------------------------------------------------------

namespace eval gh::ringn {
    # um; the least ring is the n-well's minimum width (nwell.1), which is
    # wider than an n+ tap with contacts (0.41) inside its 0.18 enclosure
    variable least_ring     0.84
    variable least_inside   1.27
    variable well_enclosure 0.18
    variable metal_inset    0.05
    variable strip_gap      0.20
}

proc gh::ringn::defaults {} {
    return {inner_width 10.0 inner_height 6.0 ring_width 0.84}
}

proc gh::ringn::check {parameters} {
    variable least_ring
    variable least_inside
    gh::number gh_ringn $parameters inner_width $least_inside
    gh::number gh_ringn $parameters inner_height $least_inside
    gh::number gh_ringn $parameters ring_width $least_ring
}

proc gh::ringn::ports {parameters} {
    return {vdd}
}

# N-well, tap, local interconnect and metal 1 each form one closed loop; the
# ring's lower-left outer corner is the origin. The inside stays substrate.
proc gh::ringn::draw {parameters} {
    variable well_enclosure
    variable metal_inset
    dict with parameters {}
    set outer_width  [expr {$inner_width + 2 * $ring_width}]
    set outer_height [expr {$inner_height + 2 * $ring_width}]
    set inset [expr {$well_enclosure + $metal_inset}]

    gh::loop nwell 0.0 $outer_width $outer_height $ring_width
    gh::loop nsd $well_enclosure $outer_width $outer_height $ring_width
    gh::loop li $inset $outer_width $outer_height $ring_width
    gh::loop metal1 $inset $outer_width $outer_height $ring_width

    # contact strips on the centre line
    set offset [expr {$ring_width / 2.0 - 0.085}]
    strips nsc $offset $outer_width $outer_height
    strips mcon $offset $outer_width $outer_height

    gh::pin vdd metal1 $inset $inset [expr {$outer_width - $inset}] [expr {$ring_width - $inset}] power
}


# Strips 0.17 um wide: the bottom and top ones run into the corners, and the
# side ones stop short of them, so that no two strips touch
proc gh::ringn::strips {layer offset width height} {
    variable strip_gap
    set far [expr {$offset + 0.17}]
    set start [expr {$far + $strip_gap}]
    gh::rect $layer $offset $offset [expr {$width - $offset}] $far
    gh::rect $layer $offset [expr {$height - $far}] [expr {$width - $offset}] [expr {$height - $offset}]
    gh::rect $layer $offset $start $far [expr {$height - $start}]
    gh::rect $layer [expr {$width - $far}] $start [expr {$width - $offset}] [expr {$height - $start}]
}

# A ring holds no device
proc gh::ringn::netlist {parameters} {
    return {}
}
