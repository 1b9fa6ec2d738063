# ------------------------------------------------------------------------------
# gh.tcl                      grainhold primitive library core
# ------------------------------------------------------------------------------

namespace eval gh {
    variable grid 0.005
    variable generator ""
    variable cells {}
    variable build_folder build
    variable current ""

    # block wiring, um
    variable wire 0.3
    variable via1 0.26
    variable via2 0.28
    variable via3 0.32
    variable pad  0.36
}

# ---- cells ---------------------------------------------------------------------

# A generator that draws more than one cell registers each name with the
# defaults that set it apart; a cell gh_NAME not registered is drawn by the
# generator NAME with its own defaults.
proc gh::register {cell generator presets} {
    variable cells
    dict set cells $cell [list $generator $presets]
}

proc gh::generator_of {cell} {
    variable cells
    if {[dict exists $cells $cell]} {
        return [dict get $cells $cell]
    }
    return [list [string range $cell 3 end] {}]
}

# ---- coordinates -------------------------------------------------------------

proc gh::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc gh::internal {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

proc gh::rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values [internal $xa] [internal $ya] [internal $xb] [internal $yb]
    paint $layer
}

# Rectangle given by centre and size
proc gh::block {layer xc yc width height} {
    rect $layer [expr {$xc - $width / 2.0}] [expr {$yc - $height / 2.0}] \
        [expr {$xc + $width / 2.0}] [expr {$yc + $height / 2.0}]
}

# Closed loop of a layer around a ring of the given outer size, each side
# ring_width wide less the inset on both edges
proc gh::loop {layer inset width height ring_width} {
    set inner [expr {$ring_width - $inset}]
    rect $layer $inset $inset [expr {$width - $inset}] $inner
    rect $layer $inset [expr {$height - $inner}] [expr {$width - $inset}] [expr {$height - $inset}]
    rect $layer $inset $inset $inner [expr {$height - $inset}]
    rect $layer [expr {$width - $inner}] $inset [expr {$width - $inset}] [expr {$height - $inset}]
}

# Label on metal, made a port in the order of the call
proc gh::pin {name layer x1 y1 x2 y2 {use signal}} {
    variable pins
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    set index [expr {[llength $pins] + 1}]
    port make $index
    switch -- $use {
        power  { port use power;  port class bidirectional }
        ground { port use ground; port class bidirectional }
        default { port use signal; port class inout }
    }
    lappend pins $name
}

# ---- blocks --------------------------------------------------------------------

# Bounding box, n-well extent and labelled rectangles of a built primitive, in
# um, read from its .mag file, whose unit is 0.01 um times its magscale
proc gh::view {cell} {
    variable build_folder
    variable current
    set path [file join $build_folder mag $cell.mag]
    if {![file readable $path]} {
        fail "$current: the primitive $cell is not built ($path is missing)"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set unit 0.01
    set box {}
    set well {}
    set pins {}
    set section ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set unit [expr {0.01 * [lindex $words 1] / double([lindex $words 2])}]
            }
            rect {
                if {$section in {checkpaint labels properties}} {
                    continue
                }
                set corners [lmap value [lrange $words 1 4] {expr {$value * $unit}}]
                set box [union $box $corners]
                if {$section eq "nwell"} {
                    set well [union $well $corners]
                }
            }
            rlabel {
                set corners [lmap value [lrange $words 2 5] {expr {$value * $unit}}]
                dict set pins [lindex $words end] [list [lindex $words 1] {*}$corners]
            }
        }
    }
    if {![llength $box]} {
        fail "$current: $path holds no geometry"
    }
    return [dict create box $box well $well pins $pins]
}

