# ------------------------------------------------------------------------------
# gh_th_se.tcl                single-ended nMOS track-and-hold
# ------------------------------------------------------------------------------

namespace eval gh::th_se {
    # placement, um
    variable bus_height   0.8
    variable driver_y     1.2
    variable axis_gap     2.6
    variable ring_gap     1.9
    variable mim_gap      2.0
    variable route_gap    0.9
    variable phid_jog     0.6

    # gate nets below the row, from its axis, and the turn of gate_dummy to
    # the right of its line
    variable gate_drop    1.5
    variable dummy_drop   2.2
    variable dummy_via    0.85
    variable dummy_turn   0.55
}

proc gh::th_se::defaults {} {
    return {}
}

proc gh::th_se::check {parameters} {}

proc gh::th_se::ports {parameters} {
    return {in out phi phid ibias vdd vss}
}

# ---- drawing -------------------------------------------------------------------

# The switch sits in the guard ring that gh_th_diff registers, which is wider
# than the one-sided row needs, with the hold capacitor to its right and the
# drivers at the lower left. The hold node leaves the row upwards and reaches
# the capacitor over its top. Both gate nets run on metal 2 below the row, where
# only input straps cross them, and turn down to the drivers.
proc gh::th_se::draw {parameters} {
    variable bus_height
    variable driver_y
    variable axis_gap
    variable ring_gap
    variable mim_gap
    variable route_gap
    variable phid_jog
    variable gate_drop
    variable dummy_drop
    variable dummy_via
    variable dummy_turn
    set wire $gh::wire
    set half [expr {$wire / 2.0}]
    set pad [expr {$gh::via2 + 0.18}]
    set ring_width [dict get [lindex [gh::generator_of gh_ringp] 1] ring_width]

    # placement
    set driver [gh::place gh_clkdrv 0 $driver_y]
    lassign [gh::outline $driver] dx1 dy1 dx2 dy2
    set axis [gh::on_grid [expr {$dy2 + $axis_gap}]]

    lassign [gh::extent [dict create view [gh::view gh_ringp]]] ring_outer_width ring_outer_height
    set ring_x [expr {$dx2 + $ring_gap}]
    set ring [gh::place gh_ringp $ring_x [gh::on_grid [expr {$axis - $ring_outer_height / 2.0}]]]
    lassign [gh::outline $ring] rx1 ry1 rx2 ry2

    lassign [gh::extent [dict create view [gh::view gh_swsingle]]] switch_width switch_height
    set switch [gh::place gh_swsingle [gh::on_grid [expr {($rx1 + $rx2 - $switch_width) / 2.0}]] \
        [gh::on_grid [expr {$axis - $switch_height / 2.0}]]]
    set clear [expr {$ring_width + 0.3}]
    gh::within $switch [list [expr {$rx1 + $clear}] [expr {$ry1 + $clear}] [expr {$rx2 - $clear}] \
        [expr {$ry2 - $clear}]] "the inside of the guard ring"

    lassign [gh::extent [dict create view [gh::view gh_mimsingle]]] mim_width mim_height
    set mim_x [expr {$rx2 + $mim_gap}]
    set mim_y [gh::on_grid [expr {$axis - $mim_height / 2.0}]]
    set mim [gh::place gh_mimsingle $mim_x $mim_y]

    # gate: the gate line runs on down past the end of the dummy line to a via
    # whose pad stands to its right, away from the input strap beside it
    lassign [gh::terminal $switch gate] gx1 gy1 gx2 gy2
    set gate_y [expr {$axis - $gate_drop}]
    set gate_via [expr {$gx1 + 0.18}]
    gh::rect metal1 $gx1 [expr {$gate_y - 0.18}] $gx2 $gy1
    gh::via1 $gate_via $gate_y
    lassign [gh::terminal $driver gate] px1 py1 px2 py2
    set driver_gate [expr {($px1 + $px2) / 2.0}]
    gh::vertical metal2 $driver_gate $py1 [expr {$gate_y + $half}]
    gh::horizontal metal2 $gate_y [expr {$driver_gate - $half}] $gate_via

    # gate_dummy: via 1 at the lower end of the dummy line, metal 2 to the right
    # and down below the gate wire, then along it to the driver
    lassign [gh::terminal $switch gate_dummy] ux1 uy1 ux2 uy2
    set dummy_y [expr {$axis - $dummy_via}]
    set dummy_route [expr {$axis - $dummy_drop}]
    set turn_x [expr {$ux2 + $dummy_turn}]
    gh::via1 [expr {$ux1 + 0.18}] $dummy_y
    gh::horizontal metal2 $dummy_y [expr {$ux1 + 0.18}] [expr {$turn_x + $half}]
    gh::vertical metal2 $turn_x [expr {$dummy_route - $half}] [expr {$dummy_y + $half}]
    lassign [gh::terminal $driver gate_dummy] qx1 qy1 qx2 qy2
    set driver_dummy [expr {($qx1 + $qx2) / 2.0}]
    gh::vertical metal2 $driver_dummy $qy1 [expr {$dummy_route + $half}]
    gh::horizontal metal2 $dummy_route [expr {$driver_dummy - $half}] [expr {$turn_x + $half}]

    # hold node: metal 2 up from the right end of the out bus, across above the
    # capacitor, then via 2 and via 3 onto its top-plate rail
    lassign [gh::terminal $switch out] ox1 oy1 ox2 oy2
    lassign [gh::terminal $mim out] sx1 sy1 sx2 sy2
    set out_x [expr {$ox2 - $half}]
    set cap_x [expr {$sx1 + 0.5}]
    set route_y [expr {$mim_y + $mim_height + $route_gap}]
    gh::vertical metal2 $out_x $oy1 $route_y
    gh::horizontal metal2 $route_y [expr {$out_x - $half}] [expr {$cap_x - 0.7}]
    gh::via2 [expr {$cap_x - 0.7}] $route_y
    gh::horizontal metal3 $route_y [expr {$cap_x - 0.7}] $cap_x $pad
    gh::via3 $cap_x $route_y
    gh::rect metal4 [expr {$cap_x - 0.22}] [expr {$sy2 - 0.1}] [expr {$cap_x + 0.22}] $route_y

    # input: metal 2 from the in bus down to the bottom edge
    lassign [gh::terminal $switch in] ix1 iy1 ix2 iy2
    set in_x [gh::on_grid [expr {($ix1 + $ix2) / 2.0}]]
    gh::vertical metal2 $in_x 0 $iy2

    # vss: the switch's rails fill across to the ring, and the ring reaches the
    # capacitor's sheet along the axis; the via 2 stays left of the sheet,
    # whose edge holds the dummy plates' via 3
    set ring_inner [expr {$ring_width - 0.05}]
    lassign [gh::outline $switch] ax1 ay1 ax2 ay2
    gh::rect metal1 $ax1 [expr {$ay2 - 0.12}] $ax2 [expr {$ry2 - $ring_inner}]
    gh::rect metal1 $ax1 [expr {$ry1 + $ring_inner}] $ax2 [expr {$ay1 + 0.12}]
    gh::rect metal1 [expr {$rx2 - $ring_inner}] [expr {$axis - 0.3}] [expr {$mim_x - 1.0}] [expr {$axis + 0.3}]
    gh::via1 [expr {$mim_x - 1.2}] $axis
    gh::horizontal metal2 $axis [expr {$mim_x - 1.2}] [expr {$mim_x - 0.4}] 0.46
    gh::via2 [expr {$mim_x - 0.4}] $axis
    gh::rect metal3 [expr {$mim_x - 0.63}] [expr {$axis - 0.23}] [expr {$mim_x + 0.1}] [expr {$axis + 0.23}]

    # vss: a metal-3 strap from the sheet's left edge down to the bus along the
    # bottom, which the drivers reach by via 2
    set strap_x2 [expr {$mim_x + 0.6}]
    gh::rect metal3 $mim_x 0 $strap_x2 [expr {$mim_y + 1.3}]
    lassign [gh::terminal $driver vss] tx1 ty1 tx2 ty2
    set trunk [expr {($tx1 + $tx2) / 2.0}]
    gh::vertical metal2 $trunk [expr {$bus_height / 2.0}] $ty2
    gh::via2 $trunk [expr {$bus_height / 2.0}]

    # phid: out of the driver's right side and down to the bottom edge
    lassign [gh::terminal $driver phid] hx1 hy1 hx2 hy2
    set phid_x [expr {$dx2 + $phid_jog}]
    set phid_y [expr {($hy1 + $hy2) / 2.0}]
    gh::horizontal metal2 $phid_y $hx1 [expr {$phid_x + $half}]
    gh::vertical metal2 $phid_x 0 $phid_y

    # pins, in the order of the schematic
    gh::pin in metal2 [expr {$in_x - $half}] 0 [expr {$in_x + $half}] 0.84
    gh::pin out metal4 $sx1 $sy1 $sx2 $sy2
    gh::pin phi metal2 {*}[gh::terminal $driver phi]
    gh::pin phid metal2 [expr {$phid_x - $half}] 0 [expr {$phid_x + $half}] 0.84
    gh::pin ibias metal2 {*}[gh::terminal $driver ibias]
    gh::pin vdd metal1 {*}[gh::terminal $driver vdd] power
    gh::pin vss metal3 [expr {$trunk - 0.3}] 0 $strap_x2 $bus_height ground
}
