# ------------------------------------------------------------------------------
# gh_tgate.tcl                CMOS transmission gate with its own taps
# ------------------------------------------------------------------------------

namespace eval gh::tgate {
    # horizontal geometry, um
    variable diff_extension 0.29
    variable contact_gap    0.145
    variable strap_width    0.26
    variable margin         0.30

    # vertical geometry, um
    variable tap_height     0.41
    variable gate_row       0.645
    variable gate_to_diff   0.235
    variable row_gap        0.90
    variable bus_width      0.30
    variable bus_space      0.20
    variable well_enclosure 0.18

    # switch form, um: along the rows, then levels from a row's diffusion
    # edge outwards (gates and rail) and inwards (buses), alike in both rows
    variable tap_width      0.41
    variable tap_space      0.27
    variable diff_space     0.27
    variable link_x         0.30
    variable gate_gap       0.30
    variable pin_size       0.36
    variable rail_gap       0.25
    variable rail_width     0.30
    variable in_bus         0.05
    variable out_bus        0.55
    variable strap_reach    0.03
}

# The switch form gh_tgswitch is registered with dummies 1 and a row gap:
# each device in a row of its own, with half-size dummies on the hold node
# and end dummies, the rows far enough apart for a guard ring around each.
# gh_tgate leaves both keys out, so that its netlist header stays as it was.
proc gh::tgate::defaults {} {
    return {wn 1.0 wp 2.0 l 0.15 fingers 2}
}

proc gh::tgate::dummies {parameters} {
    return [expr {[dict exists $parameters dummies] && [dict get $parameters dummies] == 1}]
}

proc gh::tgate::cell_name {parameters} {
    return [expr {[dummies $parameters] ? "gh_tgswitch" : "gh_tgate"}]
}

proc gh::tgate::check {parameters} {
    if {[dict exists $parameters dummies] && [dict get $parameters dummies] ni {0 1}} {
        gh::fail "gh_tgate: parameter 'dummies' = '[dict get $parameters dummies]' must be 1 (gh_tgswitch) or 0"
    }
    set cell [cell_name $parameters]
    gh::number $cell $parameters wn 0.42
    gh::number $cell $parameters wp 0.42
    gh::number $cell $parameters l 0.15
    set fingers [gh::number $cell $parameters fingers 1 1]
    if {![dummies $parameters]} {
        return
    }
    if {$fingers % 2} {
        gh::fail "$cell: fingers = $fingers must be even, so that the half-size dummies have whole fingers"
    }
    gh::number $cell $parameters row_gap [format %.3f [least_row_gap]]
}

proc gh::tgate::ports {parameters} {
    if {[dummies $parameters]} {
        return {in out gate gate_b gate_dummy gate_dummy_b vdd vss}
    }
    return {a b clk clkb vdd vss}
}

# ---- placement -----------------------------------------------------------------

proc gh::tgate::pitch {parameters} {
    variable contact_gap
    return [expr {[dict get $parameters l] + 2 * $contact_gap}]
}

# Source and drain regions from left to right as {net centre}; the regions
# alternate between a and b, and neighbouring fingers share one
proc gh::tgate::regions {parameters} {
    variable margin
    variable contact_gap
    set pitch [pitch $parameters]
    set regions {}
    for {set index 0} {$index <= [dict get $parameters fingers]} {incr index} {
        set net [expr {$index % 2 ? "b" : "a"}]
        lappend regions [list $net [expr {$margin + $contact_gap + $index * $pitch}]]
    }
    return $regions
}

# ---- drawing -------------------------------------------------------------------

