# ------------------------------------------------------------------------------
# gh_mirror.tcl               current mirror row with end dummies
# ------------------------------------------------------------------------------

namespace eval gh::mirror {
    # finger geometry, um
    variable diff_extension 0.29
    variable diff_space     0.27
    variable contact_gap    0.145
    variable endcap         0.13
    variable strap_width    0.26
    variable tap_width      0.41
    variable tap_space      0.27
    variable well_margin    0.18

    # levels from the diffusion edges, um
    variable gate_gap       0.25
    variable rail_gap       0.35
    variable rail_width     0.50
    variable bus_gap        0.50
    variable bus_pitch      0.60
    variable bus_width      0.30

    # layers and nets of each device
    variable devices {
        pfet {
            diff pdiff contact pdc tap nsd tap_contact nsc well nwell
            rail vdd use power model sky130_fd_pr__pfet_01v8
        }
        nfet {
            diff ndiff contact ndc tap psd tap_contact psc well {}
            rail vss use ground model sky130_fd_pr__nfet_01v8
        }
    }
}

# The current-source form gh_psource is registered with source 1: outputs
# only, their gates on a bias that another cell's diode sets. The mirrors
# leave the key out, so that their netlist headers stay as they were.
proc gh::mirror::defaults {} {
    return {device pfet finger_w 0.5 finger_l 1.0 diode_fingers 2 outputs 1 output_fingers 2}
}

# ---- parameters ----------------------------------------------------------------

proc gh::mirror::is_source {parameters} {
    return [expr {[dict exists $parameters source] && [dict get $parameters source] == 1}]
}

proc gh::mirror::cell_name {parameters} {
    set names [expr {[is_source $parameters] ? {pfet gh_psource nfet gh_nsource} : {pfet gh_pmirror nfet gh_nmirror}}]
    return [dict get $names [dict get $parameters device]]
}

# Least finger length of a source: the gate's own strap up to the bias bus
# runs over the middle of a finger, clear of the straps of its contacts
proc gh::mirror::least_source_length {} {
    variable contact_gap
    variable strap_width
    set room [expr {$strap_width + 0.14}]
    return [expr {ceil(2 * ($room - $contact_gap) / $gh::grid) * $gh::grid}]
}

proc gh::mirror::check {parameters} {
    variable devices
    set device [dict get $parameters device]
    if {![dict exists $devices $device]} {
        gh::fail "gh_mirror: parameter 'device' = '$device' must be one of [dict keys $devices]"
    }
    if {[dict exists $parameters source] && [dict get $parameters source] ni {0 1}} {
        gh::fail "gh_mirror: parameter 'source' = '[dict get $parameters source]' must be 1 (a current source) or 0"
    }
    set cell [cell_name $parameters]
    gh::number $cell $parameters finger_w 0.42
    gh::number $cell $parameters output_fingers 1 1
    if {![is_source $parameters]} {
        gh::number $cell $parameters finger_l 0.15
        gh::number $cell $parameters diode_fingers 1 1
        gh::number $cell $parameters outputs 0 1
        return
    }
    gh::number $cell $parameters finger_l [format %.3f [least_source_length]]
    gh::number $cell $parameters outputs 1 1
    if {[gh::number $cell $parameters diode_fingers 0 1] != 0} {
        gh::fail "$cell: parameter 'diode_fingers' = [dict get $parameters diode_fingers] must be 0, since a source has no diode"
    }
}

proc gh::mirror::layers {parameters} {
    variable devices
    return [dict get $devices [dict get $parameters device]]
}

proc gh::mirror::ports {parameters} {
    set ports {bias}
    for {set output 1} {$output <= [dict get $parameters outputs]} {incr output} {
        lappend ports out$output
    }
    lappend ports [dict get [layers $parameters] rail]
    return $ports
}

# ---- placement -----------------------------------------------------------------

# Order of the active fingers, D for the diode and K for output K. Half of each
# device's fingers go left in turn, the mirror image goes right, and an odd
# finger of each device stays in the middle, the diode's in the middle of them.
proc gh::mirror::sequence {parameters} {
    set counts [dict create D [dict get $parameters diode_fingers]]
    for {set output 1} {$output <= [dict get $parameters outputs]} {incr output} {
        dict set counts $output [dict get $parameters output_fingers]
    }

    set remaining [dict map {key count} $counts {expr {$count / 2}}]
    set left {}
    while {[tcl::mathfunc::max {*}[dict values $remaining]] > 0} {
        dict for {key count} $remaining {
            if {$count > 0} {
                lappend left $key
                dict incr remaining $key -1
            }
        }
    }

    set middle {}
    dict for {key count} $counts {
        if {$key ne "D" && $count % 2} {
            lappend middle $key
        }
    }
    if {[dict get $counts D] % 2} {
        set middle [linsert $middle [expr {[llength $middle] / 2}] D]
    }
    return [list $left $middle [lreverse $left]]
}

proc gh::mirror::pitch {parameters} {
    variable diff_extension
    variable diff_space
    return [expr {[dict get $parameters finger_l] + 2 * $diff_extension + $diff_space}]
}

