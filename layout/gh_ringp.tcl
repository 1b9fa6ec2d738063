# ------------------------------------------------------------------------------
# gh_ringp.tcl                closed p+ substrate guard ring
# ------------------------------------------------------------------------------

namespace eval gh::ringp {}

proc gh::ringp::defaults {} {
    return {inner_width 10.0 inner_height 6.0 ring_width 0.5}
}

proc gh::ringp::check {parameters} {
    gh::number gh_ringp $parameters inner_width 1.0
    gh::number gh_ringp $parameters inner_height 1.0
    gh::number gh_ringp $parameters ring_width 0.41
}

proc gh::ringp::ports {parameters} {
    return {vss}
}

# Tap, local interconnect and metal 1 each form one closed loop; the ring's
# lower-left outer corner is the origin.
proc gh::ringp::draw {parameters} {
    dict with parameters {}
    set outer_width  [expr {$inner_width + 2 * $ring_width}]
    set outer_height [expr {$inner_height + 2 * $ring_width}]
    gh::loop psd 0.0 $outer_width $outer_height $ring_width

    # li and metal 1 inset from the tap edge, contact strips on the centre line
    gh::loop li 0.05 $outer_width $outer_height $ring_width
    gh::loop metal1 0.05 $outer_width $outer_height $ring_width
    set half [expr {$ring_width / 2.0}]
    gh::ringp::strips psc [expr {$half - 0.085}] $outer_width $outer_height
    gh::ringp::strips mcon [expr {$half - 0.085}] $outer_width $outer_height

    gh::pin vss metal1 0.05 0.05 [expr {$outer_width - 0.05}] [expr {$ring_width - 0.05}] ground
}


# Contact strips 0.17 um wide along each side, kept off the corners
proc gh::ringp::strips {layer offset width height} {
    set far [expr {$offset + 0.17}]
    set start [expr {$far + 0.2}]
    gh::rect $layer $start $offset [expr {$width - $start}] $far
    gh::rect $layer $start [expr {$height - $far}] [expr {$width - $start}] [expr {$height - $offset}]
    gh::rect $layer $offset $start $far [expr {$height - $start}]
    gh::rect $layer [expr {$width - $far}] $start [expr {$width - $offset}] [expr {$height - $start}]
}

proc gh::ringp::netlist {parameters} {
    return {}
}
