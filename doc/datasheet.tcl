# ------------------------------------------------------------------------------
# datasheet.tcl               the tables of doc/datasheet.rst from the sign-off
# ------------------------------------------------------------------------------

# Reads the report of the last sign-off, build/signoff/grainhold/report.json,
# and the figures of every corner beside it, spec/values.csv, and writes into
# doc/datasheet.rst, between its two datasheet markers, the specification
# table of gh_th_diff (each row's limit, its worst figure over the corners,
# the corner where it falls and the figure at tt_27) and the per-corner
# table, and into doc/plots/corners.dat the figures that doc/corners.gp
# plots. The document names the run, the commit and the date: the commit is
# the checkout's, and every input that the report lists must match it by its
# sha256, or the script fails. A missing report, a missing row or a figure
# it cannot parse fails it too.
#
#   tclsh doc/datasheet.tcl ?-report FILE? ?-doc FILE? ?-data FILE?

package require json
package require csv
package require sha256

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies doc_section.tcl]
source [file join $root studies options.tcl]

namespace eval datasheet {
    # the specification's rows of gh_th_diff and of its driver gh_clkdrv
    variable rows {
        sfdr swing pedestal_neg pedestal_zero pedestal_pos pedestal_corners noise droop
        settling current clkdrv_bias clkdrv_edge clkdrv_edge_dummy sfdr_stretch area
    }
    variable corners {tt_27 tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}
    variable command "tclsh doc/datasheet.tcl"
}

proc datasheet::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path cannot be read: run make signoff"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---- report --------------------------------------------------------------------

# The spec items of the report as a dict from name to text, and its verdict
proc datasheet::report {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {verdict checks inputs} {
        if {[catch {dict exists $report $key} present] || !$present} {
            error "$path holds no '$key'"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "$path holds no spec check with items"
    }
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        if {![dict exists $item name] || ![dict exists $item text]} {
            error "$path: a spec item without a name or a text: $item"
        }
        dict set items [dict get $item name] [dict get $item text]
    }
    # stretch rows, the specification's goals, stand among the notes
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\w+), [^:]+: (.*)$} $note -> name text]} {
                dict set items $name $text
            }
        }
    }
    return [dict create verdict [dict get $report verdict] items $items inputs [dict get $report inputs]]
}

proc datasheet::number {text what} {
    if {![string is double -strict $text] || $text != $text || abs($text) == Inf} {
        error "$what '$text' is not a finite number"
    }
    return $text
}

# "VALUE UNIT (at least A, at most B) at WHERE; ..." as a dict of value, unit,
# min, max and where
proc datasheet::item {name text} {
    if {![regexp {^(\S+) (\S+) \(([^)]*)\) at ([^;]+)} $text -> value unit limits where]} {
        error "row $name: cannot read '$text'"
    }
    set result [dict create value [number $value "row $name's figure"] unit $unit \
        where [string trim $where] min "" max ""]
    foreach part [split $limits ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> bound]} {
            dict set result min [number $bound "row $name's least"]
        } elseif {[regexp {^at most (\S+)$} $part -> bound]} {
            dict set result max [number $bound "row $name's most"]
        } else {
            error "row $name: cannot read the limit '$part'"
        }
    }
    if {[dict get $result min] eq "" && [dict get $result max] eq ""} {
        error "row $name: no limit in '$text'"
    }
    return $result
}

# Figures of every row and corner: a dict from row to a list of {where value}
proc datasheet::values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path line $number: wanted 5 fields, not '$line'"
        }
        lassign $fields row where value
        dict lappend result $row [list $where [number $value "$path line $number: value"]]
    }
    return $result
}

# ---- figures -------------------------------------------------------------------