proc gh::tgate::draw {parameters} {
    if {[dummies $parameters]} {
        return [draw_switch $parameters]
    }
    variable contact_gap
    variable strap_width
    variable margin
    variable tap_height
    variable gate_row
    variable gate_to_diff
    variable row_gap
    variable bus_width
    variable bus_space
    variable well_enclosure
    set wn [dict get $parameters wn]
    set wp [dict get $parameters wp]
    set length [dict get $parameters l]
    set regions [regions $parameters]
    set width [expr {[lindex $regions end 1] + $contact_gap + $margin}]

    # rows from the bottom up
    set n_bottom [expr {$gate_row + 0.17 + $gate_to_diff}]
    set n_top    [expr {$n_bottom + $wn}]
    set p_bottom [expr {$n_top + $row_gap}]
    set p_top    [expr {$p_bottom + $wp}]
    set p_gate   [expr {$p_top + $gate_to_diff}]
    set n_tap    [expr {$p_gate + 0.17 + $gate_row - $tap_height}]
    set top      [expr {$n_tap + $tap_height + $well_enclosure}]

    # diffusion, gates and contacts of both devices
    gh::tgate::device ndiff ndc $regions $length $n_bottom $wn $gate_row -1
    gh::tgate::device pdiff pdc $regions $length $p_bottom $wp $p_gate 1
    gh::rect nwell 0 [expr {$p_bottom - $well_enclosure}] $width $top

    # source and drain straps on metal 1, joined by the buses on metal 2
    set half [expr {$strap_width / 2.0}]
    set a_bus [expr {$n_top + 0.05}]
    set b_bus [expr {$a_bus + $bus_width + $bus_space}]
    foreach region $regions {
        lassign $region net x
        gh::rect metal1 [expr {$x - $half}] $n_bottom [expr {$x + $half}] $p_top
        set level [expr {$net eq "a" ? $a_bus : $b_bus}]
        gh::rect via1 [expr {$x - 0.13}] [expr {$level + 0.02}] [expr {$x + 0.13}] [expr {$level + 0.28}]
    }

    # taps: p+ on vss below, n+ on vdd in the well above
    gh::tgate::tap psd psc 0 $width 0
    gh::tgate::tap nsd nsc $well_enclosure [expr {$width - $well_enclosure}] $n_tap

    # pins in port order
    gh::pin a metal2 0 $a_bus $width [expr {$a_bus + $bus_width}]
    gh::pin b metal2 0 $b_bus $width [expr {$b_bus + $bus_width}]
    gh::pin clk metal1 0 [expr {$gate_row - 0.03}] $width [expr {$gate_row + 0.2}]
    gh::pin clkb metal1 0 [expr {$p_gate - 0.03}] $width [expr {$p_gate + 0.2}]
    gh::pin vdd metal1 0 [expr {$n_tap + 0.05}] $width [expr {$n_tap + $tap_height - 0.05}] power
    gh::pin vss metal1 0 0.05 $width [expr {$tap_height - 0.05}] ground
}

