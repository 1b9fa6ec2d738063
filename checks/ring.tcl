# ------------------------------------------------------------------------------
# ring.tcl                    guard rings of the switch pair and drivers
# ------------------------------------------------------------------------------

# Run inside Magic: GH_LAYOUT=build/mag/gh_th_diff.mag magic -dnull -noconsole
# -norcfile checks/ring.tcl. The verdict is the last line; exit 0 when both
# rings are closed, 1 when one is open, 2 when the layout cannot be judged.

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval ring {
    variable unit      0.005
    variable coverage  80

    # Rings judged, every instance of each: the tap and its name, the
    # contact strips by name, a well that must close as well, the cells whose
    # gates of one kind the ring must hold, and whether an instance may hold
    # none. A block places one or more cells that the p+ ring holds, and
    # every p+ ring holds some of their gates. The n-well rings are those of
    # the drivers, which hold no such cell, and one around the pfets of
    # gh_tgswitch where a block places it.
    variable rings {
        gh_ringp {
            tap      {psubdiff psubdiffcont}
            kind     "p+ tap"
            contacts {psc psubdiffcont mcon viali}
            well     {}
            holds    {gh_swpair gh_swsingle gh_tgswitch}
            gates    nmos
            empty    0
        }
        gh_ringn {
            tap      {nsubdiff nsubdiffcont}
            kind     "n+ tap"
            contacts {nsc nsubdiffcont mcon viali}
            well     {nwell n-well}
            holds    {gh_tgswitch}
            gates    pmos
            empty    1
        }
    }

    # gate layers by the body they take, the substrate or an n-well
    variable device_layers {
        nmos {nmos scnmos npd npass nnmos mvnmos mvnnmos mvnmosesd nmoslvt sramnvar}
        pmos {pmos scpmos scpmoshvt ppu mvpmos mvpmosesd pmoslvt pmosmvt pmoshvt srampvar
              varactor mvvaractor varactorhvt}
    }
    variable here [file dirname [file normalize [info script]]]
}

proc ring::fail {message} {
    return -code error -errorcode {RING UNDECIDED} $message
}

# ---- layout files --------------------------------------------------------------

# One .mag file as a dictionary: scale is its unit in 0.005 um, layers maps a
# layer to its rectangles, uses lists each subcell's cell, id, folder and transform
proc ring::read_mag {path} {
    variable unit
    if {[catch {layout::read_mag $path} mag options]} {
        fail [refusal [dict get $options -errorcode] $mag]
    }

    lassign [dict get $mag scale] numerator denominator
    if {(2 * $numerator) % $denominator} {
        fail "$path line [dict get $mag scale_line]: magscale '$numerator $denominator' is not a whole multiple of $unit um"
    }
    set first {}
    dict for {section numbers} [dict get $mag triangles] {
        if {$section ni $layout::plain_sections && ($first eq "" || [lindex $numbers 0] < [lindex $first 0])} {
            set first [list [lindex $numbers 0] $section]
        }
    }
    if {[llength $first]} {
        lassign $first number section
        fail "$path line $number: non-Manhattan geometry on $section cannot be judged"
    }

    set layers {}
    dict for {section rects} [dict get $mag paint] {
        if {$section ni $layout::plain_sections} {
            dict set layers $section $rects
        }
    }
    set uses [lmap placement [dict get $mag placements] {
        dict create cell [dict get $placement cell] id [dict get $placement id] \
            folder [dict get $placement folder] transform [dict get $placement transform] \
            array [expr {[llength [dict get $placement array]] > 0}]
    }]
    return [dict create scale [expr {2 * $numerator / $denominator}] layers $layers uses $uses]
}

