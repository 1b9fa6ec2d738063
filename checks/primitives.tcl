# ------------------------------------------------------------------------------
# primitives.tcl              every device of a block inside a primitive
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval primitives {}

# Device layers painted in a cell itself, one entry a layer: its name, the
# number of shapes and their bounding box in um
proc primitives::devices_in {cell layers} {
    set found {}
    foreach shape [layout::painted $cell $layers] {
        set rest [lassign $shape layer]
        dict lappend found $layer $rest
    }
    set entries {}
    dict for {layer rects} $found {
        set box [lindex $rects 0]
        foreach rect $rects {
            lassign $box x1 y1 x2 y2
            lassign $rect a1 b1 a2 b2
            set box [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
        }
        lappend entries [list $layer [llength $rects] $box]
    }
    return $entries
}

# ---- flattened layout ----------------------------------------------------------

# Rectangles are {x1 y1 x2 y2} in whole units of 1/grid lambda, the grid being
# the least common multiple of every file's magscale divisor.
proc primitives::grid {scanned_files} {
    set grid 1
    foreach scanned $scanned_files {
        lassign [dict get $scanned scale] multiply divide
        if {$multiply <= 0 || $divide <= 0} {
            layout::fail "[dict get $scanned path] is garbled: magscale $multiply $divide"
        }
        set a $grid
        set b $divide
        while {$b} {
            lassign [list $b [expr {$a % $b}]] a b
        }
        set grid [expr {$grid / $a * $divide}]
    }
    return $grid
}

proc primitives::factor {scanned grid} {
    lassign [dict get $scanned scale] multiply divide
    return [expr {$multiply * $grid / $divide}]
}

# Paint of a scanned file by layer, placed in the top cell's grid
proc primitives::placed_paint {scanned transform grid} {
    set factor [factor $scanned $grid]
    set paint {}
    dict for {section rects} [dict get $scanned paint] {
        if {$section in $layout::plain_sections || [string match error_* $section]} {
            continue
        }
        dict set paint $section [lmap rect $rects {
            layout::place $transform [lmap value $rect {expr {$value * $factor}}]
        }]
    }
    return $paint
}

# Every primitive instance and every block cell instance below the top, each
# with its transform into the top cell. Array elements are listed one by one;
# Magic writes their spacing in the parent's units along the child's axes.
proc primitives::instances {cell transform primitives grid} {
    set scanned [dict get $layout::files $cell]
    set factor [factor $scanned $grid]
    set found {}
    foreach placement [dict get $scanned placements] {
        set child [dict get $placement cell]
        lassign [dict get $placement transform] a b c d e f
        set array [dict get $placement array]
        lassign [expr {[llength $array] ? $array : {0 0 0 0 0 0}}] xlo xhi xsep ylo yhi ysep
        for {set i [expr {min($xlo, $xhi)}]} {$i <= max($xlo, $xhi)} {incr i} {
            for {set j [expr {min($ylo, $yhi)}]} {$j <= max($ylo, $yhi)} {incr j} {
                set x [expr {($i - $xlo) * $xsep * $factor}]
                set y [expr {($j - $ylo) * $ysep * $factor}]
                set local [list $a $b [expr {$a * $x + $b * $y + $c * $factor}] \
                    $d $e [expr {$d * $x + $e * $y + $f * $factor}]]
                set total [layout::compose $transform $local]
                if {$child in $primitives} {
                    lappend found [list $child primitive $total]
                } else {
                    lappend found [list $child block $total]
                    lappend found {*}[instances $child $total $primitives $grid]
                }
            }
        }
    }
    return $found
}

proc primitives::intersection {r s} {
    lassign $r x1 y1 x2 y2
    lassign $s a1 b1 a2 b2
    return [list [expr {max($x1, $a1)}] [expr {max($y1, $b1)}] [expr {min($x2, $a2)}] [expr {min($y2, $b2)}]]
}

proc primitives::overlaps {r s} {
    lassign $r x1 y1 x2 y2
    lassign $s a1 b1 a2 b2
    expr {$x1 < $a2 && $a1 < $x2 && $y1 < $b2 && $b1 < $y2}
}

# Area of the rectangles not covered by any cutter, as rectangles
proc primitives::subtract {rects cutters} {
    foreach cutter $cutters {
        lassign $cutter a1 b1 a2 b2
        set left {}
        foreach rect $rects {
            if {![overlaps $rect $cutter]} {
                lappend left $rect
                continue
            }
            lassign $rect x1 y1 x2 y2
            if {$x1 < $a1} { lappend left [list $x1 $y1 $a1 $y2] }
            if {$a2 < $x2} { lappend left [list $a2 $y1 $x2 $y2] }
            set m1 [expr {max($x1, $a1)}]
            set m2 [expr {min($x2, $a2)}]
            if {$y1 < $b1} { lappend left [list $m1 $y1 $m2 $b1] }
            if {$b2 < $y2} { lappend left [list $m1 $b2 $m2 $y2] }
        }
        set rects $left
    }
    return $rects
}

proc primitives::touches {shapes rects} {
    foreach shape $shapes {
        foreach rect $rects {
            if {[overlaps $shape $rect]} {
                return 1
            }
        }
    }
    return 0
}

# Cells whose instances paint a plane over any of the rectangles, leaving out
# the instance numbered skip
proc primitives::painters {units plane rects {skip -1}} {
    set names {}
    set index -1
    foreach unit $units {
        incr index
        if {$index != $skip && [dict exists $unit planes $plane]
                && [touches [dict get $unit planes $plane] $rects]} {
            lappend names [dict get $unit cell]
        }
    }
    return [lsort -unique $names]
}

proc primitives::um {rect} {
    variable unit
    return [layout::format_rect [lmap value $rect {expr {$value * $unit}}]]
}

# Device areas of the flattened top cell against those that the primitive
# instances and the blocks hold by themselves, layer by layer. An area found
# only in the flat layout was formed across cells; one found only in an
# instance was altered by paint of another.
proc primitives::compare_flat {top placed layers scratch} {
    variable unit
    set planes [layout::planes]
    lassign [layout::well_devices $planes] well_planes well_layers
    set compared_planes {}
    foreach layer $layers {
        if {![dict exists $planes $layer]} {
            layout::fail "device layer $layer has no plane in the technology file"
        }
        dict set compared_planes [dict get $planes $layer] 1
    }
    foreach plane $well_planes {
        dict set compared_planes $plane 1
    }

    set flats {}
    foreach cell $placed {
        dict set flats $cell [layout::flat_copy $cell $scratch]
    }
    set flat [layout::flat_copy $top $scratch]
    set grid [grid [list $flat {*}[dict values $flats] {*}[dict values $layout::files]]]
    set unit [expr {$layout::lambda / double($grid)}]

    # instances with their paint in the top cell's grid
    set identity {1 0 0 0 1 0}
    set units {}
    foreach instance [list [list $top block $identity] {*}[instances $top $identity $placed $grid]] {
        lassign $instance cell kind transform
        set scanned [expr {$kind eq "primitive" ? [dict get $flats $cell] : [dict get $layout::files $cell]}]
        lappend units [dict create cell $cell kind $kind scanned $scanned \
            paint [placed_paint $scanned $transform $grid]]
    }
    set flat_paint [placed_paint $flat $identity $grid]

    # non-Manhattan paint on a device or well plane cannot be compared as rectangles
    set sources [list "the flattened $top" $flat]
    foreach entry $units {
        lappend sources [dict get $entry cell] [dict get $entry scanned]
    }
    foreach {cell scanned} $sources {
        foreach section [dict keys [dict get $scanned triangles]] {
            if {![dict exists $planes $section] || [dict exists $compared_planes [dict get $planes $section]]} {
                layout::fail "non-Manhattan $section in $cell cannot be compared with the primitives"
            }
        }
    }

    # layer names, device layers and paint by plane
    set names {}
    set device_sections {}
    foreach paint [list $flat_paint {*}[lmap entry $units {dict get $entry paint}]] {
        foreach section [dict keys $paint] {
            if {[dict exists $names $section]} {
                continue
            }
            if {![dict exists $planes $section]} {
                layout::fail "layer $section has no plane in the technology file"
            }
            set canonical [layout::canonical $section]
            dict set names $section [lindex $canonical 0]
            foreach name $canonical {
                if {$name in $layers} {
                    dict set device_sections $section 1
                }
            }
        }
    }
    set index 0
    foreach entry $units {
        set by_plane {}
        dict for {section rects} [dict get $entry paint] {
            dict lappend by_plane [dict get $planes $section] {*}$rects
        }
        lset units $index [dict replace $entry planes $by_plane]
        incr index
    }

    set flat_devices {}
    set held {}
    dict for {section rects} $flat_paint {
        if {[dict exists $device_sections $section]} {
            dict lappend flat_devices [dict get $names $section] {*}$rects
        }
    }
    foreach entry $units {
        dict for {section rects} [dict get $entry paint] {
            if {[dict exists $device_sections $section]} {
                dict lappend held [dict get $names $section] {*}$rects
            }
        }
    }

    # flat device area that no instance holds
    set formed {}
    set count 0
    dict for {section rects} $flat_paint {
        if {![dict exists $device_sections $section]} {
            continue
        }
        incr count [llength $rects]
        set key [dict get $names $section]
        set extra [subtract $rects [expr {[dict exists $held $key] ? [dict get $held $key] : {}}]]
        set groups {}
        foreach piece $extra {
            dict lappend groups [painters $units [dict get $planes $section] [list $piece]] $piece
        }
        dict for {cells pieces} $groups {
            set shapes [expr {[llength $pieces] == 1 ? "" : " ([llength $pieces] shapes)"}]
            set from [expr {[llength $cells] ? "from [join $cells {, }]" : "from no cell on its plane"}]
            lappend formed "$section at [um [layout::bounds $pieces]] um $from$shapes"
        }
    }

    # instance device area missing from the flat layout
    set altered {}
    set index -1
    foreach entry $units {
        incr index
        dict for {section rects} [dict get $entry paint] {
            if {![dict exists $device_sections $section]} {
                continue
            }
            set key [dict get $names $section]
            set lost [subtract $rects [expr {[dict exists $flat_devices $key] ? [dict get $flat_devices $key] : {}}]]
            if {![llength $lost]} {
                continue
            }
            set cells [painters $units [dict get $planes $section] $lost $index]
            set by [expr {[llength $cells] ? "under paint of [join $cells {, }]" : "with no other cell on its plane"}]
            set shapes [expr {[llength $lost] == 1 ? "" : " ([llength $lost] shapes)"}]
            lappend altered "$section of [dict get $entry cell] at [um [layout::bounds $lost]] um $by$shapes"
        }
    }

    # Magic neither turns a device into another across cells nor keeps one
    # well type where another is painted in a second cell, so wells are
    # compared between the instances.
    set compositions [layout::compositions $layers]
    lassign [layout::taps_and_terminals $planes $layers [dict get $compositions residues]] taps terminals
    lassign [well_faults $units $planes $names $well_planes [concat $well_layers $terminals]] covered cut

    # Magic drops poly of one cell where it is flattened over a tap of
    # another and keeps the tap, so the flat layout shows nothing; taps are
    # compared between the instances too.
    set tapped [tap_faults $units $planes $names $taps [dict get $compositions residues]]

    # Magic keeps a contact or a tap when poly is flattened over it, so a pair
    # of layers from two instances that would form a device is looked for
    # apart, wherever the flat layout shows no device.
    set unseen [composed_apart $units $planes $names $flat_paint $device_sections $compositions]
    set overlapping [shared_devices $units $planes $device_sections]
    return [list [concat $formed $unseen] $altered $overlapping $count $covered $cut $tapped]
}

# Well paint of other cells against each primitive instance: over one of its
# devices that take their body from a well or over their terminals, such as an
# nfet's source and drain, or over its own well with another layer of the same
# plane, such as a block's pwell over a primitive's nwell. A pair of primitives
# whose wells clash is named once.
proc primitives::well_faults {units planes names well_planes well_layers} {
    set covered {}
    set cut {}
    for {set i 0} {$i < [llength $units]} {incr i} {
        set holder [lindex $units $i]
        if {[dict get $holder kind] ne "primitive"} {
            continue
        }
        for {set j 0} {$j < [llength $units]} {incr j} {
            set other [lindex $units $j]
            if {$j == $i} {
                continue
            }
            set once [expr {$j > $i || [dict get $other kind] ne "primitive"}]
            dict for {section rects} [dict get $holder paint] {
                set plane [dict get $planes $section]
                set bound [expr {[dict get $names $section] in $well_layers}]
                dict for {well wells} [dict get $other paint] {
                    set well_plane [dict get $planes $well]
                    if {$well_plane ni $well_planes} {
                        continue
                    }
                    set pieces [pieces $rects $wells]
                    if {![llength $pieces]} {
                        continue
                    }
                    if {$bound} {
                        dict lappend covered "$section of [dict get $holder cell] under $well of [dict get $other cell]" {*}$pieces
                    }
                    if {$once && $well_plane eq $plane && [dict get $names $well] ne [dict get $names $section]} {
                        dict lappend cut "$section of [dict get $holder cell] cut by $well of [dict get $other cell]" {*}$pieces
                    }
                }
            }
        }
    }
    return [list [report $covered] [report $cut]]
}

# Paint of other cells over a tap of each primitive instance, on the tap's
# plane and of another layer; the tap's own layer and the contacts that stand
# on it or that it stands on are left out. Two primitives whose taps overlap
# are named once.
proc primitives::tap_faults {units planes names taps residues} {
    set found {}
    for {set i 0} {$i < [llength $units]} {incr i} {
        set holder [lindex $units $i]
        if {[dict get $holder kind] ne "primitive"} {
            continue
        }
        for {set j 0} {$j < [llength $units]} {incr j} {
            set other [lindex $units $j]
            if {$j == $i} {
                continue
            }
            dict for {section rects} [dict get $holder paint] {
                set tap [dict get $names $section]
                if {$tap ni $taps} {
                    continue
                }
                dict for {layer others} [dict get $other paint] {
                    set name [dict get $names $layer]
                    if {[dict get $planes $layer] ne [dict get $planes $section] || $name eq $tap
                            || ([dict exists $residues $name] && $tap in [dict get $residues $name])
                            || ([dict exists $residues $tap] && $name in [dict get $residues $tap])
                            || ($name in $taps && $j < $i && [dict get $other kind] eq "primitive")} {
                        continue
                    }
                    set pieces [pieces $rects $others]
                    if {[llength $pieces]} {
                        dict lappend found "$section of [dict get $holder cell] under $layer of [dict get $other cell]" {*}$pieces
                    }
                }
            }
        }
    }
    return [report $found]
}

# Overlaps of two sets of rectangles
proc primitives::pieces {rects others} {
    set found {}
    foreach r $rects {
        foreach q $others {
            if {[overlaps $r $q]} {
                lappend found [intersection $r $q]
            }
        }
    }
    return $found
}

# One line a group, with its place in um and its count of shapes
proc primitives::report {groups {note ""}} {
    return [lmap {pair pieces} $groups {
        set shapes [expr {[llength $pieces] == 1 ? "" : " ([llength $pieces] shapes)"}]
        string cat "$pair at [um [layout::bounds $pieces]] um$note$shapes"
    }]
}

# Device area held by two primitive instances at once on one plane; device
# paint of a block is reported apart
proc primitives::shared_devices {units planes device_sections} {
    set shared {}
    set devices [lmap entry $units {
        set found {}
        dict for {section rects} [dict get $entry paint] {
            if {[dict get $entry kind] eq "primitive" && [dict exists $device_sections $section]} {
                foreach rect $rects {
                    lappend found $section $rect
                }
            }
        }
        set found
    }]
    for {set i 0} {$i < [llength $units]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $units]} {incr j} {
            foreach {first r} [lindex $devices $i] {
                foreach {second q} [lindex $devices $j] {
                    if {[dict get $planes $first] eq [dict get $planes $second] && [overlaps $r $q]} {
                        set pair "$first of [dict get [lindex $units $i] cell] and $second of [dict get [lindex $units $j] cell]"
                        dict lappend shared $pair [intersection $r $q]
                    }
                }
            }
        }
    }
    return [report $shared]
}

