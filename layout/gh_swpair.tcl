# ------------------------------------------------------------------------------
# gh_swpair.tcl               interdigitated nMOS switch pair with dummies
# ------------------------------------------------------------------------------

namespace eval gh::swpair {
    # finger geometry, um
    variable diff_extension 0.29
    variable diff_space     0.27
    variable side_space     0.50
    variable contact_gap    0.145
    variable strap_width    0.26
    variable line_width     0.23
    variable line_offset    0.185
    variable line_margin    0.14
    variable contact_clear  0.21
    variable tap_width      0.41
    variable tap_space      0.27

    # heights above the row axis, um; the lower half is the mirror image
    variable gate_contact   0.46
    variable dummy_contact  0.80
    variable hold_bus       1.20
    variable input_bus      3.00
    variable bus_width      0.30
    variable rail           3.60
    variable rail_width     0.30
}

# The one-sided form gh_swsingle is registered with sides 1. gh_swpair leaves
# the key out, so that its netlist header stays as it was.
proc gh::swpair::defaults {} {
    return {finger_w 0.5 finger_l 0.15 fingers 2}
}

proc gh::swpair::sides {parameters} {
    if {[dict exists $parameters sides]} {
        return [dict get $parameters sides]
    }
    return 2
}

proc gh::swpair::cell_name {parameters} {
    return [expr {[sides $parameters] == 1 ? "gh_swsingle" : "gh_swpair"}]
}

proc gh::swpair::check {parameters} {
    set sides [sides $parameters]
    if {![string is integer -strict $sides] || $sides ni {1 2}} {
        gh::fail "gh_swpair: parameter 'sides' = '$sides' must be 1 (gh_swsingle) or 2 (gh_swpair)"
    }
    set cell [cell_name $parameters]
    gh::number $cell $parameters finger_w 0.42
    gh::number $cell $parameters finger_l 0.15
    set fingers [gh::number $cell $parameters fingers 2 1]
    if {$fingers % 2} {
        gh::fail "$cell: fingers = $fingers per side must be even, so that the half-size dummy has whole fingers"
    }
}

proc gh::swpair::ports {parameters} {
    if {[sides $parameters] == 1} {
        return {in out gate gate_dummy vss}
    }
    return {inp inn outp outn gate gate_dummy vss}
}

# Side of a net: side n is drawn below the row axis, and a one-sided row takes
# the levels of side p
proc gh::swpair::side {net} {
    return [expr {$net in {outn inn} ? -1 : 1}]
}

# ---- placement -----------------------------------------------------------------

# Contact centre from the gate centre, and finger pitch, both set by the length
proc gh::swpair::strap_offset {parameters} {
    variable contact_gap
    return [expr {[dict get $parameters finger_l] / 2.0 + $contact_gap}]
}

proc gh::swpair::pitch {parameters} {
    variable diff_extension
    variable diff_space
    return [expr {[dict get $parameters finger_l] + 2 * $diff_extension + $diff_space}]
}

# Distance from the row axis to the centre of the nearest finger on either side
proc gh::swpair::inner {parameters} {
    variable line_offset
    variable line_width
    variable line_margin
    variable strap_width
    return [expr {$line_offset + $line_width / 2.0 + $line_margin + [strap_offset $parameters] + $strap_width / 2.0}]
}

# Fingers from left to right as {name kind x left-net right-net gate-net}.
# The left half reads A B B A ... from the outside in, the right half is its
# mirror, so both switches share one centroid on the symmetry axis (x = 0).
# The gate lines stand on that axis in the one-sided row as well.
proc gh::swpair::fingers {parameters} {
    if {[sides $parameters] == 1} {
        return [single $parameters]
    }
    set pitch [pitch $parameters]
    set count [dict get $parameters fingers]
    set inner [inner $parameters]

    set half {}
    for {set index 0} {$index < $count} {incr index} {
        lappend half [expr {($index % 4 == 0 || $index % 4 == 3) ? "A" : "B"}]
    }
    set outer_count [expr {$count + $count / 2 + 1}]

    set left {}
    set numbers {A 0 B 0}
    foreach kind $half {
        dict incr numbers $kind
        lappend left [list $kind [dict get $numbers $kind]]
    }

    set placed {}
    set position [expr {-$inner - ($outer_count - 1) * $pitch}]
    lappend placed [list XE1 end $position vss vss vss]
    set position [expr {$position + $pitch}]
    for {set index 1} {$index <= $count / 2} {incr index} {
        lappend placed [list XDP$index dummy $position outp outp gate_dummy]
        set position [expr {$position + $pitch}]
    }
    foreach entry $left {
        lassign $entry kind number
        set side [expr {$kind eq "A" ? "p" : "n"}]
        lappend placed [list X$kind$number switch $position out$side in$side gate]
        set position [expr {$position + $pitch}]
    }

    # mirror image, numbering continued
    set mirrored {}
    foreach entry [lreverse $left] {
        lassign $entry kind number
        set side [expr {$kind eq "A" ? "p" : "n"}]
        dict incr numbers $kind
        lappend mirrored [list X$kind[dict get $numbers $kind] switch in$side out$side gate]
    }
    set position $inner
    foreach entry $mirrored {
        lappend placed [linsert $entry 2 $position]
        set position [expr {$position + $pitch}]
    }
    for {set index 1} {$index <= $count / 2} {incr index} {
        lappend placed [list XDN$index dummy $position outn outn gate_dummy]
        set position [expr {$position + $pitch}]
    }
    lappend placed [list XE2 end $position vss vss vss]
    return [spread $placed]
}

