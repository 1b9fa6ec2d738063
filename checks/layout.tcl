# ------------------------------------------------------------------------------
# layout.tcl                  built layouts as read by the layout queries
# ------------------------------------------------------------------------------

namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lambda ""
    variable folder ""
    variable files {}

    # .mag sections that hold no paint
    variable plain_sections {checkpaint labels properties end}
}

proc layout::fail {message} {
    return -code error -errorcode {LAYOUT} $message
}

proc layout::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---- kit -----------------------------------------------------------------------

# The kit's set-up is sourced under the same guard as the generators' build, so
# that a missing kit stops the query with a message.
proc layout::kit {} {
    variable root
    variable lambda
    source [file join $root layout gh.tcl]
    if {[catch {uplevel #0 [list source [gh::kit_file libs.tech/magic/sky130A.magicrc]]} message]} {
        fail $message
    }
    if {[catch {tech name} name] || $name ne "sky130A"} {
        fail "the sky130A technology did not load"
    }

    # lambda in um, from the internal grid before any cell can change it
    lassign [tech lambda] internal per_lambda
    set lambda [expr {round([cif scale out] * $per_lambda / $internal * 1e6) / 1e6}]
}

# Canonical names of a layer; Magic prints an unknown name instead of raising it
proc layout::canonical {name} {
    set names [tech layers $name]
    if {![llength $names]} {
        fail "layer '$name' is not a layer of sky130A"
    }
    return $names
}

# Device records of every extraction style in the technology file, each as
# the canonical device layers and every other name the record gives
proc layout::device_records {} {
    set text [regsub -all {\\\n} [read_text [tech filename]] " "]
    set inside 0
    set records {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            extract { set inside 1 }
            end     { set inside 0 }
            device {
                if {!$inside || [llength $words] < 4} {
                    continue
                }
                set layers {}
                foreach name [split [lindex $words 3] ,] {
                    lappend layers {*}[canonical $name]
                }
                set others {}
                foreach word [lrange $words 4 end] {
                    if {![regexp {[=<>]} $word]} {
                        lappend others {*}[split [string trimleft $word *+] ,]
                    }
                }
                lappend records [list $layers $others]
            }
        }
    }
    if {![llength $records]} {
        fail "the technology file [tech filename] holds no device record"
    }
    return $records
}

# Every layer the kit's extraction rules turn into a device
proc layout::device_layers {} {
    set layers {}
    foreach record [device_records] {
        foreach layer [lindex $record 0] {
            dict set layers $layer 1
        }
    }
    return [dict keys $layers]
}

# Planes of the wells, and the device layers whose records take their body
# from a layer of those planes, as {planes layers}
proc layout::well_devices {planes} {
    set wells {}
    foreach name {nwell dnwell} {
        if {![dict exists $planes $name]} {
            fail "the technology file [tech filename] has no $name"
        }
        dict set wells [dict get $planes $name] 1
    }
    set layers {}
    foreach record [device_records] {
        lassign $record devices others
        foreach name $others {
            if {[dict exists $planes $name] && [dict exists $wells [dict get $planes $name]]} {
                foreach layer $devices {
                    dict set layers $layer 1
                }
            }
        }
    }
    if {![dict size $layers]} {
        fail "no device record of [tech filename] names a well"
    }
    return [list [dict keys $wells] [dict keys $layers]]
}

# Plane of every name and alias in the technology file's types section
proc layout::planes {} {
    set inside 0
    set planes {}
    foreach line [split [read_text [tech filename]] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            types   { set inside 1; continue }
            end     { set inside 0; continue }
        }
        if {!$inside || [llength $words] != 2 || [string match #* [lindex $words 0]]} {
            continue
        }
        set plane [string trimleft [lindex $words 0] -]
        foreach name [split [lindex $words 1] ,] {
            dict set planes $name $plane
        }
    }
    if {![dict size $planes]} {
        fail "the technology file [tech filename] holds no types section"
    }
    return $planes
}

# Pairs of layers that Magic composes into a device layer, and the layers each
# contact stands for, from the compose and contact sections; names canonical
proc layout::compositions {layers} {
    set section ""
    set pairs {}
    set residues {}
    foreach line [split [read_text [tech filename]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 1 && [lindex $words 0] in {compose contact end}} {
            set section [expr {[lindex $words 0] eq "end" ? "" : [lindex $words 0]}]
            continue
        }
        if {[string match #* [lindex $words 0]]} {
            continue
        }
        if {$section eq "compose" && [lindex $words 0] in {compose decompose}} {
            set device [lindex [canonical [lindex $words 1]] 0]
            if {$device ni $layers} {
                continue
            }
            foreach {a b} [lrange $words 2 end] {
                lappend pairs [list [lindex [canonical $a] 0] [lindex [canonical $b] 0]]
            }
        } elseif {$section eq "contact" && [llength $words] > 1 && [lindex $words 0] ne "stackable"} {
            dict set residues [lindex [canonical [lindex $words 0]] 0] \
                [lmap name [lrange $words 1 end] {lindex [canonical $name] 0}]
        }
    }
    if {![llength $pairs]} {
        fail "the technology file [tech filename] composes no device layer"
    }
    return [dict create pairs [lsort -unique $pairs] residues $residues]
}

# ---- primitives ----------------------------------------------------------------

proc layout::primitives {} {
    variable root
    set path [file join $root Makefile]
    if {![file readable $path]} {
        fail "$path is missing, so the primitives are unknown"
    }
    if {![regexp -line {^PRIMITIVES\s*:?=\s*(.*)$} [read_text $path] -> names] || ![llength $names]} {
        fail "$path has no PRIMITIVES line"
    }
    return $names
}

# ---- .mag files ----------------------------------------------------------------

# Paint, uses and scale of one .mag file; anything Magic would not write is
# refused, because Magic itself only warns and loads what it can.
proc layout::read_mag {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set lines [split [string trimright [read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        fail "$path is garbled: the first line is not 'magic'"
    }
    if {[string trim [lindex $lines end]] ne "<< end >>"} {
        fail "$path is garbled: it does not end with << end >>"
    }

    set scale {1 1}
    set tech ""
    set uses {}
    set placements {}
    set paint {}
    set triangles {}
    set section ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set where "$path line $number"
        if {[regexp {^<< (\S+) >>$} [string trim $line] -> section]} {
            continue
        }
        switch -- [lindex $words 0] {
            magic {}
            tech {
                set tech [lindex $words 1]
            }
            magscale {
                set scale [integers $where [lrange $words 1 end] 2]
            }
            timestamp {
                integers $where [lrange $words 1 end] 1
            }
            rect - tri {
                set corners [integers $where [lrange $words 1 4] 4]
                if {$section eq ""} {
                    fail "$where is garbled: paint before any layer"
                }
                dict lappend paint $section $corners
                if {[lindex $words 0] eq "tri"} {
                    dict lappend triangles $section $corners
                }
            }
            use {
                if {[llength $words] < 2 || [llength $words] > 4} {
                    fail "$where is garbled: '$line'"
                }
                lappend uses [lrange $words 1 end]
                lappend placements [dict create cell [lindex $words 1] \
                    transform {1 0 0 0 1 0} array {0 0 0 0 0 0}]
            }
            array - transform {
                set numbers [integers $where [lrange $words 1 end] 6]
                if {![llength $placements]} {
                    fail "$where is garbled: [lindex $words 0] before any use"
                }
                lset placements end [dict replace [lindex $placements end] [lindex $words 0] $numbers]
            }
            box {
                integers $where [lrange $words 1 end] 4
            }
            rlabel - flabel - port - string - parameters {}
            default {
                fail "$where is garbled: '$line'"
            }
        }
    }
    if {$tech ne "sky130A"} {
        fail "$path is not a sky130A layout (tech '$tech')"
    }
    return [dict create path $path scale $scale uses $uses placements $placements \
        paint $paint triangles $triangles]
}

proc layout::integers {where words count} {
    if {[llength $words] != $count} {
        fail "$where is garbled: $count numbers wanted"
    }
    foreach word $words {
        if {![string is integer -strict $word]} {
            fail "$where is garbled: '$word' is not a whole number"
        }
    }
    return $words
}

# ---- loading -------------------------------------------------------------------

# Read the layout named by an environment variable and every cell below it,
# from its own folder only, then load it into Magic; returns the top cell
proc layout::read_layout {variable_name} {
    variable folder
    variable files
    if {![info exists ::env($variable_name)] || $::env($variable_name) eq ""} {
        fail "$variable_name does not name a layout"
    }
    set path [file normalize $::env($variable_name)]
    if {[file extension $path] ne ".mag"} {
        fail "$path is not a .mag file"
    }
    set folder [file dirname $path]
    set top [file rootname [file tail $path]]

    set files {}
    set waiting [list $top]
    while {[llength $waiting]} {
        set waiting [lassign $waiting cell]
        if {[dict exists $files $cell]} {
            continue
        }
        set file [file join $folder $cell.mag]
        if {$cell ne $top && ![file exists $file]} {
            fail "$file is missing, a cell used in $top"
        }
        set scanned [read_mag $file]
        foreach use [dict get $scanned uses] {
            lassign $use child id place
            if {$place ne "" && [file normalize [file join $folder $place]] ne $folder} {
                fail "$cell takes $child from $place, outside $folder"
            }
            lappend waiting $child
        }
        dict set files $cell $scanned
    }
    variable plain_sections
    dict for {cell scanned} $files {
        foreach section [dict keys [dict get $scanned paint]] {
            if {$section ni $plain_sections && ![string match error_* $section]
                    && [catch {canonical $section} message]} {
                fail "[dict get $scanned path]: $message"
            }
        }
    }

    # Magic reads the same folder and nothing else
    path search [list $folder]
    load $top -silent
    select top cell
    expand
    dict for {cell scanned} $files {
        set listed [lsort -unique [lmap use [dict get $scanned uses] {lindex $use 0}]]
        set loaded [lsort -unique [cellname list children $cell]]
        if {$listed ne $loaded} {
            fail "Magic read the children of $cell as '$loaded', the file lists '$listed'"
        }
    }
    return $top
}

# Cells below a top cell, the top included, without looking inside the cells
# of the stop list
proc layout::cells_below {top stop} {
    set found [list $top]
    set waiting [list $top]
    while {[llength $waiting]} {
        set waiting [lassign $waiting cell]
        if {$cell in $stop} {
            continue
        }
        foreach child [cellname list children $cell] {
            if {$child ni $found} {
                lappend found $child
                lappend waiting $child
            }
        }
    }
    return $found
}

# Flatten a loaded cell into a scratch cell, composing paint across cells as
# Magic does, and read it back from a scratch folder; returns the scanned file
proc layout::flat_copy {cell scratch} {
    set flat ${cell}__flat
    if {$flat in [cellname list allcells]} {
        fail "a cell named $flat is already loaded, so $cell cannot be flattened"
    }
    load $cell -silent
    if {[catch {flatten -nolabels $flat} message]} {
        fail "Magic did not flatten $cell: $message"
    }
    if {$flat ni [cellname list allcells]} {
        fail "Magic did not flatten $cell"
    }
    load $flat -silent
    cellname filepath $flat $scratch
    if {[catch {save} message] || ![file exists [file join $scratch $flat.mag]]} {
        fail "the flattened $cell could not be written to $scratch"
    }
    return [read_mag [file join $scratch $flat.mag]]
}

# Paint of the given layers drawn in a cell itself, as {layer x1 y1 x2 y2} in um
proc layout::painted {cell layers} {
    variable files
    variable lambda
    variable plain_sections
    set scanned [dict get $files $cell]
    lassign [dict get $scanned scale] multiply divide
    set unit [expr {$lambda * $multiply / double($divide)}]
    set found {}
    dict for {section rects} [dict get $scanned paint] {
        if {$section in $plain_sections || [string match error_* $section]} {
            continue
        }
        set wanted 0
        foreach name [canonical $section] {
            if {$name in $layers} {
                set wanted 1
            }
        }
        if {!$wanted} {
            continue
        }
        foreach rect $rects {
            lappend found [list $section {*}[lmap value $rect {expr {$value * $unit}}]]
        }
    }
    return $found
}

proc layout::format_rect {rect} {
    return [format "(%.3f %.3f %.3f %.3f)" {*}$rect]
}

# ---- verdict -------------------------------------------------------------------

# One line on stdout, after whatever Magic printed; exit 1 unless passed
proc layout::verdict {query passed text} {
    puts "$query: [expr {$passed ? "PASS" : "FAIL"}] $text"
    flush stdout
    exit [expr {$passed ? 0 : 1}]
}

# Run a query's main procedure; a failure to read or decide is a FAIL. A test
# that sets layout::library before sourcing a query takes its procedures only.
proc layout::run {query body} {
    variable library
    if {[info exists library]} {
        return
    }
    if {[info commands ::tech] eq ""} {
        verdict $query 0 "the query runs inside Magic (magic -dnull -noconsole -norcfile checks/$query.tcl)"
    }
    if {[catch {uplevel #0 $body} message]} {
        if {$::errorCode ne "LAYOUT"} {
            puts stderr $::errorInfo
        }
        verdict $query 0 $message
    }
}
