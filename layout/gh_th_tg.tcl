# ------------------------------------------------------------------------------
# gh_th_tg.tcl                single-ended transmission-gate track-and-hold
# ------------------------------------------------------------------------------

namespace eval gh::th_tg {
    # placement, um
    variable margin       0.8
    variable bus_height   0.8
    variable driver_y     1.2
    variable driver_gap   2.72
    variable ring_y       5.6
    variable ring_gap     0.5
    variable mim_gap      1.5
    variable cap_drop     0.9
    variable bus_width    0.3

    # the channel right of the drivers: phid, then the nfet gate nets
    variable phid_jog     0.6
    variable dummy_x      1.32
    variable gate_x       2.82
    variable channel      3.62

    # levels of the gate nets: over the lower driver, below the nfet row,
    # and over the upper driver
    variable over_low     0.55
    variable under_row    0.5
    variable over_high    0.52
    variable pitch        1.5

    # clearances from the rows to the rings' insides: 0.3 um to the p+ ring,
    # and the n-well spacing to the n-well ring
    variable clearance    0.3
    variable well_space   1.27
}

proc gh::th_tg::defaults {} {
    return {}
}

proc gh::th_tg::check {parameters} {}

proc gh::th_tg::ports {parameters} {
    return {in out phi phid ibias vdd vss}
}

# ---- drawing -------------------------------------------------------------------

