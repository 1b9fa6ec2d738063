# ------------------------------------------------------------------------------
# gh_mimpair.tcl              common-centroid pair of MiM hold capacitors
# ------------------------------------------------------------------------------

namespace eval gh::mimpair {
    variable model sky130_fd_pr__cap_mim_m3_1

    # Spacings in um; the row gap follows from the wire that runs between rows
    variable rules {
        column_gap     1.0
        contact_inset  0.2
        plate_grow     0.005
        wire           1.0
        space          0.5
        sheet_margin   0.3
        via_gap        0.3
        via_width      0.4
        via_margin     0.2
        via_enclosure  0.05
    }
}

# The one-sided form gh_mimsingle is registered with sides 1. gh_mimpair
# leaves the key out, so that its netlist header stays as it was.
proc gh::mimpair::defaults {} {
    return {unit_size 11.03 units_per_side 4}
}

proc gh::mimpair::sides {parameters} {
    if {[dict exists $parameters sides]} {
        return [dict get $parameters sides]
    }
    return 2
}

proc gh::mimpair::cell_name {parameters} {
    return [expr {[sides $parameters] == 1 ? "gh_mimsingle" : "gh_mimpair"}]
}

# ---- parameters ----------------------------------------------------------------

# Width limits of the kit's own MiM generator
proc gh::mimpair::kit_limits {} {
    set kit sky130::sky130_fd_pr__cap_mim_m3_1_defaults
    if {[namespace which $kit] eq ""} {
        gh::fail "gh_mimpair: the kit's MiM generator $kit is not loaded"
    }
    set limits [$kit]
    return [list [expr {max([dict get $limits wmin], [dict get $limits lmin])}] \
                 [expr {min([dict get $limits wmax], [dict get $limits lmax])}]]
}

proc gh::mimpair::check {parameters} {
    set sides [sides $parameters]
    if {![string is integer -strict $sides] || $sides ni {1 2}} {
        gh::fail "gh_mimpair: parameter 'sides' = '$sides' must be 1 (gh_mimsingle) or 2 (gh_mimpair)"
    }
    set cell [cell_name $parameters]
    lassign [kit_limits] minimum maximum
    set size [gh::number $cell $parameters unit_size $minimum]
    if {$size > $maximum} {
        gh::fail "$cell: parameter 'unit_size' = $size is above the kit maximum of $maximum"
    }

    # One side lies in a single row; a pair needs whole blocks of A B B A
    # over B A A B
    if {$sides == 1} {
        gh::number $cell $parameters units_per_side 1 1
        return
    }
    set units [dict get $parameters units_per_side]
    if {[string is integer -strict $units] && ($units <= 0 || $units % 4 != 0)} {
        gh::fail "gh_mimpair: parameter 'units_per_side' = $units must be a positive multiple of 4"
    }
    gh::number gh_mimpair $parameters units_per_side 4 1
}

proc gh::mimpair::ports {parameters} {
    if {[sides $parameters] == 1} {
        return {out vss}
    }
    return {outp outn vss}
}

# ---- drawing -------------------------------------------------------------------

# Blocks of four columns run A B B A over B A A B (A on outp, B on outn), so
# every column holds one unit of each side. Each unit is contacted by a strip
# of metal 4 along one side, top row then bottom row.
proc gh::mimpair::strip_side {row index} {
    set sides [dict get {top {right right bottom left} bottom {right top left left}} $row]
    return [lindex $sides [expr {$index % 4}]]
}

