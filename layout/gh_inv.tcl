# ------------------------------------------------------------------------------
# gh_inv.tcl                  inverter and current-starved inverter stage
# ------------------------------------------------------------------------------

namespace eval gh::inv {
    # diffusion regions along the rows, um
    variable end_region     0.29
    variable shared_region  0.29
    variable step_region    0.33
    variable plain_region   0.21
    variable step_overhang  0.25
    variable island_space   0.27
    variable contact_inset  0.06

    # heights from the top edge of the nfet row, um; the pfet row starts at band
    variable band           1.42
    variable nbias_row      0.20
    variable mid_row        0.60
    variable pbias_row      1.00
    variable contact        0.17
    variable strap_width    0.23
    variable tail_gap       0.19
    variable tap_space      0.27
    variable tap_width      0.41
    variable well_margin    0.18
}

# The inverting form gh_invb is registered with inverters 2, a second fixed
# inverter ahead of the first. gh_inv leaves the key out, so that its netlist
# header stays as it was.
proc gh::inv::defaults {} {
    return {wn 0.42 wp 0.84 l 0.15 bias_w 0.5 bias_l 1.0 bias_fingers 4}
}

proc gh::inv::inverters {parameters} {
    if {[dict exists $parameters inverters]} {
        return [dict get $parameters inverters]
    }
    return 1
}

proc gh::inv::cell_name {parameters} {
    return [expr {[inverters $parameters] == 2 ? "gh_invb" : "gh_inv"}]
}

proc gh::inv::check {parameters} {
    set inverters [inverters $parameters]
    if {![string is integer -strict $inverters] || $inverters ni {1 2}} {
        gh::fail "gh_inv: parameter 'inverters' = '$inverters' must be 1 (gh_inv) or 2 (gh_invb)"
    }
    set cell [cell_name $parameters]
    gh::number $cell $parameters wn 0.42
    gh::number $cell $parameters wp 0.42
    gh::number $cell $parameters l 0.15
    gh::number $cell $parameters bias_w 0.42
    gh::number $cell $parameters bias_l 0.15
    gh::number $cell $parameters bias_fingers 1 1
}

proc gh::inv::ports {parameters} {
    return {in out pbias nbias vdd vss}
}

# ---- placement -----------------------------------------------------------------

# Items from left to right, shared by both rows:
#   region {left right pnet nnet contacted}
#   gate   {left length kind pwidth nwidth}
# The fixed inverter is one island; the starved inverter is a second island in
# which the starve fingers alternate tail and out regions, ending in the tail
# region that the switch shares. The switch sits at the rail, so the tail is
# pulled to the rail when an edge starts and draws no charge from out. The
# inverting form puts one more fixed inverter, driving the net front, in an
# island of its own ahead of the others.
proc gh::inv::plan {parameters} {
    variable end_region
    variable shared_region
    variable step_region
    variable plain_region
    variable island_space
    dict with parameters {}

    set items {}
    set x 0.0
    if {[inverters $parameters] == 2} {
        lappend items [list region $x [set x [expr {$x + $end_region}]] vdd vss 1]
        lappend items [list gate $x $l front $wp $wn]
        set x [expr {$x + $l}]
        lappend items [list region $x [set x [expr {$x + $end_region}]] front front 1]
        set x [expr {$x + $island_space}]
    }
    lappend items [list region $x [set x [expr {$x + $end_region}]] vdd vss 1]
    lappend items [list gate $x $l inverter $wp $wn]
    set x [expr {$x + $l}]
    lappend items [list region $x [set x [expr {$x + $end_region}]] mid mid 1]
    set x [expr {$x + $island_space}]

    for {set index 0} {$index < $bias_fingers} {incr index} {
        set tail [expr {($bias_fingers - $index) % 2 == 0}]
        set pnet [expr {$tail ? "ptail" : "out"}]
        set nnet [expr {$tail ? "ntail" : "out"}]
        set width [expr {$index == 0 ? $end_region : $shared_region}]
        lappend items [list region $x [set x [expr {$x + $width}]] $pnet $nnet 1]
        lappend items [list gate $x $bias_l starve $bias_w $bias_w]
        set x [expr {$x + $bias_l}]
    }

    # The tail region needs a contact only when other tail regions join it
    set contacted [expr {$bias_fingers > 1}]
    set stepped [expr {$wp != $bias_w || $wn != $bias_w}]
    set width [expr {$stepped ? $step_region : ($contacted ? $shared_region : $plain_region)}]
    lappend items [list region $x [set x [expr {$x + $width}]] ptail ntail $contacted]
    lappend items [list gate $x $l switch $wp $wn]
    set x [expr {$x + $l}]
    lappend items [list region $x [expr {$x + $end_region}] vdd vss 1]
    return $items
}