# The switch cell stands in two rings: its nfet row in the p+ ring that
# gh_th_diff registers, its pfet row in the n-well ring that gh_clkdrv
# registers, which sits on top of the first with the hold node's route
# between them. The
# drivers of the nfet gates sit to the left of the p+ ring and those of the
# pfet gates above them. The nfet gate nets come into the p+ ring from the
# left and reach their pins from below; the pfet gate nets come over the top
# of the upper drivers and down into the n-well ring. The capacitor stands
# right of the p+ ring, under the n-well ring.
proc gh::th_tg::draw {parameters} {
    variable margin
    variable bus_height
    variable driver_y
    variable driver_gap
    variable ring_y
    variable ring_gap
    variable mim_gap
    variable cap_drop
    variable bus_width
    variable phid_jog
    variable dummy_x
    variable gate_x
    variable channel
    variable over_low
    variable under_row
    variable over_high
    variable pitch
    variable clearance
    variable well_space
    set wire $gh::wire
    set half [expr {$wire / 2.0}]
    set pad [expr {$gh::via2 + 0.18}]
    set ringp_width [dict get [lindex [gh::generator_of gh_ringp] 1] ring_width]
    set ringn_width [dict get [lindex [gh::generator_of gh_ringn] 1] ring_width]

    # drivers, the nfet drivers below
    set lower [gh::place gh_clkdrv $margin $driver_y]
    lassign [gh::outline $lower] dx1 dy1 dx2 dy2
    set upper [gh::place gh_clkdrvb $margin [expr {$dy2 + $driver_gap}]]
    lassign [gh::outline $upper] ux1 uy1 ux2 uy2

    # The switch cell's local levels: its nfet row runs from the bottom of
    # its vss rail to the top of the out bus, 0.3 um above the start of the
    # out link, and its pfet row's n-well starts at the well's lower edge.
    set view [gh::view gh_tgswitch]
    lassign [dict get $view box] bx1 by1 bx2 by2
    lassign [lrange [dict get $view pins in] 1 4] row_x1 - row_x2
    set row_low [lindex [dict get $view pins vss] 2]
    set row_high [expr {[lindex [dict get $view pins out] 2] + $bus_width}]
    lassign [dict get $view well] wx1 wy1 wx2 wy2

    # rings: the n-well ring's inside ends the well spacing below the pfet
    # row's well, and the p+ ring's top side lies under the n-well ring
    lassign [gh::extent [dict create view [gh::view gh_ringp]]] ringp_outer_width ringp_outer_height
    set ring_x [expr {$dx2 + $channel}]
    set ringn_local [expr {$wy1 - $well_space - $ringn_width}]
    set ringp_local [expr {$ringn_local - $ring_gap}]
    set local_x [gh::on_grid [expr {$ring_x + $ringp_outer_width / 2.0 - ($row_x1 + $row_x2) / 2.0}]]
    set local_y [gh::on_grid [expr {$ring_y + $ringp_outer_height - $ringp_local}]]
    set ringp [gh::place gh_ringp $ring_x $ring_y]
    set ringn [gh::place gh_ringn $ring_x [expr {$local_y + $ringn_local}]]
    set switch [gh::place gh_tgswitch [expr {$local_x + $bx1}] [expr {$local_y + $by1}]]
    lassign [gh::outline $ringp] rx1 ry1 rx2 ry2
    lassign [gh::outline $ringn] nx1 ny1 nx2 ny2

    # each row inside its ring
    set inside_p [list [expr {$rx1 + $ringp_width + $clearance}] [expr {$ry1 + $ringp_width + $clearance}] \
        [expr {$rx2 - $ringp_width - $clearance}] [expr {$ry2 - $ringp_width - $clearance}]]
    set inside_n [list [expr {$nx1 + $ringn_width + $well_space}] [expr {$ny1 + $ringn_width + $well_space}] \
        [expr {$nx2 - $ringn_width - $well_space}] [expr {$ny2 - $ringn_width - $well_space}]]
    set rows [list \
        "the nfet row of gh_tgswitch" [list [expr {$local_x + $row_x1}] [expr {$local_y + $row_low}] \
            [expr {$local_x + $row_x2}] [expr {$local_y + $row_high}]] $inside_p "the inside of the p+ ring" \
        "the pfet row's n-well of gh_tgswitch" [list [expr {$local_x + $wx1}] [expr {$local_y + $wy1}] \
            [expr {$local_x + $wx2}] [expr {$local_y + $wy2}]] $inside_n "the inside of the n-well ring"]
    foreach {name row inside what} $rows {
        gh::within [dict create cell $name view [dict create box $row] x [lindex $row 0] y [lindex $row 1] \
            flip ""] $inside $what
    }

    # capacitor right of the p+ ring, its top under the hold node's route
    # along the gap between the rings
    set out_y [expr {($ry2 + $ny1) / 2.0}]
    lassign [gh::extent [dict create view [gh::view gh_mimsingle]]] mim_width mim_height
    set mim_x [expr {$rx2 + $mim_gap}]
    set mim_y [gh::on_grid [expr {$out_y - $cap_drop - $mim_height}]]
    set mim [gh::place gh_mimsingle $mim_x $mim_y]
    if {$mim_y < $driver_y} {
        gh::fail "gh_th_tg: the capacitor reaches below the drivers, into the pin band"
    }

    # gate and gate_dummy: up out of the lower drivers, over them to the
    # channel, down it, into the p+ ring below the nfet row and up to the
    # pins; gate runs outside gate_dummy all the way
    set route_x [expr {$dx2 + $gate_x}]
    set inner_x [expr {$dx2 + $dummy_x}]
    set over_inner [expr {$dy2 + $over_low}]
    set over_outer [expr {$over_inner + $pitch}]
    set under_outer [expr {$local_y + $row_low - $under_row}]
    set under_inner [expr {$under_outer - $pitch}]
    foreach {net x over under} [list gate $route_x $over_outer $under_outer \
            gate_dummy $inner_x $over_inner $under_inner] {
        set from [lindex [gh::centre [gh::terminal $lower $net]] 0]
        lassign [gh::terminal $switch $net] px1 py1 px2 py2
        set to [expr {($px1 + $px2) / 2.0}]
        gh::vertical metal2 $from $dy2 [expr {$over + $half}]
        gh::horizontal metal2 $over [expr {$from - $half}] [expr {$x + $half}]
        gh::vertical metal2 $x [expr {$under - $half}] [expr {$over + $half}]
        gh::horizontal metal2 $under [expr {$x - $half}] [expr {$to + $half}]
        gh::vertical metal2 $to [expr {$under - $half}] [expr {($py1 + $py2) / 2.0}]
    }

    # gate_b and gate_dummy_b: up out of the upper drivers, over them and the
    # n-well ring, and down to the pins. gate_b runs outside and comes down a
    # pitch further right, turning in just above the switch cell, so that
    # the two nets do not run side by side down the ring.
    set over_inner [expr {$uy2 + $over_high}]
    set turn_y [expr {$local_y + $by2 + $under_row}]
    foreach net {gate_dummy_b gate_b} over [list $over_inner [expr {$over_inner + $pitch}]] \
            shift [list 0.0 $pitch] {
        set from [lindex [gh::centre [gh::terminal $upper $net]] 0]
        lassign [gh::terminal $switch $net] px1 py1 px2 py2
        set to [expr {($px1 + $px2) / 2.0}]
        set down [expr {$to + $shift}]
        gh::vertical metal2 $from $uy2 [expr {$over + $half}]
        gh::horizontal metal2 $over [expr {$from - $half}] [expr {$down + $half}]
        gh::vertical metal2 $down [expr {$turn_y - $half}] [expr {$over + $half}]
        gh::horizontal metal2 $turn_y [expr {$to - $half}] [expr {$down + $half}]
        gh::vertical metal2 $to [expr {($py1 + $py2) / 2.0}] [expr {$turn_y + $half}]
    }

    # hold node: metal 2 from the out link along the gap between the rings,
    # then via 2 and via 3 onto the capacitor's top-plate rail
    lassign [gh::terminal $switch out] ox1 oy1 ox2 oy2
    lassign [gh::terminal $mim out] sx1 sy1 sx2 sy2
    set cap_x [expr {$sx1 + 0.5}]
    gh::horizontal metal2 $out_y $ox1 [expr {$cap_x - 0.7}]
    gh::via2 [expr {$cap_x - 0.7}] $out_y
    gh::horizontal metal3 $out_y [expr {$cap_x - 0.7}] $cap_x $pad
    gh::via3 $cap_x $out_y
    gh::rect metal4 [expr {$cap_x - 0.22}] [expr {$sy2 - 0.1}] [expr {$cap_x + 0.22}] $out_y

    # input: metal 2 from the right end of the nfet row's in bus down to the
    # bottom edge, through the p+ ring beside the row
    lassign [gh::terminal $switch in] ix1 iy1 ix2 iy2
    set in_x [expr {$ix2 + 0.5}]
    gh::horizontal metal2 [expr {($iy1 + $iy2) / 2.0}] [expr {$ix2 - 0.2}] [expr {$in_x + $half}]
    gh::vertical metal2 $in_x 0 $iy2

    # vss: the nfet row's rail fills across to the p+ ring, the ring reaches
    # the capacitor's sheet, and the sheet reaches the bus along the bottom;
    # the via 2 stays left of the sheet, whose edge holds the dummy plates'
    # via 3
    set ring_inner [expr {$ringp_width - 0.05}]
    lassign [gh::terminal $switch vss] vx1 vy1 vx2 vy2
    gh::rect metal1 [expr {$rx1 + $ring_inner}] $vy1 [expr {$rx2 - $ring_inner}] $vy2
    set tie_y [expr {$ry1 + 2.0}]
    gh::rect metal1 [expr {$rx2 - $ring_inner}] [expr {$tie_y - 0.3}] [expr {$mim_x - 1.0}] [expr {$tie_y + 0.3}]
    gh::via1 [expr {$mim_x - 1.2}] $tie_y
    gh::horizontal metal2 $tie_y [expr {$mim_x - 1.2}] [expr {$mim_x - 0.4}] 0.46
    gh::via2 [expr {$mim_x - 0.4}] $tie_y
    gh::rect metal3 [expr {$mim_x - 0.63}] [expr {$tie_y - 0.23}] [expr {$mim_x + 0.1}] [expr {$tie_y + 0.23}]
    set strap_x2 [expr {$mim_x + 0.6}]
    gh::rect metal3 $mim_x 0 $strap_x2 [expr {$mim_y + 1.3}]

    # vss: both drivers' trunks reach the bus, the upper one on metal 3 over
    # the lower drivers
    lassign [gh::terminal $lower vss] tx1 ty1 tx2 ty2
    set trunk [expr {($tx1 + $tx2) / 2.0}]
    gh::vertical metal2 $trunk [expr {$bus_height / 2.0}] $ty2
    gh::via2 $trunk [expr {$bus_height / 2.0}]
    lassign [gh::terminal $upper vss] tx1 ty1 tx2 ty2
    set upper_trunk [expr {($tx1 + $tx2) / 2.0}]
    set trunk_y [expr {($ty1 + $ty2) / 2.0}]
    gh::via2 $upper_trunk $trunk_y
    gh::vertical metal3 $upper_trunk [expr {$bus_height / 2.0}] $trunk_y $pad
    gh::via2 $upper_trunk [expr {$bus_height / 2.0}]

    # vdd: the drivers' rings joined at their left ends, the upper ring to
    # the n-well ring across the channel, and the pfet row's rail to the
    # n-well ring
    set ring_edge [expr {$ringn_width - 0.23}]
    gh::rect metal1 [expr {$dx1 + 0.8}] [expr {$dy2 - $ring_edge}] [expr {$dx1 + 1.6}] [expr {$uy1 + $ring_edge}]
    set vdd_y [expr {$ny2 - 3.0}]
    gh::rect metal1 [expr {$ux2 - $ring_edge}] [expr {$vdd_y - 0.4}] [expr {$nx1 + $ring_edge}] [expr {$vdd_y + 0.4}]
    lassign [gh::terminal $switch vdd] ax1 ay1 ax2 ay2
    gh::rect metal1 [expr {$nx1 + $ring_edge - 0.05}] $ay1 $ax1 $ay2

    # phi on metal 3 and ibias on metal 2 join the two drivers at their left
    # edges, outside the drivers for ibias
    lassign [gh::centre [gh::terminal $lower phi]] hx1 hy1
    lassign [gh::centre [gh::terminal $upper phi]] hx2 hy2
    set phi_x [expr {$dx1 + 0.42}]
    gh::via2 $phi_x $hy1
    gh::via2 $phi_x $hy2
    gh::vertical metal3 $phi_x $hy1 $hy2 $pad
    set bias_x [expr {$dx1 - 0.45}]
    lassign [gh::centre [gh::terminal $lower ibias]] - by1
    lassign [gh::centre [gh::terminal $upper ibias]] - by2
    foreach y [list $by1 $by2] {
        gh::horizontal metal2 $y [expr {$bias_x - $half}] [expr {$dx1 + 0.2}]
    }
    gh::vertical metal2 $bias_x [expr {$by1 - $half}] [expr {$by2 + $half}]

    # phid: out of the lower drivers' right side and down to the bottom edge,
    # and up the channel to the upper drivers on metal 3
    lassign [gh::terminal $lower phid] hx1 hy1 hx2 hy2
    set phid_x [expr {$dx2 + $phid_jog}]
    set phid_y [expr {($hy1 + $hy2) / 2.0}]
    gh::horizontal metal2 $phid_y $hx1 [expr {$phid_x + $half}]
    gh::vertical metal2 $phid_x 0 $phid_y
    lassign [gh::terminal $upper phid] hx1 hy1 hx2 hy2
    set upper_y [expr {($hy1 + $hy2) / 2.0}]
    gh::horizontal metal2 $upper_y $hx1 [expr {$phid_x + $half}]
    gh::via2 $phid_x $phid_y
    gh::via2 $phid_x $upper_y
    gh::vertical metal3 $phid_x $phid_y $upper_y $pad

    # pins, in the order of the schematic
    gh::pin in metal2 [expr {$in_x - $half}] 0 [expr {$in_x + $half}] 0.84
    gh::pin out metal4 $sx1 $sy1 $sx2 $sy2
    gh::pin phi metal2 {*}[gh::terminal $lower phi]
    gh::pin phid metal2 [expr {$phid_x - $half}] 0 [expr {$phid_x + $half}] 0.84
    gh::pin ibias metal2 {*}[gh::terminal $lower ibias]
    gh::pin vdd metal1 {*}[gh::terminal $lower vdd] power
    gh::pin vss metal3 [expr {$trunk - 0.3}] 0 $strap_x2 $bus_height ground
}