# One row of fingers sharing a diffusion: gates run from the diffusion to a
# poly bar on the side given by sign, where each gate has its own contact
# under a strap of local interconnect
proc gh::tgate::device {diffusion contact regions length bottom width gate_y sign} {
    variable contact_gap
    set top [expr {$bottom + $width}]
    set first [lindex $regions 0 1]
    set last [lindex $regions end 1]
    gh::rect $diffusion [expr {$first - $contact_gap}] $bottom [expr {$last + $contact_gap}] $top

    # gates, extended 0.13 past the far side of the diffusion
    set far [expr {$sign > 0 ? $bottom - 0.13 : $top + 0.13}]
    set near [expr {$sign > 0 ? $gate_y + 0.22 : $gate_y - 0.05}]
    set centres {}
    foreach region [lrange $regions 0 end-1] {
        set left [expr {[lindex $region 1] + $contact_gap}]
        gh::rect poly $left $far [expr {$left + $length}] $near
        lappend centres [gh::on_grid [expr {$left + $length / 2.0}]]
    }
    set bar_left [expr {[lindex $centres 0] - 0.165}]
    set bar_right [expr {[lindex $centres end] + 0.165}]
    gh::rect poly $bar_left [expr {$gate_y - 0.05}] $bar_right [expr {$gate_y + 0.22}]
    gh::rect li $bar_left $gate_y $bar_right [expr {$gate_y + 0.17}]
    foreach x $centres {
        gh::rect pc [expr {$x - 0.085}] $gate_y [expr {$x + 0.085}] [expr {$gate_y + 0.17}]
        gh::rect mcon [expr {$x - 0.085}] $gate_y [expr {$x + 0.085}] [expr {$gate_y + 0.17}]
    }

    # source and drain contacts
    foreach region $regions {
        set x [lindex $region 1]
        gh::rect $contact [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
        gh::rect li [expr {$x - 0.085}] [expr {$bottom - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.02}]
        gh::rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
    }
}

# Tap row with a contact strip along its centre, local interconnect and metal 1
proc gh::tgate::tap {diffusion contact left right bottom} {
    variable tap_height
    set top [expr {$bottom + $tap_height}]
    gh::rect $diffusion $left $bottom $right $top
    gh::rect li $left $bottom $right $top
    set low [expr {$bottom + ($tap_height - 0.17) / 2.0}]
    set high [expr {$low + 0.17}]
    gh::rect $contact [expr {$left + 0.15}] $low [expr {$right - 0.15}] $high
    gh::rect mcon [expr {$left + 0.15}] $low [expr {$right - 0.15}] $high
}

# ---- netlist -------------------------------------------------------------------

# Each finger takes the whole of an end region and half of a shared one
proc gh::tgate::netlist {parameters} {
    if {[dummies $parameters]} {
        return [switch_netlist $parameters]
    }
    variable diff_extension
    set length [dict get $parameters l]
    set fingers [dict get $parameters fingers]
    set regions [regions $parameters]
    set lines {}
    foreach {prefix model width gate body} [list \
            XN sky130_fd_pr__nfet_01v8 [dict get $parameters wn] clk vss \
            XP sky130_fd_pr__pfet_01v8 [dict get $parameters wp] clkb vdd] {
        for {set index 0} {$index < $fingers} {incr index} {
            set shares {}
            foreach side {0 1} {
                set region [expr {$index + $side}]
                set shared [expr {$region > 0 && $region < $fingers ? 2.0 : 1.0}]
                lappend shares \
                    [format %.4g [expr {$width * $diff_extension / $shared}]] \
                    [format %.4g [expr {2 * ($width + $diff_extension) / $shared}]]
            }
            lassign $shares drain_area drain_perimeter source_area source_perimeter
            set drain [lindex $regions $index 0]
            set source [lindex $regions [expr {$index + 1}] 0]
            lappend lines [format "%-4s %-2s %-4s %-2s %-3s %s W=%s L=%s ad=%s as=%s pd=%s ps=%s" \
                $prefix[expr {$index + 1}] $drain $gate $source $body $model $width $length \
                $drain_area $source_area $drain_perimeter $source_perimeter]
        }
    }
    return $lines
}

# ---- switch form ---------------------------------------------------------------

# Least row gap: the metal-1 straps that reach past the two rows' out buses
# facing each other, and the n-well of the pfet row clear of the nfet
# diffusion
proc gh::tgate::least_row_gap {} {
    variable out_bus
    variable bus_width
    variable strap_reach
    variable well_enclosure
    return [expr {max(2 * ($out_bus + $bus_width + $strap_reach) + 0.14, 0.34 + $well_enclosure)}]
}

# Islands of one row from left to right, each as {kind gate-net nets...},
# the nets being those of its source and drain regions in order: an end
# dummy on the rail, the switch fingers alternating between out and in, the
# hold-node dummy with half their fingers, and another end dummy. The pfet
# row holds its dummy left of the switch, so that a driver above the cell
# reaches both pfet gate pins, and one below it both nfet gate pins, with
# wires that do not cross.
proc gh::tgate::islands {parameters device} {
    set fingers [dict get $parameters fingers]
    lassign [dict get {n {vss gate gate_dummy} p {vdd gate_b gate_dummy_b}} $device] rail gate dummy
    set switch {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend switch [expr {$index % 2 ? "in" : "out"}]
    }
    set middle [list [list switch $gate {*}$switch] \
        [list dummy $dummy {*}[lrepeat [expr {$fingers / 2 + 1}] out]]]
    if {$device eq "p"} {
        set middle [lreverse $middle]
    }
    return [list [list end $rail $rail $rail] {*}$middle [list end $rail $rail $rail]]
}

# Fingers of one row as {name kind gate-net left-net right-net left-x
# right-x}, x being the contact centres, and the regions as {net x shared}
proc gh::tgate::row_fingers {parameters device} {
    variable tap_width
    variable tap_space
    variable diff_space
    variable contact_gap
    set pitch [pitch $parameters]
    set prefix [string toupper $device]
    set x [expr {$tap_width + $tap_space + $contact_gap}]
    set fingers {}
    set regions {}
    set numbers {end 0 switch 0 dummy 0}
    foreach island [islands $parameters $device] {
        set nets [lassign $island kind gate]
        set count [expr {[llength $nets] - 1}]
        for {set index 0} {$index <= $count} {incr index} {
            set shared [expr {$index > 0 && $index < $count}]
            lappend regions [list [lindex $nets $index] [expr {$x + $index * $pitch}] $shared]
        }
        for {set index 0} {$index < $count} {incr index} {
            dict incr numbers $kind
            set name X$prefix[dict get {end E switch "" dummy D} $kind][dict get $numbers $kind]
            lappend fingers [list $name $kind $gate [lindex $nets $index] [lindex $nets $index+1] \
                [expr {$x + $index * $pitch}] [expr {$x + ($index + 1) * $pitch}]]
        }
        set x [expr {$x + $count * $pitch + 2 * $contact_gap + $diff_space}]
    }
    return [list $fingers $regions]
}

# Width of the switch cell between the outer edges of its taps
proc gh::tgate::switch_width {parameters} {
    variable tap_width
    variable tap_space
    variable contact_gap
    lassign [row_fingers $parameters n] fingers
    return [expr {[lindex $fingers end 6] + $contact_gap + $tap_space + $tap_width}]
}

# Rows from the bottom up: the nfets with their gates and rail below and
# their buses above, then the row gap, then the pfets, drawn as the mirror
# image. The out link joins the facing out buses across the gap, and the in
# link runs beside the out buses' left ends.
proc gh::tgate::draw_switch {parameters} {
    variable well_enclosure
    variable bus_width
    variable link_x
    set wn [dict get $parameters wn]
    set p_base [expr {$wn + [dict get $parameters row_gap]}]
    set width [switch_width $parameters]

    set n [draw_row $parameters n 0.0 $wn -1 $width]
    set p [draw_row $parameters p $p_base [dict get $parameters wp] 1 $width]

    # links across the gap, metal 2
    set half [expr {$bus_width / 2.0}]
    gh::rect metal2 [expr {$link_x - $half}] [dict get $n in_low] [expr {$link_x + $half}] [dict get $p in_high]
    lassign [dict get $n out_span] left right
    set out_x [gh::on_grid [expr {($left + $right) / 2.0}]]
    set out_low [dict get $n out_low]
    set out_high [dict get $p out_high]

    # n-well over the pfet row and its taps
    gh::rect nwell -$well_enclosure [expr {$p_base - $well_enclosure}] [expr {$width + $well_enclosure}] \
        [expr {[dict get $p rail_far] + $well_enclosure}]

    # pins in port order
    gh::pin in metal2 0 [dict get $n in_low] $width [dict get $n in_high]
    gh::pin out metal2 [expr {$out_x - $half}] $out_low [expr {$out_x + $half}] $out_high
    foreach name {gate gate_b gate_dummy gate_dummy_b} row [list $n $p $n $p] {
        gh::pin $name metal2 {*}[dict get $row pins $name]
    }
    gh::pin vdd metal1 {*}[dict get $p rail] power
    gh::pin vss metal1 {*}[dict get $n rail] ground
}

# One row with its diffusion from base to base + width; sign is -1 where the
# gates and the rail lie below the row (nfets) and 1 where they lie above.
# Returns the levels and rectangles that the cell's links and pins use.
proc gh::tgate::draw_row {parameters device base width sign cell_width} {
    variable contact_gap
    variable strap_width
    variable tap_width
    variable gate_gap
    variable pin_size
    variable rail_gap
    variable rail_width
    variable bus_width
    variable in_bus
    variable out_bus
    variable strap_reach
    set length [dict get $parameters l]
    lassign [row_fingers $parameters $device] fingers regions
    lassign [dict get {n {ndiff ndc psd psc} p {pdiff pdc nsd nsc}} $device] diffusion contact tap tap_contact
    set top [expr {$base + $width}]

    # edges of the row: near is the gate side, far the bus side
    set near [expr {$sign < 0 ? $base : $top}]
    set far  [expr {$sign < 0 ? $top : $base}]
    set gate_low  [expr {$near + $sign * $gate_gap}]
    set gate_high [expr {$gate_low + $sign * 0.17}]
    set gate_mid  [expr {($gate_low + $gate_high) / 2.0}]
    set pin_edge  [expr {$gate_mid + $sign * $pin_size / 2.0}]
    set rail_near [expr {$pin_edge + $sign * $rail_gap}]
    set rail_far  [expr {$rail_near + $sign * $rail_width}]

    # islands: each finger's span of diffusion, joined where they share
    foreach finger $fingers {
        lassign $finger name kind gate left_net right_net left_x right_x
        gh::rect $diffusion [expr {$left_x - $contact_gap}] $base [expr {$right_x + $contact_gap}] $top
        set gate_left [expr {$left_x + $contact_gap}]
        gh::rect poly $gate_left [expr {$far - $sign * 0.13}] [expr {$gate_left + $length}] \
            [expr {$gate_high + $sign * 0.05}]
    }

    # gate contacts: a bar for the switch and for the dummy, a pad for each end dummy
    set halves [expr {$strap_width / 2.0}]
    set pins {}
    foreach kind {switch dummy end} {
        set group [lsearch -all -inline -index 1 $fingers $kind]
        set centres [lmap finger $group {
            gh::on_grid [expr {[lindex $finger 5] + $contact_gap + $length / 2.0}]
        }]
        set bars [expr {$kind eq "end" ? [lmap centre $centres {list $centre}] : [list $centres]}]
        foreach bar $bars {
            set left [expr {[lindex $bar 0] - 0.165}]
            set right [expr {[lindex $bar end] + 0.165}]
            gh::rect poly $left [expr {$gate_low - $sign * 0.05}] $right [expr {$gate_high + $sign * 0.05}]
            gh::rect li $left $gate_low $right $gate_high
            foreach centre $bar {
                gh::rect pc [expr {$centre - 0.085}] $gate_low [expr {$centre + 0.085}] $gate_high
                if {$kind ne "end"} {
                    gh::rect mcon [expr {$centre - 0.085}] $gate_low [expr {$centre + 0.085}] $gate_high
                }
            }
            if {$kind eq "end"} {
                continue
            }

            # metal 1 over the bar and a via up to the pin's pad on metal 2
            set middle [gh::on_grid [expr {($left + $right) / 2.0}]]
            set half_pin [expr {$pin_size / 2.0}]
            gh::rect metal1 [expr {min($left, $middle - $half_pin)}] [expr {$gate_mid - $half_pin}] \
                [expr {max($right, $middle + $half_pin)}] [expr {$gate_mid + $half_pin}]
            gh::block via1 $middle $gate_mid $gh::via1 $gh::via1
            set pin [list [expr {$middle - $half_pin}] [expr {$gate_mid - $half_pin}] \
                [expr {$middle + $half_pin}] [expr {$gate_mid + $half_pin}]]
            gh::rect metal2 {*}$pin
            dict set pins [lindex $group 0 2] $pin
        }
    }

    # source and drain contacts; the switch and dummy regions run on metal 1
    # to their bus, in nearest the row and out beyond it
    set in_low  [expr {$far + $sign * -$in_bus}]
    set in_high [expr {$in_low - $sign * $bus_width}]
    set out_low  [expr {$far + $sign * -$out_bus}]
    set out_high [expr {$out_low - $sign * $bus_width}]
    set outs {}
    foreach region $regions {
        lassign $region net x
        gh::rect $contact [expr {$x - 0.085}] [expr {$base + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
        gh::rect li [expr {$x - 0.085}] [expr {$base - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.02}]
        if {$net ni {in out}} {
            continue
        }
        gh::rect mcon [expr {$x - 0.085}] [expr {$base + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
        set level [expr {$net eq "in" ? $in_low : $out_low}]
        set reach [expr {$net eq "in" ? $in_high : $out_high}]
        gh::rect metal1 [expr {$x - $halves}] $near [expr {$x + $halves}] [expr {$reach - $sign * $strap_reach}]
        set via [expr {($level + $reach) / 2.0}]
        gh::block via1 $x $via $gh::via1 $gh::via1
        if {$net eq "out"} {
            lappend outs $x
        }
    }
    set out_left [expr {[tcl::mathfunc::min {*}$outs] - 0.16}]
    set out_right [expr {[tcl::mathfunc::max {*}$outs] + 0.16}]
    gh::rect metal2 0 $in_low $cell_width $in_high
    gh::rect metal2 $out_left $out_low $out_right $out_high

    # end dummies tied to the taps on local interconnect
    set right_tap [expr {$cell_width - $tap_width}]
    foreach finger [lsearch -all -inline -index 1 $fingers end] {
        lassign $finger name kind gate left_net right_net left_x right_x
        if {$left_x < $cell_width / 2.0} {
            lassign [list $tap_width $left_x $right_x 1] edge close distant toward
        } else {
            lassign [list $right_tap $right_x $left_x -1] edge close distant toward
        }
        gh::rect li $edge [expr {$base - 0.02}] [expr {$close + $toward * 0.085}] [expr {$top + 0.02}]
        gh::rect li [expr {$distant - 0.085}] [expr {$near - $sign * 0.02}] [expr {$distant + 0.085}] $gate_high
        gh::rect li $edge $gate_low [expr {$distant + $toward * 0.085}] $gate_high
    }

    # taps at both ends from the rail to the far edge of the row, and the rail
    foreach {outer inner} [list 0 $tap_width $right_tap $cell_width] {
        gh::rect $tap $outer $rail_far $inner $far
        gh::rect li $outer $rail_far $inner $far
        set middle [expr {($outer + $inner) / 2.0}]
        gh::rect $tap_contact [expr {$middle - 0.085}] [expr {$rail_far - $sign * 0.12}] \
            [expr {$middle + 0.085}] [expr {$far + $sign * 0.12}]
        gh::rect mcon [expr {$middle - 0.085}] [expr {$rail_far - $sign * 0.12}] \
            [expr {$middle + 0.085}] [expr {$far + $sign * 0.12}]
        gh::rect metal1 $outer $rail_far $inner $far
    }
    set rail [list 0 [expr {min($rail_near, $rail_far)}] $cell_width [expr {max($rail_near, $rail_far)}]]
    gh::rect metal1 {*}$rail

    return [dict create pins $pins rail $rail rail_far $rail_far out_span [list $out_left $out_right] \
        in_low [expr {min($in_low, $in_high)}] in_high [expr {max($in_low, $in_high)}] \
        out_low [expr {min($out_low, $out_high)}] out_high [expr {max($out_low, $out_high)}]]
}

# One instance a finger, nfets then pfets, each row from left to right; the
# drain is the hold-node side of a switch finger
proc gh::tgate::switch_netlist {parameters} {
    variable diff_extension
    set length [dict get $parameters l]
    set lines {}
    foreach device {n p} {
        lassign [dict get {
            n {sky130_fd_pr__nfet_01v8 wn vss}
            p {sky130_fd_pr__pfet_01v8 wp vdd}
        } $device] model key body
        set width [dict get $parameters $key]
        lassign [row_fingers $parameters $device] fingers regions
        set shares [dict create]
        foreach region $regions {
            lassign $region net x shared
            dict set shares $x [expr {$shared ? 2.0 : 1.0}]
        }
        foreach finger $fingers {
            lassign $finger name kind gate left_net right_net left_x right_x
            set sides {}
            foreach x [list $left_x $right_x] {
                set share [dict get $shares $x]
                lappend sides [format %.4g [expr {$width * $diff_extension / $share}]] \
                    [format %.4g [expr {2 * ($width + $diff_extension) / $share}]]
            }
            lassign $sides left_area left_perimeter right_area right_perimeter
            if {$left_net eq "in"} {
                lassign [list $right_net $left_net $right_area $left_area $right_perimeter $left_perimeter] \
                    left_net right_net left_area right_area left_perimeter right_perimeter
            }
            lappend lines [format "%-5s %-3s %-12s %-3s %s %s W=%s L=%s ad=%s as=%s pd=%s ps=%s" \
                $name $left_net $gate $right_net $body $model $width $length \
                $left_area $right_area $left_perimeter $right_perimeter]
        }
    }
    return $lines
}

gh::register gh_tgswitch tgate {wn 0.5 wp 1.0 fingers 2 dummies 1 row_gap 4.45}