# Row geometry: base height, direction away from the band, diffusion layers
proc gh::inv::row {side} {
    variable band
    if {$side eq "p"} {
        return [list $band 1 pdiff pdc]
    }
    return [list 0.0 -1 ndiff ndc]
}

proc gh::inv::gate_width {gate side} {
    return [lindex $gate [expr {$side eq "p" ? 4 : 5}]]
}

# Heights of the tail strap, tap and cell edges
proc gh::inv::levels {parameters} {
    variable band
    variable contact
    variable tail_gap
    variable tap_space
    variable tap_width
    variable well_margin
    dict with parameters {}
    set tail [expr {$bias_w + $tail_gap}]
    set tap_p [expr {max(max($wp, $bias_w) + $tap_space, $tail + 2 * $contact)}]
    set tap_n [expr {max(max($wn, $bias_w) + $tap_space, $tail + 2 * $contact)}]
    return [dict create tail $tail \
        tap_low_p [expr {$band + $tap_p}] top [expr {$band + $tap_p + $tap_width}] \
        well_top [expr {$band + $tap_p + $tap_width + $well_margin}] \
        tap_high_n [expr {-$tap_n}] bottom [expr {-$tap_n - $tap_width}]]
}

# ---- drawing -------------------------------------------------------------------

proc gh::inv::draw {parameters} {
    variable band
    variable well_margin
    variable contact
    variable strap_width
    variable nbias_row
    variable mid_row
    variable pbias_row
    dict with parameters {}
    set items [plan $parameters]
    set levels [levels $parameters]
    set left  [expr {-$well_margin}]
    set right [expr {[lindex $items end 2] + $well_margin}]
    set half_strap [expr {$strap_width / 2.0}]

    # diffusion, gates and contacts of both rows
    set straps {}
    foreach side {p n} {
        dict set straps $side [diffusion $parameters $items $side $levels]
    }
    gates $parameters $items

    # vertical metal-1 straps of mid and front, joining the two rows
    set nodes [expr {[inverters $parameters] == 2 ? {mid front} : {mid}}]
    foreach node $nodes {
        set contact_p [lindex [dict get $straps p $node] 0]
        set x [dict get $contact_p x]
        set low [expr {-[dict get [lindex [dict get $straps n $node] 0] height]}]
        set high [expr {$band + [dict get $contact_p height]}]
        gh::rect metal1 [expr {$x - $half_strap}] $low [expr {$x + $half_strap}] $high
        dict set node_x $node $x
    }
    set mid_x [dict get $node_x mid]

    # out on metal 2, over the bias bars: a column on each pair of out
    # contacts and a bar across the band joining the columns
    set columns {}
    foreach p_contact [dict get $straps p out] n_contact [dict get $straps n out] {
        set x [dict get $p_contact x]
        set n_height [dict get $n_contact height]
        set p_height [dict get $p_contact height]
        foreach y [list [expr {-$n_height / 2.0}] [expr {$band + $p_height / 2.0}]] height [list $n_height $p_height] {
            gh::rect metal1 [expr {$x - $half_strap}] [expr {$y - $height / 2.0}] [expr {$x + $half_strap}] [expr {$y + $height / 2.0}]
            gh::via1 $x $y
        }
        set out_low [expr {-$n_height / 2.0 - $gh::pad / 2.0}]
        set out_high [expr {$band + $p_height / 2.0 + $gh::pad / 2.0}]
        gh::vertical metal2 $x $out_low $out_high
        lappend columns $x
    }
    gh::horizontal metal2 [expr {$band / 2.0}] [tcl::mathfunc::min {*}$columns] [tcl::mathfunc::max {*}$columns]
    set out_x [lindex $columns end]
    set out_height [dict get [lindex [dict get $straps p out] end] height]

    # starve gates joined by a poly bar under each row's fingers
    set starves [lsearch -all -inline -index 3 $items starve]
    set bar_left  [expr {[lindex $starves 0 1] - 0.2}]
    set bar_right [expr {[lindex $starves end 1] + $bias_l}]
    foreach row [list $pbias_row $nbias_row] net {pbias nbias} {
        set high [expr {$row + $contact}]
        gh::rect poly $bar_left [expr {$row - 0.05}] $bar_right [expr {$high + 0.05}]
        gh::rect pc [expr {$bar_left + 0.08}] $row [expr {$bar_right - 0.08}] $high
        gh::rect li $bar_left $row $bar_right $high
        gh::rect mcon [expr {$bar_left + 0.08}] $row [expr {$bar_right - 0.08}] $high
        dict set pins $net [list $bar_left [expr {$row - 0.06}] $bar_right [expr {$high + 0.06}]]
    }

    # input contact left of each fixed inverter's gate: the first one's pin
    # runs out to the cell edge, and a second one takes front from its strap
    set high [expr {$mid_row + $contact}]
    foreach kind {front inverter} {
        set gate [lsearch -inline -index 3 $items $kind]
        if {$gate eq ""} {
            continue
        }
        set gate_left [lindex $gate 1]
        gh::rect poly [expr {$gate_left - 0.33}] [expr {$mid_row - 0.05}] $gate_left [expr {$high + 0.05}]
        gh::rect pc [expr {$gate_left - 0.25}] $mid_row [expr {$gate_left - 0.08}] $high
        gh::rect li [expr {$gate_left - 0.33}] $mid_row $gate_left $high
        if {$kind eq "inverter" && [dict exists $node_x front]} {
            set front_x [dict get $node_x front]
            gh::rect li [expr {$front_x - 0.085}] $mid_row $gate_left $high
            gh::rect mcon [expr {$front_x - 0.085}] $mid_row [expr {$front_x + 0.085}] $high
            continue
        }
        gh::rect mcon [expr {$gate_left - 0.25}] $mid_row [expr {$gate_left - 0.08}] $high
        dict set pins in [list $left [expr {$mid_row - 0.06}] [expr {$gate_left - 0.05}] [expr {$high + 0.06}]]
    }

    # mid from its strap to the switch gate, local interconnect under the band
    set switch [lsearch -inline -index 3 $items switch]
    set gate_left [lindex $switch 1]
    set pad_right [expr {$gate_left + max(0.33, $l)}]
    gh::rect poly $gate_left [expr {$mid_row - 0.05}] $pad_right [expr {$high + 0.05}]
    gh::rect pc [expr {$gate_left + 0.08}] $mid_row [expr {$gate_left + 0.25}] $high
    gh::rect li [expr {$mid_x - 0.085}] $mid_row $pad_right $high
    gh::rect mcon [expr {$mid_x - 0.085}] $mid_row [expr {$mid_x + 0.085}] $high

    # n-well over the pfet row with its n+ tap, p+ tap under the nfet row
    set top [dict get $levels top]
    set tap_low [dict get $levels tap_low_p]
    set bottom [dict get $levels bottom]
    set tap_high [dict get $levels tap_high_n]
    gh::rect nwell $left [expr {$band - $well_margin}] $right [dict get $levels well_top]
    set tap_left  [expr {$left + $well_margin}]
    set tap_right [expr {$right - $well_margin}]
    foreach {tap tap_contact low high} [list nsd nsc $tap_low $top psd psc $bottom $tap_high] {
        gh::rect $tap $tap_left $low $tap_right $high
        gh::rect li $tap_left $low $tap_right $high
        gh::rect $tap_contact [expr {$tap_left + 0.12}] [expr {$low + 0.12}] [expr {$tap_right - 0.12}] [expr {$high - 0.12}]
        gh::rect mcon [expr {$tap_left + 0.12}] [expr {$low + 0.12}] [expr {$tap_right - 0.12}] [expr {$high - 0.12}]
    }

    # ports in the order of the subcircuit
    gh::pin in metal1 {*}[dict get $pins in]
    # The pin is a stub of pad width above the last column's via, on metal 1
    # and metal 2, so that its label lies on plain metal 1 and a block's via
    # on it stays clear of the bias bars and leaves no notch.
    set via_y [expr {$band + $out_height / 2.0}]
    set stub [expr {$via_y + $gh::pad / 2.0}]
    set half_pad [expr {$gh::pad / 2.0}]
    gh::rect metal1 [expr {$out_x - $half_pad}] $via_y [expr {$out_x + $half_pad}] $stub
    gh::rect metal2 [expr {$out_x - $half_pad}] $via_y [expr {$out_x + $half_pad}] [expr {$stub + 0.5}]
    gh::pin out metal1 [expr {$out_x - $half_pad}] $stub [expr {$out_x + $half_pad}] [expr {$stub + 0.5}]
    gh::pin pbias metal1 {*}[dict get $pins pbias]
    gh::pin nbias metal1 {*}[dict get $pins nbias]
    gh::pin vdd metal1 $left $tap_low $right $top power
    gh::pin vss metal1 $left $bottom $right $tap_high ground
}

