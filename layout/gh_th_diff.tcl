# ------------------------------------------------------------------------------
# gh_th_diff.tcl              differential nMOS track-and-hold
# ------------------------------------------------------------------------------

namespace eval gh::th_diff {
    # guard ring around the switch pair; its tap stays 0.3 um clear of the
    # pair's own end taps, over the 0.27 um diffusion spacing
    variable ring_width   0.5
    variable inner_width  11.3
    variable inner_height 8.4

    # placement, um
    variable bus_height   0.8
    variable driver_y     1.2
    variable axis_gap     1.5
    variable ring_gap     1.9
    variable mim_gap      1.5
    variable route_gap    0.9
    variable top_margin   0.56

    # routes out of the switch pair, from its centre
    variable output_x     3.0
    variable input_x     -1.0
    variable phid_jog     0.6
}

gh::register gh_ringp ringp [list inner_width $gh::th_diff::inner_width inner_height $gh::th_diff::inner_height \
    ring_width $gh::th_diff::ring_width]

proc gh::th_diff::defaults {} {
    return {}
}

proc gh::th_diff::check {parameters} {}

proc gh::th_diff::ports {parameters} {
    return {inp inn outp outn phi phid ibias vdd vss}
}

# ---- drawing -------------------------------------------------------------------

# The switch pair, its ring and the MiM pair share one horizontal symmetry
# axis, with outp above it and outn below. The drivers sit at the lower left,
# and both gate nets reach the pair along the axis, so they run beside the two
# hold nodes alike. The hold-node routes leave the pair at its right end and
# are mirror images about the axis, as are the vss straps they cross.
proc gh::th_diff::draw {parameters} {
    variable ring_width
    variable inner_width
    variable inner_height
    variable bus_height
    variable driver_y
    variable axis_gap
    variable ring_gap
    variable mim_gap
    variable route_gap
    variable top_margin
    variable output_x
    variable input_x
    variable phid_jog
    set wire $gh::wire

    # metal-3 wires that join vias are as wide as the via pads, which leaves
    # no notch under the 0.3 um spacing between two pads
    set pad [expr {$gh::via2 + 0.18}]

    # placement
    set driver [gh::place gh_clkdrv 0 $driver_y]
    lassign [gh::outline $driver] dx1 dy1 dx2 dy2
    set axis [expr {$dy2 + $axis_gap}]

    set ring_x [expr {$dx2 + $ring_gap}]
    set outer_width  [expr {$inner_width + 2 * $ring_width}]
    set outer_height [expr {$inner_height + 2 * $ring_width}]
    set ring [gh::place gh_ringp $ring_x [expr {$axis - $outer_height / 2.0}]]
    set centre [expr {$ring_x + $outer_width / 2.0}]

    lassign [gh::extent [dict create view [gh::view gh_swpair]]] pair_width pair_height
    set pair [gh::place gh_swpair [expr {$centre - $pair_width / 2.0}] [expr {$axis - $pair_height / 2.0}]]
    set clear [expr {$ring_width + 0.3}]
    lassign [gh::outline $ring] rx1 ry1 rx2 ry2
    gh::within $pair [list [expr {$rx1 + $clear}] [expr {$ry1 + $clear}] [expr {$rx2 - $clear}] \
        [expr {$ry2 - $clear}]] "the inside of the guard ring"

    lassign [gh::extent [dict create view [gh::view gh_mimpair]]] mim_width mim_height
    set mim_x [expr {$rx2 + $mim_gap}]
    set mim_y [expr {$axis - $mim_height / 2.0}]
    set mim [gh::place gh_mimpair $mim_x $mim_y]
    set mim_top [expr {$mim_y + $mim_height}]
    set top [expr {$axis + ($mim_height / 2.0 + $route_gap) + $top_margin}]

    # gate: via 1 below the pair's gate strip, where no input strap runs beside
    # it, metal 2 up to the axis and along it to the driver, with the via's
    # metal-2 pad mirrored above the axis
    lassign [gh::terminal $pair gate] gx1 gy1 gx2 gy2
    set via_y [expr {$axis - 0.62}]
    set gate_x [expr {$gx2 - 0.18}]
    gh::rect metal1 [expr {$gx2 - 0.36}] [expr {$via_y - 0.18}] $gx2 [expr {$via_y + 0.18}]
    gh::via1 $gate_x $via_y
    gh::rect metal2 [expr {$gx2 - 0.36}] [expr {2 * $axis - $via_y - 0.18}] [expr {$gx2 - 0.06}] [expr {$via_y + 0.18}]
    gh::rect metal2 [expr {$gx2 - 0.36}] [expr {2 * $axis - $via_y - 0.18}] $gx2 [expr {2 * $axis - $via_y + 0.18}]
    lassign [gh::terminal $driver gate] px1 py1 px2 py2
    set driver_gate [expr {($px1 + $px2) / 2.0}]
    gh::vertical metal2 $driver_gate $py1 [expr {$axis + $wire / 2.0}]
    gh::horizontal metal2 $axis [expr {$driver_gate - $wire / 2.0}] [expr {$gx2 - 0.06}]

    # gate_dummy: via 1 beside the gate's, via 2 just beyond it and short of
    # the nearest outn strap, and metal 3 along the axis over the gate wire,
    # with the metal-3 pad mirrored above the axis as well
    lassign [gh::terminal $pair gate_dummy] ux1 uy1 ux2 uy2
    set dummy_x [expr {$ux1 + 0.18}]
    set turn_x [expr {$ux1 + 0.38}]
    gh::rect metal1 $ux1 [expr {$via_y - 0.18}] [expr {$ux1 + 0.36}] [expr {$via_y + 0.18}]
    gh::via1 $dummy_x $via_y
    gh::rect metal2 $ux1 [expr {$via_y - 0.18}] $turn_x [expr {$via_y + 0.18}]
    gh::via2 $turn_x $via_y
    gh::vertical metal3 $turn_x [expr {2 * $axis - $via_y + $pad / 2.0}] [expr {$via_y - $pad / 2.0}] $pad
    lassign [gh::terminal $driver gate_dummy] qx1 qy1 qx2 qy2
    set driver_dummy [expr {($qx1 + $qx2) / 2.0}]
    set rise [expr {$qy2 + 0.45}]
    gh::vertical metal2 $driver_dummy $qy1 $rise
    gh::via2 $driver_dummy $rise
    gh::vertical metal3 $driver_dummy $rise [expr {$axis + $wire / 2.0}] $pad
    gh::horizontal metal3 $axis [expr {$driver_dummy - $wire / 2.0}] [expr {$turn_x + $wire / 2.0}]

    # hold nodes: metal 2 up and down from the pair's right end, across above
    # and below the MiM pair, then via 2 and via 3 onto its top-plate strips
    set out_x [expr {$centre + $output_x}]
    set cap_x [expr {$mim_x + 13.6}]
    foreach name {outp outn} sense {1 -1} {
        lassign [gh::terminal $pair $name] x1 y1 x2 y2
        set route_y [expr {$axis + $sense * ($mim_height / 2.0 + $route_gap)}]
        set start [expr {$sense > 0 ? $y1 : $y2}]
        gh::vertical metal2 $out_x $start $route_y
        gh::horizontal metal2 $route_y [expr {$out_x - $wire / 2.0}] [expr {$cap_x - 0.7}]
        gh::via2 [expr {$cap_x - 0.7}] $route_y
        gh::horizontal metal3 $route_y [expr {$cap_x - 0.7}] $cap_x $pad
        gh::via3 $cap_x $route_y
        lassign [gh::terminal $mim $name] sx1 sy1 sx2 sy2
        set edge [expr {$sense > 0 ? $sy2 - 0.1 : $sy1 + 0.1}]
        gh::rect metal4 [expr {$cap_x - 0.22}] $edge [expr {$cap_x + 0.22}] $route_y
    }

    # inputs: metal 2 from the pair's input buses, inn above and inp below, to
    # the top and bottom edges
    set in_x [expr {$centre + $input_x}]
    lassign [gh::terminal $pair inn] x1 y1 x2 y2
    gh::vertical metal2 $in_x $y1 $top
    lassign [gh::terminal $pair inp] x1 y1 x2 y2
    gh::vertical metal2 $in_x 0 $y2

    # vss: the pair's rails fill across to the ring, and the ring reaches the
    # MiM pair's middle bar along the axis
    lassign [gh::terminal $pair vss] vx1 vy1 vx2 vy2
    set ring_inner [expr {$ring_width - 0.05}]
    lassign [gh::outline $pair] ax1 ay1 ax2 ay2
    gh::rect metal1 $ax1 [expr {$ay2 - 0.12}] $ax2 [expr {$ry2 - $ring_inner}]
    gh::rect metal1 $ax1 [expr {$ry1 + $ring_inner}] $ax2 [expr {$ay1 + 0.12}]
    gh::rect metal1 [expr {$rx2 - $ring_inner}] [expr {$axis - 0.3}] [expr {$mim_x - 0.2}] [expr {$axis + 0.3}]
    gh::via1 [expr {$mim_x - 0.4}] $axis
    gh::horizontal metal2 $axis [expr {$mim_x - 0.4}] [expr {$mim_x + 0.4}] 0.46
    gh::via2 [expr {$mim_x + 0.4}] $axis

    # vss: metal-3 straps leave the MiM plate at its left edge, the lower one
    # down to the bus along the bottom and the upper one up to the top edge, so
    # that outp and outn each cross one
    set strap_x1 $mim_x
    set strap_x2 [expr {$mim_x + 0.6}]
    gh::rect metal3 $strap_x1 0 $strap_x2 [expr {$mim_y + 1.3}]
    gh::rect metal3 $strap_x1 [expr {$mim_top - 1.3}] $strap_x2 $top
    lassign [gh::terminal $driver vss] tx1 ty1 tx2 ty2
    set trunk [expr {($tx1 + $tx2) / 2.0}]
    gh::vertical metal2 $trunk [expr {$bus_height / 2.0}] $ty2
    gh::via2 $trunk [expr {$bus_height / 2.0}]

    # phid: out of the driver's right side and down to the bottom edge
    lassign [gh::terminal $driver phid] hx1 hy1 hx2 hy2
    set phid_x [expr {$dx2 + $phid_jog}]
    set phid_y [expr {($hy1 + $hy2) / 2.0}]
    gh::horizontal metal2 $phid_y $hx1 [expr {$phid_x + $wire / 2.0}]
    gh::vertical metal2 $phid_x 0 $phid_y

    # pins, in the order of the schematic
    set half [expr {$wire / 2.0}]
    gh::pin inp metal2 [expr {$in_x - $half}] 0 [expr {$in_x + $half}] 0.84
    gh::pin inn metal2 [expr {$in_x - $half}] [expr {$top - 0.84}] [expr {$in_x + $half}] $top
    foreach name {outp outn} {
        gh::pin $name metal4 {*}[gh::terminal $mim $name]
    }
    gh::pin phi metal2 {*}[gh::terminal $driver phi]
    gh::pin phid metal2 [expr {$phid_x - $half}] 0 [expr {$phid_x + $half}] 0.84
    gh::pin ibias metal2 {*}[gh::terminal $driver ibias]
    gh::pin vdd metal1 {*}[gh::terminal $driver vdd] power
    gh::pin vss metal3 [expr {$trunk - 0.3}] 0 $strap_x2 $bus_height ground
}
