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

    set faults {}
    foreach cell $blocks {
        foreach entry [devices_in $cell $layers] {
            lassign $entry layer count box
            set shapes [expr {$count == 1 ? "" : " ($count shapes)"}]
            lappend faults "$layer in $cell at [layout::format_rect $box] um$shapes"
        }
    }
    if {[llength $faults]} {
        layout::verdict primitives 0 "$top: device layers outside any primitive: [join $faults {; }]"
    }
    layout::verdict primitives 1 \
        "$top: every device is inside a primitive ([join [lsort $placed] {, }]; blocks [join $blocks {, }] hold none)"
}

layout::run primitives primitives::main