# Diffusion, contacts and rail straps of one row; returns {net {{x height} ...}}
# of the contacts that the mid and out straps join
proc gh::inv::diffusion {parameters items side levels} {
    variable step_overhang
    variable contact_inset
    variable strap_width
    variable contact
    lassign [row $side] base sign diff diff_contact
    set bias_w [dict get $parameters bias_w]
    set tail_low [dict get $levels tail]
    set tail_high [expr {$tail_low + $contact}]
    set rail_edge [expr {$side eq "p" ? [dict get $levels tap_low_p] : [dict get $levels tap_high_n]}]
    set half_strap [expr {$strap_width / 2.0}]
    set found {}

    # Each gate's diffusion runs to its neighbours; a wider gate stops at the
    # least overhang, so a narrower neighbour keeps its poly off the step
    set count [llength $items]
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        if {[lindex $item 0] ne "gate"} {
            continue
        }
        set width [gate_width $item $side]
        set left_region  [lindex $items [expr {$index - 1}]]
        set right_region [lindex $items [expr {$index + 1}]]
        set extents {}
        foreach region [list $left_region $right_region] step {-2 2} {
            set neighbour [lindex $items [expr {$index + $step}]]
            set reach [expr {[lindex $region 2] - [lindex $region 1]}]
            if {[lindex $neighbour 0] eq "gate" && [gate_width $neighbour $side] < $width} {
                set reach $step_overhang
            }
            lappend extents $reach
        }
        lassign $extents reach_left reach_right
        set gate_left [lindex $item 1]
        set gate_right [expr {$gate_left + [lindex $item 2]}]
        gh::rect $diff [expr {$gate_left - $reach_left}] $base \
            [expr {$gate_right + $reach_right}] [expr {$base + $sign * $width}]
    }

    # contacts, held inside the narrower of the two neighbouring gates
    set tails {}
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        if {[lindex $item 0] ne "region" || ![lindex $item 5]} {
            continue
        }
        lassign $item kind region_left region_right pnet nnet
        set net [expr {$side eq "p" ? $pnet : $nnet}]
        set heights {}
        foreach step {-1 1} {
            set neighbour [lindex $items [expr {$index + $step}]]
            if {[lindex $neighbour 0] eq "gate"} {
                lappend heights [gate_width $neighbour $side]
            }
        }
        set height [tcl::mathfunc::min {*}$heights]
        set x_low [expr {$region_left + $contact_inset}]
        set x_high [expr {$x_low + $contact}]
        set x [expr {$x_low + $contact / 2.0}]
        set y_low [expr {$base + $sign * $contact_inset}]
        set y_high [expr {$base + $sign * ($height - $contact_inset)}]
        gh::rect $diff_contact $x_low $y_low $x_high $y_high
        set pad_high [expr {$base + $sign * ($height - $contact_inset + 0.08)}]
        if {[string match *tail $net]} {
            set pad_high [expr {$base + $sign * $tail_high}]
            lappend tails $x_low $x_high
        }
        gh::rect li $x_low [expr {$base - $sign * 0.02}] $x_high $pad_high
        if {[string match *tail $net]} {
            continue
        }
        gh::rect mcon $x_low $y_low $x_high $y_high
        if {$net in {vdd vss}} {
            gh::rect metal1 [expr {$x - $half_strap}] $base [expr {$x + $half_strap}] $rail_edge
        } else {
            dict lappend found $net [dict create x $x height $height]
        }
    }

    # tail strap beyond the row, past the rail contacts' pads
    if {[llength $tails] > 2} {
        gh::rect li [tcl::mathfunc::min {*}$tails] [expr {$base + $sign * $tail_low}] \
            [tcl::mathfunc::max {*}$tails] [expr {$base + $sign * $tail_high}]
    }
    return $found
}

