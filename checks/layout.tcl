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

# Taps and device terminals as {taps terminals}, names canonical, each with
# the contacts that stand on it. A tap is a layer that the connect section
# joins to a well. A terminal is a layer that a device record with a well for
# its body names, such as a transistor's source and drain diffusion; taps and
# device layers are left out.
proc layout::taps_and_terminals {planes layers residues} {
    lassign [well_devices $planes] well_planes
    set section 0
    set taps {}
    foreach line [split [read_text [tech filename]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 1 && [lindex $words 0] in {connect end}} {
            set section [expr {[lindex $words 0] eq "connect"}]
            continue
        }
        if {!$section || [llength $words] < 2 || [string match #* [lindex $words 0]]} {
            continue
        }
        set names [split [string map {* ""} [join [lrange $words 0 1] ,]] ,]
        set wells [lmap name $names {
            expr {[dict exists $planes $name] && [dict get $planes $name] in $well_planes ? $name : [continue]}
        }]
        if {![llength $wells]} {
            continue
        }
        foreach name $names {
            if {[dict exists $planes $name] && [dict get $planes $name] ni $well_planes} {
                set layer [lindex [canonical $name] 0]
                if {$layer ni $layers} {
                    dict set taps $layer 1
                }
            }
        }
    }
    if {![dict size $taps]} {
        fail "the connect section of [tech filename] ties no tap to a well"
    }

    set terminals {}
    foreach record [device_records] {
        lassign $record devices others
        set bodies [lmap name $others {
            expr {[dict exists $planes $name] && [dict get $planes $name] in $well_planes ? $name : [continue]}
        }]
        if {![llength $bodies]} {
            continue
        }
        foreach name $others {
            if {![dict exists $planes $name] || [dict get $planes $name] in $well_planes} {
                continue
            }
            set layer [lindex [canonical $name] 0]
            if {$layer ni $layers && ![dict exists $taps $layer]} {
                dict set terminals $layer 1
            }
        }
    }

    # contacts standing on either
    dict for {contact parts} $residues {
        foreach part $parts {
            foreach kind {taps terminals} {
                if {[dict exists [set $kind] $part]} {
                    dict set $kind $contact 1
                }
            }
        }
    }
    return [list [dict keys $taps] [dict keys $terminals]]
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

# Paint, placements and scale of one .mag file; anything Magic would not
# write is refused, because Magic itself only warns and loads what it can.
# A refusal's error code is {LAYOUT kind path line record}, so that a query
# can word it its own way; kind is the record's keyword or one of missing,
# first, end, tech, empty, orphan, label, record and untransformed.
proc layout::read_mag {path} {
    if {![file isfile $path] || ![file readable $path]} {
        garbled missing $path 0 "" "$path is missing"
    }
    set lines [split [string trimright [read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        garbled first $path 1 [lindex $lines 0] "$path is garbled: the first line is not 'magic'"
    }
    if {[string trim [lindex $lines end]] ne "<< end >>"} {
        garbled end $path [llength $lines] [lindex $lines end] "$path is garbled: it does not end with << end >>"
    }

    set scale {1 1}
    set scale_line 0
    set tech ""
    set tech_line 0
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
        set keyword [lindex $words 0]
        set record [list $path $number $line]
        switch -- $keyword {
            magic {}
            tech {
                set tech [lindex $words 1]
                set tech_line $number
            }
            magscale {
                set scale [integers $record [lrange $words 1 end] 2]
                set scale_line $number
                if {[lindex $scale 0] <= 0 || [lindex $scale 1] <= 0} {
                    garbled magscale {*}$record "$where is garbled: magscale $scale"
                }
            }
            timestamp {
                integers $record [lrange $words 1 end] 1
            }
            rect - tri {
                set count [expr {$keyword eq "rect" ? 4 : 5}]
                set corners [integers $record [lrange $words 1 4] 4]
                if {[llength $words] != $count + 1} {
                    garbled $keyword {*}$record "$where is garbled: '$line'"
                }
                if {$section eq ""} {
                    garbled $keyword {*}$record "$where is garbled: paint before any layer"
                }
                lassign $corners x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    garbled empty {*}$record "$where is garbled: empty rectangle"
                }
                dict lappend paint $section $corners
                if {$keyword eq "tri"} {
                    dict lappend triangles $section $number
                }
            }
            use {
                if {[llength $words] < 3 || [llength $words] > 4} {
                    garbled use {*}$record "$where is garbled: '$line'"
                }
                lassign $words - cell id folder
                lappend placements [dict create cell $cell id [string trimleft $id *] folder $folder \
                    transform {} array {} line $number]
            }
            array - transform {
                set numbers [integers $record [lrange $words 1 end] 6]
                if {![llength $placements]} {
                    garbled orphan {*}$record "$where is garbled: $keyword before any use"
                }
                lset placements end [dict replace [lindex $placements end] $keyword $numbers]
            }
            box {
                integers $record [lrange $words 1 end] 4
            }
            rlabel - flabel - label - port - string {
                if {$section ni {labels properties}} {
                    garbled label {*}$record "$where is garbled: '$keyword' outside the labels"
                }
            }
            parameters {}
            default {
                garbled record {*}$record "$where is garbled: '$line'"
            }
        }
    }
    if {$tech ne "sky130A"} {
        garbled tech $path $tech_line "tech $tech" "$path is not a sky130A layout (tech '$tech')"
    }
    foreach placement $placements {
        if {![llength [dict get $placement transform]]} {
            set line [dict get $placement line]
            garbled untransformed $path $line [lindex $lines $line-1] \
                "$path line $line is garbled: use [dict get $placement id] has no transform"
        }
    }
    return [dict create path $path scale $scale scale_line $scale_line placements $placements \
        paint $paint triangles $triangles]
}

proc layout::garbled {kind path number record message} {
    return -code error -errorcode [list LAYOUT $kind $path $number $record] $message
}

# Whole numbers of a record given as {path line text}
proc layout::integers {record words count} {
    lassign $record path number line
    set kind [lindex [regexp -all -inline {\S+} $line] 0]
    if {[llength $words] != $count} {
        garbled $kind {*}$record "$path line $number is garbled: $count numbers wanted"
    }
    foreach word $words {
        if {![string is integer -strict $word]} {
            garbled $kind {*}$record "$path line $number is garbled: '$word' is not a whole number"
        }
    }
    return $words
}

# ---- transforms ----------------------------------------------------------------

# A transform is {a b c d e f}: x' = a x + b y + c, y' = d x + e y + f
proc layout::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

# A rectangle {x1 y1 x2 y2} under a transform, corners ordered again
proc layout::place {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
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
        foreach placement [dict get $scanned placements] {
            set child [dict get $placement cell]
            set place [dict get $placement folder]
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
        set listed [lsort -unique [lmap placement [dict get $scanned placements] {dict get $placement cell}]]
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

# Bounding box of rectangles, empty for none
proc layout::bounds {rects} {
    set box {}
    foreach rect $rects {
        if {![llength $box]} {
            set box $rect
            continue
        }
        lassign $box x1 y1 x2 y2
        lassign $rect a1 b1 a2 b2
        set box [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
    }
    return $box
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
        if {[lindex $::errorCode 0] ne "LAYOUT"} {
            puts stderr $::errorInfo
        }
        verdict $query 0 $message
    }
}