# Overlaps of two instances' layers that the kit composes into a device, such
# as poly on a diffusion contact, where the flat layout holds no device
proc primitives::composed_apart {units planes names flat_paint device_sections compositions} {
    set residues [dict get $compositions residues]
    set sides {}
    foreach pair [dict get $compositions pairs] {
        lassign $pair a b
        dict set sides $a $b 1
        dict set sides $b $a 1
    }

    # layers of each instance that carry one side of a pair
    set carried {}
    foreach section [dict keys $names] {
        set name [dict get $names $section]
        set parts [list $name {*}[expr {[dict exists $residues $name] ? [dict get $residues $name] : {}}]]
        dict set carried $section [lmap part $parts {
            if {![dict exists $sides $part]} continue
            set part
        }]
    }
    set relevant [lmap entry $units {
        set found {}
        dict for {section rects} [dict get $entry paint] {
            if {[llength [dict get $carried $section]]} {
                dict set found $section $rects
            }
        }
        set found
    }]
    set flat_devices {}
    dict for {section rects} $flat_paint {
        if {[dict exists $device_sections $section]} {
            dict lappend flat_devices [dict get $planes $section] {*}$rects
        }
    }

    set groups {}
    for {set i 0} {$i < [llength $units]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $units]} {incr j} {
            dict for {first rects} [lindex $relevant $i] {
                dict for {second others} [lindex $relevant $j] {
                    set plane [dict get $planes $first]
                    if {$plane ne [dict get $planes $second]} {
                        continue
                    }
                    set forms 0
                    foreach a [dict get $carried $first] {
                        foreach b [dict get $carried $second] {
                            if {[dict exists $sides $a $b]} {
                                set forms 1
                            }
                        }
                    }
                    if {!$forms || ![overlaps [layout::bounds $rects] [layout::bounds $others]]} {
                        continue
                    }
                    set pieces [subtract [pieces $rects $others] [expr {[dict exists $flat_devices $plane] ? [dict get $flat_devices $plane] : {}}]]
                    if {[llength $pieces]} {
                        dict lappend groups "$first of [dict get [lindex $units $i] cell] on $second of [dict get [lindex $units $j] cell]" {*}$pieces
                    }
                }
            }
        }
    }
    return [report $groups ", where the flat layout shows no device"]
}