proc gh::union {box corners} {
    if {![llength $box]} {
        return $corners
    }
    lassign $box x1 y1 x2 y2
    lassign $corners a1 b1 a2 b2
    return [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
}

# Place a primitive with its bounding box's lower-left corner at x y, flipped
# left to right (h) or upside down (v) if asked; returns a placement that maps
# the primitive's coordinates into the block
proc gh::place {cell x y {flip ""}} {
    set view [view $cell]
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    if {$flip eq ""} {
        getcell $cell
    } else {
        getcell $cell $flip
    }
    return [dict create cell $cell view $view x $x y $y flip $flip]
}

# A labelled rectangle of a placed primitive, in block coordinates
proc gh::terminal {placement name} {
    variable current
    set view [dict get $placement view]
    if {![dict exists $view pins $name]} {
        fail "$current: the primitive [dict get $placement cell] has no pin $name"
    }
    return [map $placement [lrange [dict get $view pins $name] 1 4]]
}

proc gh::map {placement rect} {
    lassign $rect x1 y1 x2 y2
    lassign [dict get $placement view box] bx1 by1 bx2 by2
    set x [dict get $placement x]
    set y [dict get $placement y]
    if {[dict get $placement flip] eq "h"} {
        lassign [list [expr {$x + $bx2 - $x2}] [expr {$x + $bx2 - $x1}]] x1 x2
    } else {
        lassign [list [expr {$x + $x1 - $bx1}] [expr {$x + $x2 - $bx1}]] x1 x2
    }
    if {[dict get $placement flip] eq "v"} {
        lassign [list [expr {$y + $by2 - $y2}] [expr {$y + $by2 - $y1}]] y1 y2
    } else {
        lassign [list [expr {$y + $y1 - $by1}] [expr {$y + $y2 - $by1}]] y1 y2
    }
    return [list $x1 $y1 $x2 $y2]
}

# Outline of a placed primitive in block coordinates
proc gh::outline {placement} {
    return [map $placement [dict get $placement view box]]
}

proc gh::extent {placement} {
    lassign [dict get $placement view box] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc gh::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# A placed primitive must lie inside a rectangle, such as a ring's inside less
# a clearance
proc gh::within {placement rect what} {
    variable current
    lassign [outline $placement] x1 y1 x2 y2
    lassign $rect a1 b1 a2 b2
    if {$x1 < $a1 - 1e-6 || $y1 < $b1 - 1e-6 || $x2 > $a2 + 1e-6 || $y2 > $b2 + 1e-6} {
        fail "$current: [dict get $placement cell] at [format {%.2f %.2f %.2f %.2f} $x1 $y1 $x2 $y2] reaches past $what"
    }
}

# Vertical or horizontal wire along a centre line, of the standard width
# unless given
proc gh::vertical {layer x y1 y2 {width ""}} {
    variable wire
    if {$width eq ""} {
        set width $wire
    }
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc gh::horizontal {layer y x1 x2 {width ""}} {
    variable wire
    if {$width eq ""} {
        set width $wire
    }
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# A square contact centred on x y, with a pad of the given size on the metal
# below and the metal above
proc gh::contact {cut below above size pad x y} {
    block $below $x $y $pad $pad
    block $above $x $y $pad $pad
    block $cut $x $y $size $size
}

proc gh::via1 {x y} {
    variable via1
    variable pad
    contact via1 metal1 metal2 $via1 $pad $x $y
}

# The via-2 pads enclose the contact by 0.09 um all round, which meets the
# two-sided enclosure rules, and the via-3 pads by 0.06 um
proc gh::via2 {x y} {
    variable via2
    contact via2 metal2 metal3 $via2 [expr {$via2 + 0.18}] $x $y
}

proc gh::via3 {x y} {
    variable via3
    contact via3 metal3 metal4 $via3 [expr {$via3 + 0.12}] $x $y
}

# ---- parameters ----------------------------------------------------------------

proc gh::fail {message} {
    return -code error -errorcode {GH PARAMETER} $message
}

# Merge overrides into defaults; an unknown or empty key is refused
proc gh::merge {cell defaults overrides} {
    set merged $defaults
    dict for {key value} $overrides {
        if {![dict exists $defaults $key]} {
            fail "$cell: unknown parameter '$key' (known: [dict keys $defaults])"
        }
        dict set merged $key $value
    }
    dict for {key value} $merged {
        if {$value eq ""} {
            fail "$cell: parameter '$key' is missing"
        }
    }
    return $merged
}

proc gh::number {cell parameters key minimum {integer 0}} {
    set value [dict get $parameters $key]
    if {![string is double -strict $value]} {
        fail "$cell: parameter '$key' = '$value' is not a number"
    }
    if {$integer && ![string is integer -strict $value]} {
        fail "$cell: parameter '$key' = '$value' must be a whole number"
    }
    if {$value < $minimum} {
        fail "$cell: parameter '$key' = $value is below $minimum, the least that can be drawn"
    }
    variable grid
    if {!$integer && abs($value / $grid - round($value / $grid)) > 1e-6} {
        fail "$cell: parameter '$key' = $value is off the $grid um grid"
    }
    return $value
}

# ---- netlist -------------------------------------------------------------------

proc gh::write_netlist {path cell ports parameters lines} {
    variable generator
    set text "* [string repeat - 78]\n"
    append text "* $cell.spice[string repeat { } [expr {max(1, 30 - [string length $cell])}]]generated by $generator\n"
    append text "* [string repeat - 78]\n"
    append text "* Written by layout/$generator from the parameters below; rebuild it with\n"
    append text "* make netlists rather than editing it.\n"
    dict for {key value} $parameters {
        append text [format "*   %-14s %s\n" $key $value]
    }
    append text "\n.subckt $cell [join $ports]\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends $cell\n"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---- build ---------------------------------------------------------------------

# Kit file the generators rely on
proc gh::kit_file {relative} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A $relative]
    if {![file readable $path]} {
        fail "kit file $path is missing"
    }
    return $path
}

# A block has no netlist procedure: its schematic is written apart, in cells/
proc gh::outputs {cell build space} {
    set paths [list \
        [file join $build mag $cell.mag] \
        [file join $build gds $cell.gds] \
        [file join $build lef $cell.lef]]
    if {[namespace which ${space}::netlist] ne ""} {
        lappend paths [file join $build cells $cell.spice]
    }
    return $paths
}

# Draw one primitive and write its views; outputs of an earlier run are removed
# first, so a refused parameter leaves no file behind.
proc gh::build {cell overrides build} {
    variable pins
    variable generator
    variable build_folder $build
    variable current $cell
    lassign [generator_of $cell] name presets
    set space gh::$name
    set outputs [outputs $cell $build $space]
    foreach path [list {*}$outputs [file join $build cells $cell.spice]] {
        file delete -force $path
    }
    if {[namespace which ${space}::draw] eq ""} {
        fail "$cell: no generator of that name in layout/"
    }
    kit_file libs.tech/magic/sky130A.tech
    set parameters [gh::merge $cell [dict merge [${space}::defaults] $presets] $overrides]
    ${space}::check $parameters
    set generator gh_$name.tcl

    # blocks find the primitives' layouts in the build
    set pins {}
    addpath [file join $build mag]
    load $cell -silent
    snap internal
    ${space}::draw $parameters

    lassign $outputs mag gds lef spice
    foreach path $outputs {
        file mkdir [file dirname $path]
    }
    cellname filepath $cell [file dirname $mag]
    save
    gds write $gds
    lef write $lef
    if {$spice ne ""} {
        write_netlist $spice $cell [${space}::ports $parameters] $parameters [${space}::netlist $parameters]
    }
}