# A refusal of the shared reader in the words of this check
proc ring::refusal {code message} {
    variable unit
    lassign $code - kind path number record
    if {[lindex $code 0] ne "LAYOUT"} {
        return $message
    }
    set where "$path line $number"
    set words [regexp -all -inline {\S+} $record]
    switch -- $kind {
        missing       { return "cannot read $path" }
        first         { return "$path is not a Magic layout (first line '$record')" }
        tech {
            if {!$number} {
                return $message
            }
            return "$where: technology '[lindex $words 1]' is not sky130A"
        }
        magscale      { return "$where: magscale '[lrange $words 1 end]' is not a whole multiple of $unit um" }
        rect          { return "$where: garbled rectangle '$record'" }
        empty         { return "$where: empty rectangle '$record'" }
        label         { return "$where: '[lindex $words 0]' outside the labels" }
        use           { return "$where: garbled use '$record'" }
        transform     { return "$where: garbled transform '$record'" }
        record        { return "$where: unknown record '[lindex $words 0]'" }
        untransformed { return "$where: use [string trimleft [lindex $words 2] *] has no transform" }
        orphan {
            if {[lindex $words 0] eq "array"} {
                return "$where: array outside a use"
            }
            return "$where: garbled transform '$record'"
        }
    }
    return $message
}

# File of a subcell: beside its parent, or in the folder the use names
proc ring::child_path {parent use} {
    set folder [file dirname $parent]
    if {[dict get $use folder] ne ""} {
        set folder [file join $folder [dict get $use folder]]
    }
    return [file join $folder [dict get $use cell].mag]
}

# ---- transforms ----------------------------------------------------------------

# Transforms here map 0.005 um units of a cell into those of the top cell. A
# use's offset is in its parent's file units, so it is scaled by the parent's
# unit before it is composed.
proc ring::place {transform use parent_scale} {
    lassign [dict get $use transform] a b c d e f
    return [layout::compose $transform [list $a $b [expr {$c * $parent_scale}] $d $e [expr {$f * $parent_scale}]]]
}

proc ring::own_units {transform scale} {
    return [layout::compose $transform [list $scale 0 0 0 $scale 0]]
}

# ---- hierarchy -----------------------------------------------------------------

# Instances below a cell as dictionaries of cell, path (the chain of instance
# ids), file, transform and array flag
proc ring::instances {file {transform {1 0 0 0 1 0}} {path {}} {depth 0}} {
    if {$depth > 32} {
        fail "the hierarchy below $file is deeper than 32 levels"
    }
    set mag [read_mag $file]
    set found {}
    foreach use [dict get $mag uses] {
        set child [child_path $file $use]
        set inner [list {*}$path [dict get $use id]]
        if {![file readable $child]} {
            fail "cell [dict get $use cell] of instance [join $inner /] cannot be read at $child"
        }
        set placed [place $transform $use [dict get $mag scale]]
        lappend found [dict create cell [dict get $use cell] path $inner file $child \
            transform $placed array [dict get $use array]]
        lappend found {*}[instances $child $placed $inner [expr {$depth + 1}]]
    }
    return $found
}

# Rectangles of the given layers ("*" for all) in a cell and every cell below
# it, in the top's units; an arrayed instance is refused
proc ring::geometry {file transform layers} {
    set mag [read_mag $file]
    set scale [dict get $mag scale]
    set own [own_units $transform $scale]
    set rects {}
    dict for {layer list} [dict get $mag layers] {
        if {$layers ne "*" && $layer ni $layers} {
            continue
        }
        foreach rect $list {
            lappend rects [layout::place $own $rect]
        }
    }
    foreach use [dict get $mag uses] {
        if {[dict get $use array]} {
            fail "arrayed instance [dict get $use id] in $file cannot be judged"
        }
        lappend rects {*}[geometry [child_path $file $use] [place $transform $use $scale] $layers]
    }
    return $rects
}

proc ring::instance_geometry {instance layers} {
    if {[dict get $instance array]} {
        fail "instance [join [dict get $instance path] /] is arrayed and cannot be judged"
    }
    return [geometry [dict get $instance file] [dict get $instance transform] $layers]
}

# ---- grid ----------------------------------------------------------------------

# Coordinate-compressed grid of a set of rectangles: cells between the sorted
# edges, with the rectangles' cells marked
proc ring::grid {rects extra_x extra_y} {
    set xs $extra_x
    set ys $extra_y
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set grid [dict create xs $xs ys $ys marked {}]
    set marked {}
    foreach rect $rects {
        lassign [span $grid $rect] i1 j1 i2 j2
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                dict set marked $i,$j 1
            }
        }
    }
    dict set grid marked $marked
    return $grid
}

