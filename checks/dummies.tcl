# ------------------------------------------------------------------------------
# dummies.tcl                 dummy devices at both ends of every matched row
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval dummies {
    variable matched {gh_swpair gh_mimpair gh_pmirror gh_nmirror gh_swsingle gh_mimsingle gh_tgswitch gh_psource}

    # um; coordinates are whole grid steps, so this only absorbs rounding
    variable tolerance 1e-6
}

# ---- extraction ----------------------------------------------------------------

# Device records of an .ext file as {model x y terminals}, x y being the
# corner Magic records, in .ext units. The substrate is left out: what makes a
# dummy is its gate and channel, or both plates, on one net.
proc dummies::ext_devices {path} {
    if {![file readable $path]} {
        layout::fail "$path is missing"
    }
    set devices {}
    set number 0
    foreach line [split [layout::read_text $path] \n] {
        incr number
        if {![string match "device *" $line]} {
            continue
        }
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        lassign $words - class model x1 y1 x2 y2
        set rest [lrange $words 7 end]
        set first [lsearch -regexp $rest {^"}]
        set triples [lrange $rest [expr {$first + 1}] end]
        if {![string is integer -strict $x1] || ![string is integer -strict $y1] || $first < 0
                || ![llength $triples] || [llength $triples] % 3} {
            layout::fail "$path line $number is a device record that cannot be read"
        }
        set terminals {}
        foreach {name length attributes} $triples {
            lappend terminals [string trim $name \"]
        }
        lappend devices [list $model $x1 $y1 $terminals]
    }
    return $devices
}

# Extract one flat primitive into a folder; returns its devices with the
# bounding box of each in um
proc dummies::extract_cell {cell folder layers} {
    load $cell -silent
    if {[catch {
        extract path $folder
        extract all
    } message]} {
        layout::fail "extraction of $cell failed: $message"
    }
    set unit [cif scale out]

    set regions [regions [lmap shape [layout::painted $cell $layers] {lrange $shape 1 end}]]
    set devices {}
    foreach record [ext_devices [file join $folder $cell.ext]] {
        lassign $record model x y terminals
        set centre [list [expr {($x + 0.5) * $unit}] [expr {($y + 0.5) * $unit}]]
        set box [region_at $regions $centre]
        if {$box eq ""} {
            layout::fail "$cell: the $model at [format {%.3f %.3f} {*}$centre] um lies on no device layer"
        }
        lappend devices [dict create model $model box $box terminals $terminals]
    }
    if {![llength $devices]} {
        layout::fail "$cell holds no device"
    }
    return $devices
}

# ---- geometry ------------------------------------------------------------------

proc dummies::touching {a b} {
    variable tolerance
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$x > -$tolerance && $y > -$tolerance && ($x > $tolerance || $y > $tolerance)}]
}

# Groups of touching rectangles, each as {bounding-box rects}
proc dummies::regions {rects} {
    set count [llength $rects]
    set group {}
    for {set index 0} {$index < $count} {incr index} {
        lappend group $index
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touching [lindex $rects $i] [lindex $rects $j]]} {
                set from [lindex $group $j]
                set to [lindex $group $i]
                set group [lmap value $group {expr {$value == $from ? $to : $value}}]
            }
        }
    }
    set members {}
    foreach rect $rects id $group {
        dict lappend members $id $rect
    }
    set found {}
    dict for {id list} $members {
        lappend found [list [layout::bounds $list] $list]
    }
    return $found
}

proc dummies::region_at {regions point} {
    lassign $point x y
    foreach region $regions {
        lassign $region box rects
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                return $box
            }
        }
    }
    return ""
}

# Devices whose heights overlap share a row; rows from the bottom up, each
# from left to right
proc dummies::rows {devices} {
    variable tolerance
    set sorted [lsort -real -command {apply {{a b} {
        expr {[lindex [dict get $a box] 1] < [lindex [dict get $b box] 1] ? -1 :
              [lindex [dict get $a box] 1] > [lindex [dict get $b box] 1] ? 1 : 0}
    }}} $devices]
    set rows {}
    set row {}
    set top ""
    foreach device $sorted {
        lassign [dict get $device box] x1 y1 x2 y2
        if {[llength $row] && $y1 >= $top - $tolerance} {
            lappend rows $row
            set row {}
        }
        lappend row $device
        set top [expr {$top eq "" || [llength $row] == 1 ? $y2 : max($top, $y2)}]
    }
    if {[llength $row]} {
        lappend rows $row
    }
    return [lmap row $rows {lsort -real -command dummies::leftward $row}]
}

proc dummies::leftward {a b} {
    lassign [dict get $a box] ax1 - ax2
    lassign [dict get $b box] bx1 - bx2
    set difference [expr {($ax1 + $ax2) - ($bx1 + $bx2)}]
    return [expr {$difference < 0 ? -1 : $difference > 0 ? 1 : 0}]
}

# ---- judgement -----------------------------------------------------------------

proc dummies::is_dummy {device} {
    return [expr {[llength [lsort -unique [dict get $device terminals]]] == 1}]
}

# Faults of one primitive: each row's end device that is not a dummy
proc dummies::faults {cell devices} {
    set faults {}
    set number 0
    foreach row [rows $devices] {
        incr number
        foreach end {left right} device [list [lindex $row 0] [lindex $row end]] {
            if {[is_dummy $device]} {
                continue
            }
            lassign [dict get $device box] x1 y1 x2 y2
            lappend faults [format "%s row %d %s end is active (%s at x %.3f to %.3f um, y %.3f to %.3f um, nets %s)" \
                $cell $number $end [dict get $device model] $x1 $x2 $y1 $y2 [join [dict get $device terminals] { }]]
        }
    }
    return $faults
}

# ---- query ---------------------------------------------------------------------

proc dummies::main {} {
    variable matched
    layout::kit
    set primitives [layout::primitives]
    foreach cell $matched {
        if {$cell ni $primitives} {
            layout::fail "$cell has matched rows but is not in the Makefile's PRIMITIVES"
        }
    }
    set top [layout::read_layout GH_LAYOUT]
    set layers [layout::device_layers]
    set cells [lmap cell [layout::cells_below $top $primitives] {
        expr {$cell in $matched ? $cell : [continue]}
    }]
    if {![llength $cells]} {
        layout::fail "$top places none of [join $matched {, }]"
    }

    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base gh_dummies_[pid]]
    file mkdir $folder
    set faults {}
    set counts {}
    try {
        foreach cell [lsort $cells] {
            set devices [extract_cell $cell $folder $layers]
            lappend faults {*}[faults $cell $devices]
            set count [llength [rows $devices]]
            lappend counts "$cell [expr {$count == 1 ? "1 row" : "$count rows"}]"
        }
    } finally {
        file delete -force $folder
    }
    if {[llength $faults]} {
        layout::verdict dummies 0 "$top: [join $faults {; }]"
    }
    layout::verdict dummies 1 "$top: every row ends in a dummy at both ends ([join $counts {, }])"
}

layout::run dummies dummies::main