# Fingers from left to right as {name kind x left-net right-net gate-net}, x
# being the left edge of the gate. Sources face the left end up to the middle
# fingers and the right end after them, so the two halves are mirror images.
proc gh::mirror::fingers {parameters} {
    variable diff_extension
    variable tap_width
    variable tap_space
    set rail [dict get [layers $parameters] rail]
    set pitch [pitch $parameters]
    lassign [sequence $parameters] left middle right

    set position [expr {$tap_width + $tap_space + $diff_extension}]
    set placed [list [list XE1 end $position $rail $rail $rail]]
    set numbers {}
    foreach keys [list $left $middle $right] facing {left left right} {
        foreach key $keys {
            set position [expr {$position + $pitch}]
            dict incr numbers $key
            if {$key eq "D"} {
                set name XD[dict get $numbers $key]
                set kind diode
                set drain bias
            } else {
                set name XO${key}_[dict get $numbers $key]
                set kind output
                set drain out$key
            }
            set nets [expr {$facing eq "left" ? [list $rail $drain] : [list $drain $rail]}]
            lappend placed [list $name $kind $position {*}$nets bias]
        }
    }
    set position [expr {$position + $pitch}]
    lappend placed [list XE2 end $position $rail $rail $rail]
    return $placed
}

# Offset of the gate centre from its left edge, rounded down to the grid
proc gh::mirror::centre_offset {length} {
    return [expr {[gh::internal $length] / 2 * $gh::grid}]
}

# ---- drawing -------------------------------------------------------------------

proc gh::mirror::draw {parameters} {
    variable diff_extension
    variable contact_gap
    variable endcap
    variable strap_width
    variable tap_width
    variable tap_space
    variable well_margin
    variable gate_gap
    variable rail_gap
    variable rail_width
    variable bus_gap
    variable bus_pitch
    variable bus_width
    set layers [layers $parameters]
    set rail   [dict get $layers rail]
    set width  [dict get $parameters finger_w]
    set length [dict get $parameters finger_l]
    set placed [fingers $parameters]

    # levels; the diffusion spans 0 to finger_w
    set pad_top    [expr {$width + 0.02}]
    set gate_y     [expr {$width + $gate_gap}]
    set gate_top   [expr {$gate_y + 0.17}]
    set rail_top   [expr {-$rail_gap}]
    set rail_y     [expr {$rail_top - $rail_width}]
    set bus_y      [expr {$gate_top + $bus_gap}]
    set half_strap [expr {$strap_width / 2.0}]

    set tap_inner   $tap_width
    set right_inner [expr {[lindex $placed end 2] + $length + $diff_extension + $tap_space}]
    set right_outer [expr {$right_inner + $tap_width}]

    # bus level of each drain net
    set levels [dict create bias $bus_y]
    for {set output 1} {$output <= [dict get $parameters outputs]} {incr output} {
        dict set levels out$output [expr {$bus_y + $output * $bus_pitch}]
    }

    foreach finger $placed {
        lassign $finger name kind x left_net right_net
        set right_edge [expr {$x + $length}]
        set centre [expr {$x + [centre_offset $length]}]

        # island and gate with its contact above the row
        gh::rect [dict get $layers diff] [expr {$x - $diff_extension}] 0 [expr {$right_edge + $diff_extension}] $width
        gh::rect poly $x -$endcap $right_edge [expr {$gate_top + 0.05}]
        set pad_left  [expr {min($x, $centre - 0.165)}]
        set pad_right [expr {max($right_edge, $centre + 0.165)}]
        gh::rect poly $pad_left [expr {$gate_y - 0.05}] $pad_right [expr {$gate_top + 0.05}]
        gh::rect pc [expr {$centre - 0.085}] $gate_y [expr {$centre + 0.085}] $gate_top
        gh::rect li $pad_left $gate_y $pad_right $gate_top

        # source and drain contacts; sources run down to the rail, drains up to their bus
        set contacts [list [expr {$x - $contact_gap}] [expr {$right_edge + $contact_gap}]]
        foreach contact $contacts net [list $left_net $right_net] {
            gh::rect [dict get $layers contact] [expr {$contact - 0.085}] 0.06 [expr {$contact + 0.085}] [expr {$width - 0.06}]
            gh::rect li [expr {$contact - 0.085}] -0.02 [expr {$contact + 0.085}] $pad_top
            if {$kind eq "end"} {
                continue
            }
            gh::rect mcon [expr {$contact - 0.085}] 0.06 [expr {$contact + 0.085}] [expr {$width - 0.06}]
            if {$net eq $rail} {
                gh::rect metal1 [expr {$contact - $half_strap}] $rail_top [expr {$contact + $half_strap}] $width
                continue
            }
            set level [dict get $levels $net]
            gh::rect metal1 [expr {$contact - $half_strap}] 0 [expr {$contact + $half_strap}] [expr {$level + 0.31}]
            gh::rect via1 [expr {$contact - 0.13}] [expr {$level + 0.02}] [expr {$contact + 0.13}] [expr {$level + 0.28}]

            # the diode's drain meets the gate strap on local interconnect
            if {$kind eq "diode"} {
                gh::rect li [expr {$contact - 0.085}] $pad_top [expr {$contact + 0.085}] $gate_top
            }
        }
        if {$name eq "XE1"} {
            end_ties left $contacts $pad_top $gate_y $gate_top $tap_inner
        } elseif {$name eq "XE2"} {
            end_ties right $contacts $pad_top $gate_y $gate_top $right_inner
        }
    }

    # gate strap over every active finger
    set first [expr {[lindex $placed 1 2] - $contact_gap - 0.18}]
    set last  [expr {[lindex $placed end-1 2] + $length + $contact_gap + 0.18}]
    gh::rect li $first $gate_y $last $gate_top

    # A source has no diode to join its gates to the bias bus, so a strap
    # rises from the middle of its first output finger.
    if {[is_source $parameters]} {
        set centre [expr {[lindex $placed 1 2] + [centre_offset $length]}]
        set level [dict get $levels bias]
        gh::rect mcon [expr {$centre - 0.085}] $gate_y [expr {$centre + 0.085}] $gate_top
        gh::rect metal1 [expr {$centre - $half_strap}] [expr {$gate_y - 0.06}] [expr {$centre + $half_strap}] [expr {$level + 0.31}]
        gh::rect via1 [expr {$centre - 0.13}] [expr {$level + 0.02}] [expr {$centre + 0.13}] [expr {$level + 0.28}]
    }

    # taps at both ends, joined by the rail below the row
    foreach {outer inner} [list 0 $tap_inner $right_inner $right_outer] {
        set middle [expr {($outer + $inner) / 2.0}]
        gh::rect [dict get $layers tap] $outer $rail_y $inner $gate_top
        gh::rect li $outer $rail_y $inner $gate_top
        gh::rect [dict get $layers tap_contact] [expr {$middle - 0.085}] [expr {$rail_y + 0.12}] \
            [expr {$middle + 0.085}] [expr {$gate_top - 0.12}]
        gh::rect mcon [expr {$middle - 0.085}] [expr {$rail_y + 0.12}] [expr {$middle + 0.085}] [expr {$gate_top - 0.12}]
        gh::rect metal1 $outer $rail_y $inner $gate_top
    }
    if {[dict get $layers well] ne ""} {
        gh::rect [dict get $layers well] -$well_margin [expr {$rail_y - $well_margin}] \
            [expr {$right_outer + $well_margin}] [expr {$gate_top + $well_margin}]
    }

    # buses across the whole cell, bias lowest, then the rail
    dict for {net level} $levels {
        gh::pin $net metal2 0 $level $right_outer [expr {$level + $bus_width}]
    }
    gh::pin $rail metal1 0 $rail_y $right_outer $rail_top [dict get $layers use]
}