# Margin of a value to its limits; the worst is the least
proc datasheet::margin {value min max} {
    set margins {}
    if {$min ne ""} {
        lappend margins [expr {$value - $min}]
    }
    if {$max ne ""} {
        lappend margins [expr {$max - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The entry {where value} of least margin; the first of equal ones
proc datasheet::worst {entries min max} {
    if {![llength $entries]} {
        error "no figure to pick the worst of"
    }
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[margin [lindex $entry 1] $min $max] < [margin [lindex $worst 1] $min $max]} {
            set worst $entry
        }
    }
    return $worst
}

proc datasheet::met {value min max} {
    return [expr {[margin $value $min $max] >= 0 ? "met" : "missed"}]
}

proc datasheet::limit {min max unit} {
    if {$min ne "" && $max ne ""} {
        return "$min to $max $unit"
    }
    return [expr {$min ne "" ? "at least $min $unit" : "at most $max $unit"}]
}

proc datasheet::figure {value} {
    return [format %.4g $value]
}

# Corner name of a where such as "tt_27 fin_bin=61" or "tt_27, 3sigma of 40 samples"
proc datasheet::corner {where} {
    return [lindex [split [string map {, " "} $where]] 0]
}

# Row dicts of the specification table
proc datasheet::table_rows {report values} {
    variable rows
    set result {}
    foreach name $rows {
        if {![dict exists $report items $name]} {
            error "the report holds no row $name"
        }
        set item [item $name [dict get $report items $name]]
        # a row of no corner, such as the area, has its one figure
        if {[dict exists $values $name]} {
            set entries [dict get $values $name]
            set typical [lmap entry $entries {
                expr {[corner [lindex $entry 0]] eq "tt_27" ? [figure [lindex $entry 1]] : [continue]}
            }]
        } else {
            set entries [list [list [dict get $item where] [dict get $item value]]]
            set typical [list [figure [dict get $item value]]]
        }
        # the report's own worst figure counts beside those of the corners
        lappend entries [list [dict get $item where] [dict get $item value]]
        lassign [worst $entries [dict get $item min] [dict get $item max]] where value
        lappend result [dict create name $name unit [dict get $item unit] \
            limit [limit [dict get $item min] [dict get $item max] [dict get $item unit]] \
            worst $value where $where typical [join $typical " / "] \
            met [met $value [dict get $item min] [dict get $item max]]]
    }
    return $result
}

# Figures of one row at each corner, the first where of each corner that matches PATTERN
proc datasheet::by_corner {values row pattern} {
    variable corners
    if {![dict exists $values $row]} {
        error "the figures hold no row $row"
    }
    set result [dict create]
    foreach entry [dict get $values $row] {
        lassign $entry where value
        set corner [corner $where]
        if {[string match $pattern $where] && ![dict exists $result $corner]} {
            dict set result $corner $value
        }
    }
    foreach corner $corners {
        if {![dict exists $result $corner]} {
            error "the figures hold no $row at $corner"
        }
    }
    return $result
}

# ---- provenance ----------------------------------------------------------------

# The commit of the checkout, after every input of the report matched it
proc datasheet::commit {report project} {
    dict for {path digest} [dict get $report inputs] {
        set file [file join $project $path]
        if {![file isfile $file]} {
            error "the report's input $path is not in this checkout"
        }
        if {[sha2::sha256 -hex -file $file] ne $digest} {
            error "the report's input $path differs from this checkout; run make signoff again"
        }
    }
    set was [pwd]
    cd $project
    try {
        set commit [exec git rev-parse --short HEAD]
        set dirty [exec git status --porcelain --untracked-files=no -- {*}[dict keys [dict get $report inputs]]]
    } finally {
        cd $was
    }
    return [list $commit [expr {$dirty ne ""}]]
}

# ---- document ------------------------------------------------------------------

proc datasheet::text {rows values provenance} {
    variable corners
    variable command
    lassign $provenance run commit dirty date verdict
    set lines [list [doc_section::begin datasheet $command] "" \
        "The tables below come from the report of \`\`$run\`\` of $date on commit $commit[expr {$dirty ? " with local changes to its inputs" : ""}]," \
        "whose verdict was $verdict, and from the figures of every corner beside it." ""]
    set table {}
    foreach row $rows {
        lappend table [list [dict get $row name] [dict get $row limit] \
            "[figure [dict get $row worst]] [dict get $row unit]" [dict get $row where] \
            [dict get $row typical] [dict get $row met]]
    }
    lappend lines [doc_section::list_table "Specification of gh_th_diff, worst over the corners ($command)" \
        {Row Limit "Worst figure" "Where" "tt_27" "Verdict"} $table "16 14 12 22 14 8"] ""
    set sfdr13 [by_corner $values sfdr "* fin_bin=13*"]
    set sfdr61 [by_corner $values sfdr "* fin_bin=61*"]
    set noise [by_corner $values noise *]
    set droop [by_corner $values droop *]
    set current [by_corner $values current *]
    set pedestal [by_corner $values pedestal_corners *]
    set table {}
    foreach corner $corners {
        lappend table [list $corner \
            [format %.2f [dict get $sfdr13 $corner]] [format %.2f [dict get $sfdr61 $corner]] \
            [format %.1f [dict get $noise $corner]] [format %.4f [dict get $pedestal $corner]] \
            [format %.4f [dict get $droop $corner]] [format %.4f [dict get $current $corner]]]
    }
    lappend lines [doc_section::list_table "gh_th_diff at each corner ($command)" \
        {Corner "SFDR, fin_bin 13 (dB)" "SFDR, fin_bin 61 (dB)" "noise (uV)" "pedestal (mV)"
            "droop (mV)" "current (uA)"} $table] "" [doc_section::end datasheet]
    return [join $lines \n]
}

proc datasheet::data {values} {
    variable corners
    set sfdr13 [by_corner $values sfdr "* fin_bin=13*"]
    set sfdr61 [by_corner $values sfdr "* fin_bin=61*"]
    set noise [by_corner $values noise *]
    set lines [list "# generated by doc/datasheet.tcl from the last sign-off; do not edit" \
        "# index corner sfdr_13_db sfdr_61_db noise_uv"]
    set index 0
    foreach corner $corners {
        lappend lines [format "%d %s %.3f %.3f %.3f" [incr index] $corner \
            [dict get $sfdr13 $corner] [dict get $sfdr61 $corner] [dict get $noise $corner]]
    }
    return [join $lines \n]\n
}

proc datasheet::main {arguments} {
    global root
    if {[catch {options::parse $arguments [dict create report [file join $root build signoff grainhold report.json] \
            doc [file join $root doc datasheet.rst] data [file join $root doc plots corners.dat] project $root] \
            "usage: tclsh doc/datasheet.tcl ?-report FILE? ?-doc FILE? ?-data FILE? ?-project FOLDER?"} settings]} {
        puts stderr $settings
        return 2
    }
    dict with settings {}
    if {[catch {
        set parsed [datasheet::report $report]
        set values [datasheet::values [file join [file dirname $report] spec values.csv]]
        set rows [datasheet::table_rows $parsed $values]
        lassign [datasheet::commit $parsed $project] commit dirty
        set date [clock format [file mtime $report] -format "%Y-%m-%d" -gmt 1]
        set text [datasheet::text $rows $values \
            [list "signoff run signoff/grainhold.toml" $commit $dirty $date [dict get $parsed verdict]]]
        doc_section::write $doc datasheet $text "grainhold gh_th_diff Datasheet" $datasheet::command
        set channel [open $data w]
        puts -nonewline $channel [datasheet::data $values]
        close $channel
    } message]} {
        puts stderr "error: $message"
        return 1
    }
    foreach row $rows {
        if {[dict get $row met] ne "met"} {
            puts "missed: [dict get $row name] [datasheet::figure [dict get $row worst]] [dict get $row unit] at [dict get $row where]"
        }
    }
    puts "datasheet: [llength $rows] rows from $report, commit $commit"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [datasheet::main $::argv]
}