# Rows of dummy, units_per_side active units and dummy on one metal3 sheet.
# Every link between the rows runs from a top-row plate down and to the right,
# so the drawing is its own image under a half turn with outp and outn
# exchanged. A mirror image about the centre line would need the links of the
# two nets to cross.
proc gh::mimpair::draw {parameters} {
    variable rules
    if {[sides $parameters] == 1} {
        return [draw_single $parameters]
    }
    dict with parameters {}
    dict with rules {}
    set unit $unit_size
    set columns [expr {$units_per_side + 2}]
    set inset [expr {$contact_inset - $plate_grow}]
    set row_gap [expr {max($column_gap, 2 * $space + $wire - 2 * $inset)}]
    set pitch [expr {$unit + $column_gap}]

    # Outline
    set outer [expr {$via_margin + $via_width + $via_gap}]
    set width [expr {2 * $outer + $columns * $unit + ($columns - 1) * $column_gap}]
    set bottom_row [expr {$wire + $space - $inset}]
    set top_row [expr {$bottom_row + $unit + $row_gap}]
    set sheet_low [expr {$bottom_row - $sheet_margin}]
    set sheet_high [expr {$top_row + $unit + $sheet_margin}]

    # Plate edges by column
    set edges {}
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$outer + $column * $pitch}]
        lappend edges [list [expr {$x + $inset}] [expr {$x + $unit - $inset}]]
    }
    set bottom_low  [expr {$bottom_row + $inset}]
    set bottom_high [expr {$bottom_row + $unit - $inset}]
    set top_low     [expr {$top_row + $inset}]
    set top_high    [expr {$top_row + $unit - $inset}]
    set middle      [expr {($bottom_high + $top_low) / 2.0}]
    set top_rail    [expr {$top_high + $space}]
    set bottom_rail [expr {$bottom_low - $space}]

    # Bottom plate sheet
    gh::rect metal3 0 $sheet_low $width $sheet_high

    # Units, each contacted by one strip of metal 4
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$outer + $column * $pitch}]
        foreach {row y} [list bottom $bottom_row top $top_row] {
            if {$column == 0} {
                set side left
            } elseif {$column == $columns - 1} {
                set side right
            } else {
                set side [strip_side $row [expr {$column - 1}]]
            }
            gh::mimpair::unit $x $y $unit $contact_inset $plate_grow $side $wire
        }
    }

    # Dummy top plates to the sheet
    set far_right [expr {$width - $via_margin}]
    foreach y [list $bottom_row $top_row] {
        set low [expr {$y + $inset}]
        set high [expr {$y + $unit - $inset}]
        gh::rect metal4 [expr {$via_margin - $via_enclosure}] $low [expr {$outer + $inset}] $high
        gh::rect metal4 [expr {$width - $outer - $inset}] $low [expr {$far_right + $via_enclosure}] $high
        set low [expr {$low + $via_enclosure}]
        set high [expr {$high - $via_enclosure}]
        gh::rect via3 $via_margin $low [expr {$via_margin + $via_width}] $high
        gh::rect via3 [expr {$far_right - $via_width}] $low $far_right $high
    }

    for {set block 1} {$block <= $units_per_side} {incr block 4} {
        # Outer columns to the rails
        foreach column [list $block [expr {$block + 3}]] {
            lassign [lindex $edges $column] left right
            lassign [strip_span $left $right [strip_side top [expr {$column - 1}]] $wire] x1 x2
            gh::rect metal4 $x1 $top_high $x2 $top_rail
            lassign [strip_span $left $right [strip_side bottom [expr {$column - 1}]] $wire] x1 x2
            gh::rect metal4 $x1 $bottom_rail $x2 $bottom_low
        }

        # Inner pairs: outn across the top row, outp across the bottom row
        set left [expr {[lindex $edges $block+1 1] - $wire}]
        set right [expr {[lindex $edges $block+2 0] + $wire}]
        gh::rect metal4 $left $top_low $right [expr {$top_low + $wire}]
        gh::rect metal4 $left [expr {$bottom_high - $wire}] $right $bottom_high

        # Links between the rows: outp into the pair, outn out of it
        foreach column [list $block [expr {$block + 2}]] {
            gh::mimpair::link [lindex $edges $column 1] [lindex $edges $column+1 0] \
                $bottom_high $top_low $middle $wire
        }
    }

    # Pins
    set first [lindex $edges 1 0]
    set last [lindex $edges end-1 1]
    gh::pin outp metal4 $first $top_rail $last [expr {$top_rail + $wire}]
    gh::pin outn metal4 $first [expr {$bottom_rail - $wire}] $last $bottom_rail
    gh::pin vss metal3 0 $sheet_low $width $sheet_high ground
}