# One-sided row: the switch fingers left of the gate lines and the dummy right
# of them, with an end dummy at each end. Each switch finger has its input
# contact on its right, so the strap beside the gate line is an input and no
# hold-node strap runs beside it.
proc gh::swpair::single {parameters} {
    set pitch [pitch $parameters]
    set inner [inner $parameters]
    set count [dict get $parameters fingers]

    set position [expr {-$inner - $count * $pitch}]
    set placed [list [list XE1 end $position vss vss vss]]
    for {set index 1} {$index <= $count} {incr index} {
        set position [expr {$position + $pitch}]
        lappend placed [list XS$index switch $position out in gate]
    }
    set position $inner
    for {set index 1} {$index <= $count / 2} {incr index} {
        lappend placed [list XD$index dummy $position out out gate_dummy]
        set position [expr {$position + $pitch}]
    }
    lappend placed [list XE2 end $position vss vss vss]
    return $placed
}

# Open the gap between neighbouring switch fingers of the two sides by
# side_space, working out from the symmetry axis so that the row stays its
# own mirror image
proc gh::swpair::spread {placed} {
    variable side_space
    set middle [expr {[llength $placed] / 2}]
    set right [lrange $placed $middle end]
    set left  [lreverse [lrange $placed 0 [expr {$middle - 1}]]]
    set result {}
    foreach half [list $left $right] sense {-1 1} {
        set extra 0.0
        set previous ""
        set moved {}
        foreach finger $half {
            lassign $finger name kind x
            set side [expr {$kind eq "switch" ? [string index $name 1] : ""}]
            if {$previous ne "" && $side ne "" && $side ne $previous} {
                set extra [expr {$extra + $side_space}]
            }
            set previous $side
            lappend moved [lreplace $finger 2 2 [expr {$x + $sense * $extra}]]
        }
        lappend result {*}[expr {$sense < 0 ? [lreverse $moved] : $moved}]
    }
    return $result
}

# ---- drawing -------------------------------------------------------------------