# Cell indices {i1 j1 i2 j2} covered by a rectangle whose edges are grid lines
proc ring::span {grid rect} {
    lassign $rect x1 y1 x2 y2
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    return [list [lsearch -sorted -integer -exact $xs $x1] [lsearch -sorted -integer -exact $ys $y1] \
        [lsearch -sorted -integer -exact $xs $x2] [lsearch -sorted -integer -exact $ys $y2]]
}

proc ring::cell_rect {grid i j} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    return [list [lindex $xs $i] [lindex $ys $j] [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]
}

proc ring::neighbours {grid i j} {
    set nx [expr {[llength [dict get $grid xs]] - 1}]
    set ny [expr {[llength [dict get $grid ys]] - 1}]
    set found {}
    foreach {di dj} {1 0 -1 0 0 1 0 -1} {
        set a [expr {$i + $di}]
        set b [expr {$j + $dj}]
        if {$a >= 0 && $b >= 0 && $a < $nx && $b < $ny} {
            lappend found $a $b
        }
    }
    return $found
}

# Cells reached from the grid's corner without crossing a marked cell
proc ring::flood {grid} {
    set marked [dict get $grid marked]
    set reached [dict create 0,0 1]
    set queue {0 0}
    while {[llength $queue]} {
        set queue [lassign $queue i j]
        foreach {a b} [neighbours $grid $i $j] {
            if {![dict exists $reached $a,$b] && ![dict exists $marked $a,$b]} {
                dict set reached $a,$b 1
                lappend queue $a $b
            }
        }
    }
    return $reached
}

# ---- ring width ----------------------------------------------------------------

