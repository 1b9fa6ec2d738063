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
}

proc gh::tgate::defaults {} {
    return {wn 1.0 wp 2.0 l 0.15 fingers 2}
}

proc gh::tgate::check {parameters} {
    gh::number gh_tgate $parameters wn 0.42
    gh::number gh_tgate $parameters wp 0.42
    gh::number gh_tgate $parameters l 0.15
    gh::number gh_tgate $parameters fingers 1 1
}

proc gh::tgate::ports {parameters} {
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