proc gh::swpair::draw {parameters} {
    variable diff_extension
    variable strap_width
    variable line_width
    variable line_offset
    variable contact_clear
    variable tap_width
    variable tap_space
    variable gate_contact
    variable dummy_contact
    variable hold_bus
    variable input_bus
    variable rail
    variable rail_width
    set width  [dict get $parameters finger_w]
    set length [dict get $parameters finger_l]
    set placed [fingers $parameters]
    set strap_offset [strap_offset $parameters]
    set pad [expr {max($length / 2.0, 0.165)}]
    set half_w [expr {$width / 2.0}]
    set half_l [expr {$length / 2.0}]
    set half_island [expr {$half_l + $diff_extension}]

    # vertical levels shift with the finger width
    set lift [expr {$half_w - 0.25}]
    set gate_y  [expr {$gate_contact + $lift}]
    set dummy_y [expr {$dummy_contact + $lift}]
    set hold_y  [expr {$hold_bus + $lift}]
    set input_y [expr {$input_bus + $lift}]
    set rail_y  [expr {$rail + $lift}]
    set top     [expr {$rail_y + $rail_width}]

    set first [lindex $placed 0 2]
    set last  [lindex $placed end 2]
    set tap_inner [expr {$first - $half_island - $tap_space}]
    set tap_outer [expr {$tap_inner - $tap_width}]
    set right_inner [expr {$last + $half_island + $tap_space}]
    set right_outer [expr {$right_inner + $tap_width}]

    set contact_top [expr {$half_w - 0.06}]
    set pad_top [expr {$contact_top + 0.08}]

    foreach finger $placed {
        lassign $finger name kind x left_net right_net gate_net

        # island, gate and source/drain contacts
        gh::rect ndiff [expr {$x - $half_island}] -$half_w [expr {$x + $half_island}] $half_w
        set contact_y [expr {$kind eq "dummy" ? $dummy_y : $gate_y}]
        set poly_reach [expr {$contact_y + 0.17 + 0.05}]
        gh::rect poly [expr {$x - $half_l}] -$poly_reach [expr {$x + $half_l}] $poly_reach
        foreach sign {1 -1} {
            set low [expr {$sign * $contact_y}]
            set high [expr {$sign * ($contact_y + 0.17)}]
            gh::rect poly [expr {$x - $pad}] [expr {$low - $sign * 0.05}] [expr {$x + $pad}] [expr {$high + $sign * 0.05}]
            gh::rect pc [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
            gh::rect li [expr {$x - $pad}] $low [expr {$x + $pad}] $high
        }
        foreach sign {-1 1} net [list $left_net $right_net] {
            set centre [expr {$x + $sign * $strap_offset}]
            gh::rect ndc [expr {$centre - 0.085}] -$contact_top [expr {$centre + 0.085}] $contact_top
            gh::rect li [expr {$centre - 0.085}] -$pad_top [expr {$centre + 0.085}] $pad_top
            if {$kind eq "end"} {
                continue
            }
            gh::rect mcon [expr {$centre - 0.085}] -$contact_top [expr {$centre + 0.085}] $contact_top
            strap $net $centre $contact_top $hold_y $input_y
        }
        if {$kind eq "end"} {
            end_ties $x $strap_offset $pad_top $gate_y $tap_inner $tap_outer $right_inner $right_outer
        }
    }

    # gate straps on local interconnect, joined by the poly of every finger;
    # each strap runs past the outer straps of its group, so that every hold-node
    # strap of side p crosses the upper one exactly as side n crosses the lower.
    # In the one-sided row a group stands on one side of the axis, and its
    # strap runs on to its gate line.
    set switches [lsearch -all -inline -index 1 $placed switch]
    set dummies  [lsearch -all -inline -index 1 $placed dummy]
    set overhang [expr {$strap_offset + $strap_width / 2.0 + 0.05}]
    set gate_x  [expr {-$line_offset}]
    set dummy_x $line_offset
    set half_line [expr {$line_width / 2.0}]
    foreach sign {1 -1} {
        foreach {group level line} [list $switches $gate_y $gate_x $dummies $dummy_y $dummy_x] {
            set low [expr {$sign * $level}]
            set high [expr {$sign * ($level + 0.17)}]
            set left  [expr {min([lindex $group 0 2] - $overhang, $line - $half_line)}]
            set right [expr {max([lindex $group end 2] + $overhang, $line + $half_line)}]
            gh::rect li $left $low $right $high
        }
    }

    # gate lines on the symmetry axis, metal 1
    foreach {x level} [list $gate_x $gate_y $dummy_x $dummy_y] {
        set reach [expr {$level + 0.17 + 0.06}]
        gh::rect metal1 [expr {$x - $half_line}] -$reach [expr {$x + $half_line}] $reach
        foreach sign {1 -1} {
            gh::rect mcon [expr {$x - 0.085}] [expr {$sign * $level}] [expr {$x + 0.085}] [expr {$sign * ($level + 0.17)}]
        }
    }

    # hold and input buses, metal 2
    if {[sides $parameters] == 1} {
        single_buses $placed $strap_offset $hold_y $input_y
    } else {
        pair_buses $placed $strap_offset $hold_y $input_y
    }

    # taps at both ends, joined by metal-1 rails above and below
    foreach {outer inner} [list $tap_outer $tap_inner $right_inner $right_outer] {
        gh::rect psd $outer -$top $inner $top
        gh::rect li $outer -$top $inner $top
        set middle [expr {($outer + $inner) / 2.0}]
        gh::rect psc [expr {$middle - 0.085}] [expr {0.12 - $top}] [expr {$middle + 0.085}] [expr {$top - 0.12}]
        gh::rect mcon [expr {$middle - 0.085}] [expr {0.12 - $top}] [expr {$middle + 0.085}] [expr {$top - 0.12}]
        gh::rect metal1 $outer -$top $inner $top
    }
    gh::rect metal1 $tap_outer -$top $right_outer [expr {$rail_width - $top}]
    gh::pin vss metal1 $tap_outer $rail_y $right_outer $top ground

    # labels on the gate lines
    set reach [expr {$gate_y + 0.17 + 0.06}]
    gh::pin gate metal1 [expr {$gate_x - $half_line}] -$reach [expr {$gate_x + $half_line}] $reach
    set reach [expr {$dummy_y + 0.17 + 0.06}]
    gh::pin gate_dummy metal1 [expr {$dummy_x - $half_line}] -$reach [expr {$dummy_x + $half_line}] $reach
}

# Hold and input buses of the pair: outp and inn above, outn and inp below.
# Each input leaves the row on the far side from its own hold bus, so the
# open switch couples it more into the other hold node than into its own,
# and the input bus stands 1.5 um off the hold bus beside it to keep that
# cross coupling near the direct one. Each bus spans the straps of both
# sides, so the upper and lower pairs are mirror images.
proc gh::swpair::pair_buses {placed strap_offset hold_y input_y} {
    variable bus_width
    set reaches {}
    foreach finger $placed {
        lassign $finger name kind x left_net right_net
        foreach net [list $left_net $right_net] sign {-1 1} {
            set kind [string range $net 0 end-1]
            set far [expr {abs($x + $sign * $strap_offset) + 0.16}]
            if {![dict exists $reaches $kind] || [dict get $reaches $kind] < $far} {
                dict set reaches $kind $far
            }
        }
    }
    foreach side {p n} sign {1 -1} {
        foreach {net level} [list out$side $hold_y in$side [expr {-$input_y}]] {
            set reach [dict get $reaches [string range $net 0 end-1]]
            set low [expr {$sign * $level}]
            set high [expr {$sign * ($level + ($level < 0 ? -$bus_width : $bus_width))}]
            gh::pin $net metal2 -$reach $low $reach $high
        }
    }
}

# Buses of the one-sided row at the levels of side p, out above and in below,
# each spanning its own straps only
proc gh::swpair::single_buses {placed strap_offset hold_y input_y} {
    variable bus_width
    set spans {}
    foreach finger $placed {
        lassign $finger name kind x left_net right_net
        foreach net [list $left_net $right_net] sign {-1 1} {
            set centre [expr {$x + $sign * $strap_offset}]
            dict lappend spans $net [expr {$centre - 0.16}] [expr {$centre + 0.16}]
        }
    }
    foreach {net low high} [list out $hold_y [expr {$hold_y + $bus_width}] \
            in [expr {-$input_y - $bus_width}] [expr {-$input_y}]] {
        set edges [dict get $spans $net]
        gh::pin $net metal2 [tcl::mathfunc::min {*}$edges] $low [tcl::mathfunc::max {*}$edges] $high
    }
}

# Metal-1 strap from a contact to its bus, with via 1 at the bus; a hold node
# goes to its own side of the row and an input to the other
proc gh::swpair::strap {net centre contact_top hold_y input_y} {
    variable strap_width
    set half [expr {$strap_width / 2.0}]
    set sign [side $net]
    set level $hold_y
    if {[string match in* $net]} {
        set sign [expr {-$sign}]
        set level $input_y
    }
    set via_low  [expr {$level + 0.02}]
    set via_high [expr {$level + 0.28}]
    set reach [expr {$via_high + 0.03}]
    set start [expr {$contact_top + 0.06}]
    gh::rect metal1 [expr {$centre - $half}] [expr {-$sign * $start}] [expr {$centre + $half}] [expr {$sign * $reach}]
    gh::rect via1 [expr {$centre - 0.13}] [expr {$sign * $via_low}] [expr {$centre + 0.13}] [expr {$sign * $via_high}]
}

# Local interconnect tying an end dummy's gate, source and drain to its tap
proc gh::swpair::end_ties {x strap_offset pad_top gate_y tap_inner tap_outer right_inner right_outer} {
    set towards_tap [expr {$x < 0 ? -1 : 1}]
    set tap_edge [expr {$x < 0 ? $tap_inner : $right_inner}]
    set near [expr {$x + $towards_tap * $strap_offset}]
    set far  [expr {$x - $towards_tap * $strap_offset}]
    gh::rect li $tap_edge -$pad_top [expr {$near - $towards_tap * 0.085}] $pad_top
    foreach sign {1 -1} {
        gh::rect li [expr {$far - 0.085}] [expr {$sign * $pad_top}] [expr {$far + 0.085}] [expr {$sign * ($gate_y + 0.17)}]
        gh::rect li $tap_edge [expr {$sign * $gate_y}] [expr {$far + $towards_tap * -0.085}] [expr {$sign * ($gate_y + 0.17)}]
    }
}

# ---- netlist -------------------------------------------------------------------

proc gh::swpair::netlist {parameters} {
    variable diff_extension
    set width  [dict get $parameters finger_w]
    set length [dict get $parameters finger_l]
    set area [format %.4g [expr {$width * $diff_extension}]]
    set perimeter [format %.4g [expr {2 * ($width + $diff_extension)}]]
    set lines {}
    foreach finger [fingers $parameters] {
        lassign $finger name kind x left_net right_net gate_net
        set drain $left_net
        set source $right_net
        if {$kind eq "switch" && [string match in* $left_net]} {
            lassign [list $right_net $left_net] drain source
        }
        lappend lines [format "%-5s %-5s %-10s %-5s vss sky130_fd_pr__nfet_01v8 W=%s L=%s ad=%s as=%s pd=%s ps=%s" \
            $name $drain $gate_net $source $width $length $area $area $perimeter $perimeter]
    }
    return $lines
}

gh::register gh_swsingle swpair {sides 1}