# Local interconnect tying an end dummy's gate, source and drain to its tap
proc gh::mirror::end_ties {side contacts pad_top gate_y gate_top tap_edge} {
    if {$side eq "left"} {
        lassign $contacts near far
        gh::rect li $tap_edge -0.02 [expr {$near + 0.085}] $pad_top
        gh::rect li $tap_edge $gate_y [expr {$far + 0.085}] $gate_top
    } else {
        lassign $contacts far near
        gh::rect li [expr {$near - 0.085}] -0.02 $tap_edge $pad_top
        gh::rect li [expr {$far - 0.085}] $gate_y $tap_edge $gate_top
    }
    gh::rect li [expr {$far - 0.085}] $pad_top [expr {$far + 0.085}] $gate_top
}

# ---- netlist -------------------------------------------------------------------

proc gh::mirror::netlist {parameters} {
    variable diff_extension
    set layers [layers $parameters]
    set rail   [dict get $layers rail]
    set width  [dict get $parameters finger_w]
    set length [dict get $parameters finger_l]
    set area [format %.4g [expr {$width * $diff_extension}]]
    set perimeter [format %.4g [expr {2 * ($width + $diff_extension)}]]
    set lines {}
    foreach finger [fingers $parameters] {
        lassign $finger name kind x left_net right_net gate_net
        set drain [expr {$left_net eq $rail ? $right_net : $left_net}]
        lappend lines [format "%-7s %-5s %-5s %-5s %s %s W=%s L=%s ad=%s as=%s pd=%s ps=%s" \
            $name $drain $gate_net $rail $rail [dict get $layers model] \
            $width $length $area $area $perimeter $perimeter]
    }
    return $lines
}

gh::register gh_pmirror mirror {device pfet outputs 1}
gh::register gh_nmirror mirror {device nfet outputs 0 diode_fingers 3}

# gh_psource feeds the sink diode of gh_clkdrvb twice ibias, so that the two
# starve fingers of gh_invb pull down as hard as gh_inv's four.
gh::register gh_psource mirror {device pfet source 1 diode_fingers 0 outputs 1 output_fingers 4}