# One row of dummy, units_per_side units and dummy on a metal3 sheet whose
# lower edge is the origin. Each unit is contacted along its top side, and
# its metal 4 runs up to the out rail above the row, as the outer columns of
# the pair reach theirs.
proc gh::mimpair::draw_single {parameters} {
    variable rules
    dict with parameters {}
    dict with rules {}
    set unit $unit_size
    set columns [expr {$units_per_side + 2}]
    set inset [expr {$contact_inset - $plate_grow}]
    set pitch [expr {$unit + $column_gap}]

    # Outline
    set outer [expr {$via_margin + $via_width + $via_gap}]
    set width [expr {2 * $outer + $columns * $unit + ($columns - 1) * $column_gap}]
    set row $sheet_margin
    set low [expr {$row + $inset}]
    set high [expr {$row + $unit - $inset}]
    set rail [expr {$high + $space}]
    set sheet_high [expr {$row + $unit + $sheet_margin}]

    # Bottom plate sheet
    gh::rect metal3 0 0 $width $sheet_high

    # Units, the active ones joined to the rail
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$outer + $column * $pitch}]
        if {$column == 0} {
            set side left
        } elseif {$column == $columns - 1} {
            set side right
        } else {
            set side top
        }
        gh::mimpair::unit $x $row $unit $contact_inset $plate_grow $side $wire
        if {$side eq "top"} {
            gh::rect metal4 [expr {$x + $inset}] $high [expr {$x + $unit - $inset}] $rail
        }
    }

    # Dummy top plates to the sheet
    set far_right [expr {$width - $via_margin}]
    gh::rect metal4 [expr {$via_margin - $via_enclosure}] $low [expr {$outer + $inset}] $high
    gh::rect metal4 [expr {$width - $outer - $inset}] $low [expr {$far_right + $via_enclosure}] $high
    set via_low [expr {$low + $via_enclosure}]
    set via_high [expr {$high - $via_enclosure}]
    gh::rect via3 $via_margin $via_low [expr {$via_margin + $via_width}] $via_high
    gh::rect via3 [expr {$far_right - $via_width}] $via_low $far_right $via_high

    # Pins
    set first [expr {$outer + $pitch + $inset}]
    set last [expr {$outer + $units_per_side * $pitch + $unit - $inset}]
    gh::pin out metal4 $first $rail $last [expr {$rail + $wire}]
    gh::pin vss metal3 0 0 $width $sheet_high ground
}

# x span of a vertical strip, or of the whole plate for a horizontal one
proc gh::mimpair::strip_span {left right side wire} {
    switch -- $side {
        left    { return [list $left [expr {$left + $wire}]] }
        right   { return [list [expr {$right - $wire}] $right] }
        default { return [list $left $right] }
    }
}

# One unit with its lower-left corner at x y: plate, and a strip of contact
# with metal 4 over it along one side
proc gh::mimpair::unit {x y size inset grow side wire} {
    set x2 [expr {$x + $size}]
    set y2 [expr {$y + $size}]
    gh::rect mimcap $x $y $x2 $y2

    set plate [expr {$inset - $grow}]
    set left   [expr {$x + $plate}]
    set right  [expr {$x2 - $plate}]
    set bottom [expr {$y + $plate}]
    set top    [expr {$y2 - $plate}]
    switch -- $side {
        left   { set right  [expr {$left + $wire}] }
        right  { set left   [expr {$right - $wire}] }
        bottom { set top    [expr {$bottom + $wire}] }
        top    { set bottom [expr {$top - $wire}] }
    }
    gh::rect metal4 $left $bottom $right $top
    gh::rect mimcc [expr {$left + $grow}] [expr {$bottom + $grow}] [expr {$right - $grow}] [expr {$top - $grow}]
}

# Link from the right end of a top-row plate to the left end of the bottom-row
# plate one column further on, along the middle of the row gap
proc gh::mimpair::link {top_right bottom_left bottom_edge top_edge middle wire} {
    set half [expr {$wire / 2.0}]
    gh::rect metal4 [expr {$top_right - $wire}] [expr {$middle - $half}] [expr {$bottom_left + $wire}] [expr {$middle + $half}]
    gh::rect metal4 [expr {$top_right - $wire}] [expr {$middle - $half}] $top_right $top_edge
    gh::rect metal4 $bottom_left $bottom_edge [expr {$bottom_left + $wire}] [expr {$middle + $half}]
}

# ---- netlist -------------------------------------------------------------------

# One line a unit: outp units, then outn units, then the dummies on vss; the
# one-sided form has out units and two dummies
proc gh::mimpair::netlist {parameters} {
    variable model
    dict with parameters {}
    set lines {}
    set count 0
    set nets {outp outn vss}
    set dummies 4
    if {[sides $parameters] == 1} {
        set nets {out vss}
        set dummies 2
    }
    foreach net $nets {
        set units [expr {$net eq "vss" ? $dummies : $units_per_side}]
        for {set index 0} {$index < $units} {incr index} {
            lappend lines "XC[incr count] $net vss $model W=$unit_size L=$unit_size"
        }
    }
    return $lines
}

gh::register gh_mimsingle mimpair {sides 1}