proc primitives::main {} {
    layout::kit
    set primitives [layout::primitives]
    set top [layout::read_layout GH_LAYOUT]
    if {$top in $primitives} {
        layout::fail "$top is a primitive, not a block"
    }
    set layers [layout::device_layers]

    set cells [layout::cells_below $top $primitives]
    set placed {}
    set blocks {}
    foreach cell $cells {
        if {$cell in $primitives} {
            lappend placed $cell
        } else {
            lappend blocks $cell
        }
    }
    if {![llength $placed]} {
        layout::fail "$top places no primitive ([join $primitives {, }])"
    }

    set painted {}
    foreach cell $blocks {
        foreach entry [devices_in $cell $layers] {
            lassign $entry layer count box
            set shapes [expr {$count == 1 ? "" : " ($count shapes)"}]
            lappend painted "$layer in $cell at [layout::format_rect $box] um$shapes"
        }
    }

    # The scratch folder is removed before the verdict, which exits.
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set number 0
    while {[file exists [set scratch [file join $base gh_primitives_[pid]_$number]]]} {
        incr number
    }
    if {[catch {file mkdir $scratch} message]} {
        layout::fail "no scratch folder for the flattened layout: $message"
    }
    try {
        lassign [compare_flat $top [lsort $placed] $layers $scratch] formed altered overlapping count covered cut tapped
    } finally {
        file delete -force $scratch
    }

    set faults {}
    foreach {title list} [list "device layers outside any primitive" $painted \
            "devices formed across cells" $formed \
            "primitive devices altered by other cells" $altered \
            "devices of two instances overlapping" $overlapping \
            "primitive devices under wells of other cells" $covered \
            "primitive wells cut by other cells" $cut \
            "primitive taps under paint of other cells" $tapped] {
        if {[llength $list]} {
            lappend faults "$title: [join $list {; }]"
        }
    }
    if {[llength $faults]} {
        layout::verdict primitives 0 "$top: [join $faults {; }]"
    }
    layout::verdict primitives 1 \
        "$top: every device is inside a primitive ([join [lsort $placed] {, }]; blocks [join $blocks {, }] hold none;\
        the $count device shapes of the flattened layout are the primitives' own)"
}

layout::run primitives primitives::main