# Depth of tap from each outer edge inwards, summed by length; the ring width
# is the depth that runs furthest, the smaller one on a tie
proc ring::width {rects} {
    lassign [layout::bounds $rects] x1 y1 x2 y2
    set grid [grid $rects {} {}]
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set marked [dict get $grid marked]
    set last_i [expr {[llength $xs] - 2}]
    set last_j [expr {[llength $ys] - 2}]
    set lengths {}
    for {set i 0} {$i <= $last_i} {incr i} {
        set length [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        foreach {start step} [list 0 1 $last_j -1] {
            set depth 0
            for {set j $start} {$j >= 0 && $j <= $last_j && [dict exists $marked $i,$j]} {incr j $step} {
                incr depth [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
            }
            if {$depth} {
                dict incr lengths $depth $length
            }
        }
    }
    for {set j 0} {$j <= $last_j} {incr j} {
        set length [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
        foreach {start step} [list 0 1 $last_i -1] {
            set depth 0
            for {set i $start} {$i >= 0 && $i <= $last_i && [dict exists $marked $i,$j]} {incr i $step} {
                incr depth [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
            }
            if {$depth} {
                dict incr lengths $depth $length
            }
        }
    }
    set best 0
    set most 0
    foreach depth [lsort -integer [dict keys $lengths]] {
        if {[dict get $lengths $depth] > $most} {
            set best $depth
            set most [dict get $lengths $depth]
        }
    }
    return $best
}

# ---- judgement -----------------------------------------------------------------

proc ring::um {value} {
    variable unit
    return [format %.3f [expr {$value * $unit}]]
}

proc ring::where {rect} {
    lassign $rect x1 y1 x2 y2
    return "x [um $x1] to [um $x2] um, y [um $y1] to [um $y2] um"
}

# Devices as groups of touching gate rectangles, each group's bounding box
proc ring::devices {rects} {
    set groups {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set joined [list $rect]
        set kept {}
        foreach group $groups {
            set touches 0
            foreach other $group {
                lassign $other a1 b1 a2 b2
                if {$x1 <= $a2 && $a1 <= $x2 && $y1 <= $b2 && $b1 <= $y2} {
                    set touches 1
                    break
                }
            }
            if {$touches} {
                lappend joined {*}$group
            } else {
                lappend kept $group
            }
        }
        set groups [lappend kept $joined]
    }
    set boxes [lmap group $groups {list [layout::bounds $group] $group}]
    return [lsort -index 0 -command ring::by_position $boxes]
}

proc ring::by_position {a b} {
    lassign $a ax ay
    lassign $b bx by
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    return [expr {$ay < $by ? -1 : $ay > $by ? 1 : 0}]
}

# Connected groups of cells within a set, each as a list of i,j keys
proc ring::components {grid cells} {
    set left $cells
    set groups {}
    foreach key [lsort -dictionary [dict keys $cells]] {
        if {![dict exists $left $key]} {
            continue
        }
        dict unset left $key
        set group [list $key]
        set queue [split $key ,]
        while {[llength $queue]} {
            set queue [lassign $queue i j]
            foreach {a b} [neighbours $grid $i $j] {
                if {[dict exists $left $a,$b]} {
                    dict unset left $a,$b
                    lappend group $a,$b
                    lappend queue $a $b
                }
            }
        }
        lappend groups $group
    }
    return $groups
}

# Gaps through the ring band: reached band cells that touch both the reached
# outside and the reached inside
proc ring::gaps {grid reached outer inner} {
    lassign [span $grid $outer] o1 p1 o2 p2
    lassign [span $grid $inner] n1 m1 n2 m2
    set band {}
    dict for {key -} $reached {
        lassign [split $key ,] i j
        set in_outer [expr {$i >= $o1 && $i < $o2 && $j >= $p1 && $j < $p2}]
        set in_inner [expr {$i >= $n1 && $i < $n2 && $j >= $m1 && $j < $m2}]
        if {$in_outer && !$in_inner} {
            dict set band $key 1
        }
    }
    set found {}
    foreach group [components $grid $band] {
        set outside 0
        set inside 0
        foreach key $group {
            lassign [split $key ,] i j
            foreach {a b} [neighbours $grid $i $j] {
                if {![dict exists $reached $a,$b]} {
                    continue
                }
                if {$a < $o1 || $a >= $o2 || $b < $p1 || $b >= $p2} {
                    set outside 1
                } elseif {$a >= $n1 && $a < $n2 && $b >= $m1 && $b < $m2} {
                    set inside 1
                }
            }
        }
        if {$outside && $inside} {
            lappend found [layout::bounds [lmap key $group {cell_rect $grid {*}[split $key ,]}]]
        }
    }
    return [lsort -command ring::by_position $found]
}

# Share of each side's length, between the corners, that a contact layer covers
proc ring::coverage {outer width rects} {
    lassign $outer x1 y1 x2 y2
    set sides [dict create \
        bottom [list x [list [expr {$x1 + $width}] $y1 [expr {$x2 - $width}] [expr {$y1 + $width}]]] \
        top    [list x [list [expr {$x1 + $width}] [expr {$y2 - $width}] [expr {$x2 - $width}] $y2]] \
        left   [list y [list $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}]]] \
        right  [list y [list [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]]]]
    set result {}
    dict for {side entry} $sides {
        lassign $entry axis strip
        lassign $strip s1 t1 s2 t2
        set intervals {}
        foreach rect $rects {
            lassign $rect a1 b1 a2 b2
            set c1 [expr {max($a1, $s1)}]
            set d1 [expr {max($b1, $t1)}]
            set c2 [expr {min($a2, $s2)}]
            set d2 [expr {min($b2, $t2)}]
            if {$c1 >= $c2 || $d1 >= $d2} {
                continue
            }
            lappend intervals [expr {$axis eq "x" ? [list $c1 $c2] : [list $d1 $d2]}]
        }
        set covered 0
        set reach {}
        foreach interval [lsort -integer -index 0 $intervals] {
            lassign $interval low high
            if {$reach ne "" && $low < $reach} {
                set low $reach
            }
            if {$high > $low} {
                incr covered [expr {$high - $low}]
                set reach $high
            }
        }
        set length [expr {$axis eq "x" ? $s2 - $s1 : $t2 - $t1}]
        dict set result $side [list $covered $length $strip]
    }
    return $result
}

# Closure of one loop of rectangles, named what, as {problems outer width
# inner grid reached inside_reached}; the grid also holds the edges of the
# devices, so that each can be placed against the loop
proc ring::closure {name what rects devices} {
    set outer [layout::bounds $rects]
    lassign $outer x1 y1 x2 y2
    set width [width $rects]
    set inner [list [expr {$x1 + $width}] [expr {$y1 + $width}] [expr {$x2 - $width}] [expr {$y2 - $width}]]
    lassign $inner n1 m1 n2 m2
    if {$n1 >= $n2 || $m1 >= $m2} {
        return [list [list "the $what of $name at [where $outer] has no inside"] $outer $width $inner {} {} 1]
    }

    # flood from outside the loop
    set grid [grid $rects [concat [list [expr {$x1 - 1}] [expr {$x2 + 1}] $n1 $n2] [device_edges $devices 0]] \
        [concat [list [expr {$y1 - 1}] [expr {$y2 + 1}] $m1 $m2] [device_edges $devices 1]]]
    set reached [flood $grid]
    set problems {}
    foreach gap [gaps $grid $reached $outer $inner] {
        lappend problems "gap in the $what of $name at [where $gap]"
    }
    lassign [span $grid $inner] i1 j1 i2 j2
    set inside_reached 0
    for {set i $i1} {$i < $i2 && !$inside_reached} {incr i} {
        for {set j $j1} {$j < $j2} {incr j} {
            if {[dict exists $reached $i,$j]} {
                set inside_reached 1
                break
            }
        }
    }
    if {$inside_reached && ![llength $problems]} {
        lappend problems "the inside of the $what of $name at [where $outer] is reached from outside"
    }
    return [list $problems $outer $width $inner $grid $reached $inside_reached]
}

# Problems of one ring instance as {open problems summary}: its tap, and its
# well if it has one, closed, the gates given to it inside and clear of the
# tap, and each contact strip along every side of the tap; held names the
# cells those gates belong to, by default the first the ring holds
proc ring::judge {name tap contacts devices {well {}} {held {}}} {
    variable coverage
    variable rings
    set entry [dict get $rings $name]
    set holds [dict get $entry holds]
    if {![llength $held]} {
        set held [lindex $holds 0]
    }
    lassign [dict get $entry well] well_layer well_name
    if {![llength $tap]} {
        fail "the $name instance holds no [dict get $entry kind]"
    }
    if {![dict get $entry empty] && ![llength $devices]} {
        fail "the [join $held { and }] instance holds no transistor gate"
    }
    if {$well_layer ne "" && ![llength $well]} {
        fail "the $name instance holds no $well_name"
    }

    lassign [closure $name tap $tap $devices] problems outer width inner grid reached inside_reached
    if {![llength $grid]} {
        return [list 1 $problems {}]
    }
    set marked [dict get $grid marked]

    # every gate inside, clear of the tap
    if {!$inside_reached} {
        foreach device $devices {
            lassign $device box
            set outside 0
            set crossing 0
            foreach rect [lindex $device 1] {
                lassign [span $grid $rect] i1 j1 i2 j2
                for {set i $i1} {$i < $i2} {incr i} {
                    for {set j $j1} {$j < $j2} {incr j} {
                        if {[dict exists $reached $i,$j]} {
                            set outside 1
                        } elseif {[dict exists $marked $i,$j]} {
                            set crossing 1
                        }
                    }
                }
            }
            if {$outside} {
                lappend problems "device at [where $box] lies outside $name"
            } elseif {$crossing} {
                lappend problems "device at [where $box] overlaps the tap of $name"
            }
        }
    }

    if {$well_layer ne ""} {
        lappend problems {*}[lindex [closure $name $well_name $well {}] 0]
    }

    # contact strips along every side
    set least {}
    dict for {layer rects} $contacts {
        dict for {side entry} [coverage $outer $width $rects] {
            lassign $entry covered length strip
            # shares are rounded down, so that a short side never reads 80.00 %
            set share [expr {floor(10000.0 * $covered / $length) / 100.0}]
            if {$covered * 100 < $coverage * $length} {
                lappend problems [format "%s %s side at %s: %s covers %.2f %% of its %s um, below %d %%" \
                    $name $side [where $strip] $layer $share [um $length] $coverage]
            }
            if {![dict exists $least $layer] || $share < [dict get $least $layer]} {
                dict set least $layer $share
            }
        }
    }
    set summary [list "$name: tap at [where $outer], [um $width] um wide"]
    if {[llength $devices]} {
        lappend summary "$name: [llength $devices] gates of [join $held {, }]"
    }
    if {$well_layer ne ""} {
        lappend summary "$name: $well_name at [where [layout::bounds $well]]"
    }
    dict for {layer share} $least {
        lappend summary [format "%s: %s covers at least %.2f %% of every side" $name $layer $share]
    }
    return [list [expr {[llength $problems] > 0}] $problems $summary]
}

proc ring::device_edges {devices index} {
    set edges {}
    foreach device $devices {
        foreach rect [lindex $device 1] {
            lappend edges [lindex $rect $index] [lindex $rect [expr {$index + 2}]]
        }
    }
    return $edges
}

# ---- Magic session -------------------------------------------------------------

# Instance box as Magic sees it, in the same 0.005 um units
proc ring::magic_box {path} {
    box values -999999 -999999 -999998 -999998
    select clear
    if {[catch {select cell [join $path /]} message]} {
        fail "Magic cannot select instance [join $path /]: $message"
    }
    set box [box values]
    select clear
    if {$box eq {-999999 -999999 -999998 -999998}} {
        fail "Magic finds no instance [join $path /]"
    }
    return $box
}

# Every instance of any of the cells; none is refused
proc ring::instances_of {instances cells} {
    set found {}
    foreach instance $instances {
        if {[dict get $instance cell] in $cells} {
            lappend found $instance
        }
    }
    if {![llength $found]} {
        fail "the layout holds no [join $cells { or }] instance"
    }
    return $found
}

# The file reading must place an instance where Magic does
proc ring::agrees {instance} {
    set read [layout::bounds [instance_geometry $instance *]]
    set seen [magic_box [dict get $instance path]]
    if {$read ne $seen} {
        fail "instance [join [dict get $instance path] /] lies at [where $seen] in Magic but at [where $read] in its file"
    }
}

# Each device to the ring instance whose tap's outline overlaps its gates
# most, or, overlapping none, to the one whose outline is nearest; the first
# instance wins a tie. Returns the devices of each instance in order.
proc ring::assign {outlines devices} {
    set given [lrepeat [llength $outlines] {}]
    foreach device $devices {
        lassign [lindex $device 0] x1 y1 x2 y2
        set best -1
        set most 0
        set nearest -1
        set distance 0
        set index 0
        foreach outline $outlines {
            lassign $outline a1 b1 a2 b2
            set overlap [expr {max(0, min($x2, $a2) - max($x1, $a1)) * max(0, min($y2, $b2) - max($y1, $b1))}]
            if {$overlap > $most} {
                set best $index
                set most $overlap
            }
            set dx [expr {max(0, max($a1 - $x2, $x1 - $a2))}]
            set dy [expr {max(0, max($b1 - $y2, $y1 - $b2))}]
            set gap [expr {hypot($dx, $dy)}]
            if {$nearest < 0 || $gap < $distance} {
                set nearest $index
                set distance $gap
            }
            incr index
        }
        set chosen [expr {$best >= 0 ? $best : $nearest}]
        lset given $chosen [linsert [lindex $given $chosen] end $device]
    }
    return $given
}

proc ring::run {layout} {
    variable rings
    variable device_layers
    if {$layout eq ""} {
        fail "GH_LAYOUT does not name a layout"
    }
    if {![file readable $layout]} {
        fail "cannot read the layout $layout"
    }
    if {[file extension $layout] ne ".mag"} {
        fail "the layout $layout is not a .mag file"
    }
    set layout [file normalize $layout]
    set instances [instances $layout]

    set cell [file rootname [file tail $layout]]
    addpath [file dirname $layout]
    if {[catch {load $cell -silent} message]} {
        fail "Magic cannot load $cell: $message"
    }
    if {[cellname list self] ne $cell} {
        fail "Magic did not load $cell"
    }

    # every instance of each ring, and every instance of the cells they
    # hold, which a ring that may stay empty need not find
    set found {}
    set held {}
    dict for {name entry} $rings {
        dict set found $name [instances_of $instances $name]
        set holds [dict get $entry holds]
        if {[dict get $entry empty]} {
            dict set held $name [lmap instance $instances {
                expr {[dict get $instance cell] in $holds ? $instance : [continue]}
            }]
        } else {
            dict set held $name [instances_of $instances $holds]
        }
    }
    set judged {}
    foreach list [concat [dict values $found] [dict values $held]] {
        foreach instance $list {
            if {$instance ni $judged} {
                lappend judged $instance
            }
        }
    }
    foreach instance $judged {
        agrees $instance
    }

    set open 0
    set problems {}
    set summary [list "instances [join [lmap instance $judged {join [dict get $instance path] /}] {, }]"]
    dict for {name list} $found {
        set entry [dict get $rings $name]

        # the gates of the ring's kind in the cells it holds, each given to
        # one instance of the ring
        set gates {}
        set cells {}
        foreach instance [dict get $held $name] {
            set own [instance_geometry $instance [dict get $device_layers [dict get $entry gates]]]
            if {![llength $own]} {
                fail "the [dict get $instance cell] instance [join [dict get $instance path] /] holds no\
                    [dict get $entry gates] gate for $name to hold"
            }
            lappend gates {*}$own
            lappend cells [dict get $instance cell]
        }
        set taps [lmap ring $list {instance_geometry $ring [dict get $entry tap]}]
        set outlines [lmap tap $taps {expr {[llength $tap] ? [layout::bounds $tap] : {0 0 0 0}}}]
        set given [assign $outlines [devices $gates]]

        foreach ring $list tap $taps devices $given {
            set contacts {}
            foreach {label layer} [dict get $entry contacts] {
                dict set contacts $label [instance_geometry $ring [list $layer]]
            }
            set well {}
            set well_layer [lindex [dict get $entry well] 0]
            if {$well_layer ne ""} {
                set well [instance_geometry $ring [list $well_layer]]
            }
            lassign [judge $name $tap $contacts $devices $well [lsort -unique $cells]] ring_open lines ring_summary
            set open [expr {$open || $ring_open}]
            lappend problems {*}$lines
            lappend summary {*}$ring_summary
        }
    }
    return [list $open $problems $summary]
}

proc ring::main {} {
    variable here
    set layout [expr {[info exists ::env(GH_LAYOUT)] ? $::env(GH_LAYOUT) : ""}]
    if {[catch {
        uplevel #0 [list source [file join [file dirname $here] layout gh.tcl]]

        # The kit's rc reads env and sets globals, so it is sourced at the top
        # level; a kit without its tech file would make Magic exit with 0.
        gh::kit_file libs.tech/magic/sky130A.tech
        uplevel #0 [list source [gh::kit_file libs.tech/magic/sky130A.magicrc]]
        if {[catch {tech name} name] || $name ne "sky130A"} {
            fail "the sky130A technology did not load"
        }
        run $layout
    } result]} {
        if {![string match {RING *} $::errorCode] && ![string match {GH *} $::errorCode]} {
            puts stderr $::errorInfo
        }
        verdict 2 "guard ring undecided: $result"
    }
    lassign $result open problems summary
    foreach line $summary {
        puts "  $line"
    }
    if {$open} {
        verdict 1 "guard ring open: [join $problems {; }]"
    }
    verdict 0 "guard ring closed"
}

# The verdict is the last line of the run, after whatever Magic printed
proc ring::verdict {code line} {
    flush stderr
    puts $line
    flush stdout
    exit $code
}

if {![info exists ::ring_library]} {
    ring::main
}