# Poly of every gate: inverter and switch cross the band, starve gates reach
# their bars
proc gh::inv::gates {parameters items} {
    variable band
    variable pbias_row
    variable nbias_row
    variable contact
    dict with parameters {}
    foreach item [lsearch -all -inline -index 0 $items gate] {
        lassign $item kind gate_left length type pwidth nwidth
        set gate_right [expr {$gate_left + $length}]
        set top [expr {$band + $pwidth + 0.13}]
        set bottom [expr {-$nwidth - 0.13}]
        if {$type eq "starve"} {
            gh::rect poly $gate_left [expr {$pbias_row - 0.05}] $gate_right $top
            gh::rect poly $gate_left $bottom $gate_right [expr {$nbias_row + $contact + 0.05}]
        } else {
            gh::rect poly $gate_left $bottom $gate_right $top
        }
    }
}

# ---- netlist -------------------------------------------------------------------

# One instance per finger: drain gate source body. Each side of a finger gets
# the whole of an end region and half of a region it shares.
proc gh::inv::netlist {parameters} {
    dict with parameters {}
    set items [plan $parameters]
    set count [llength $items]
    set devices {}
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        if {[lindex $item 0] ne "gate"} {
            continue
        }
        set type [lindex $item 3]
        foreach side {p n} {
            set width [gate_width $item $side]
            set terminals {}
            foreach step {-1 1} {
                set region [lindex $items [expr {$index + $step}]]
                lassign $region kind region_left region_right pnet nnet
                set extent [expr {$region_right - $region_left}]
                set outer [expr {[lindex $items [expr {$index + 2 * $step}] 0] ne "gate"}]
                if {$outer} {
                    set area [expr {$width * $extent}]
                    set perimeter [expr {2 * ($width + $extent)}]
                } else {
                    set area [expr {$width * $extent / 2.0}]
                    set perimeter [expr {$width + $extent}]
                }
                lappend terminals [list [expr {$side eq "p" ? $pnet : $nnet}] \
                    [format %.4g $area] [format %.4g $perimeter]]
            }
            dict lappend devices $side$type [list $width [lindex $item 2] $terminals]
        }
    }

    # the inverting form's front inverter comes first and drives the next
    set input [expr {[inverters $parameters] == 2 ? "front" : "in"}]
    set entries [list \
        pinverter XPI $input vdd \
        ninverter XNI $input vss \
        pstarve   XPS pbias  vdd \
        pswitch   XPW mid    vdd \
        nswitch   XNW mid    vss \
        nstarve   XNS nbias  vss]
    if {$input eq "front"} {
        set entries [linsert $entries 0 pfront XPF in vdd nfront XNF in vss]
    }
    set lines {}
    foreach {key name gate rail} $entries {
        set model [expr {[string index $key 0] eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
        set fingers [dict get $devices $key]
        set number 0
        foreach finger $fingers {
            lassign $finger width length terminals
            set label $name
            if {[string match *starve $key]} {
                set label $name[incr number]
            }

            # drain on the node nearer out or mid, source on the rail or tail
            lassign [lsort -command ::gh::inv::source_last $terminals] drain source
            lappend lines [format "%-5s %-5s %-5s %-5s %s %s W=%s L=%s ad=%s as=%s pd=%s ps=%s" \
                $label [lindex $drain 0] $gate [lindex $source 0] $rail $model $width $length \
                [lindex $drain 1] [lindex $source 1] [lindex $drain 2] [lindex $source 2]]
        }
    }
    return $lines
}

# Order of terminals: mid, out and tail before the rails; out before tail
proc gh::inv::source_last {first second} {
    set rank {mid 0 front 0 out 0 ptail 1 ntail 1 vdd 2 vss 2}
    return [expr {[dict get $rank [lindex $first 0]] - [dict get $rank [lindex $second 0]]}]
}

# gh_invb drives a pfet switch gate, whose rise is the sampling edge. Two
# starve fingers 0.54 um wide, in the model bin of the 0.5 um diodes, bring
# that rise in gh_th_tg close to the fall of gh_inv's nfet gate.
gh::register gh_invb inv {inverters 2 bias_fingers 2 bias_w 0.54}
