# ------------------------------------------------------------------------------
# pedestal.tcl                pedestal against input, ngspice beside the model
# ------------------------------------------------------------------------------

# The nine readings of pedsweep and pedsweep_se are held against
# terms::pedestal of the switch as drawn, at the gate edge each run measured.
# A miss is printed and named on the last line but leaves the exit status at
# 0; only a run that fails or cannot be read returns 1. A study narrowed by
# -cells or -corners writes no document unless -doc names one.
#
#   tclsh studies/pedestal.tcl ?-corners LIST? ?-cells LIST? ?-doc FILE? ?-out FOLDER?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clkdrv.tcl]
source [file join $root model sampler.tcl]
source [file join $root studies doc_section.tcl]
source [file join $root studies compare.tcl]

namespace eval pedestal {
    variable corners  {tt_27 ss_cold ff_hot}
    variable cells    {gh_th_diff gh_th_se}
    variable config   studies/pedestal.toml
    variable parallel 3

    variable value_limit  1e-4
    variable slope_factor 2.0
    variable level_limit  1e-6

    # bench, switch and hold netlists, and the nine inputs of each cell
    variable setups {
        gh_th_diff {bench pedsweep    switch gh_swpair   hold gh_mimpair   first -0.4 step 0.1  centre 0.0
            input "differential input (V)" nodes {outp outn}}
        gh_th_se   {bench pedsweep_se switch gh_swsingle hold gh_mimsingle first 0.4  step 0.05 centre 0.6
            input "input (V)" nodes {out}}
    }
    variable count 9

    variable begin [doc_section::begin pedestal]
    variable end   [doc_section::end pedestal]
}

# ---- figures -------------------------------------------------------------------

proc pedestal::number {value what} {
    if {![terms::finite $value]} {
        error "$what '$value' is not a finite number"
    }
    return $value
}

proc pedestal::setup {cell} {
    variable setups
    if {![dict exists $setups $cell]} {
        error "cell '$cell' is not one of [join [dict keys $setups] {, }]"
    }
    return [dict get $setups $cell]
}

# The nine inputs of a cell, in volts
proc pedestal::levels {cell} {
    variable count
    set setup [setup $cell]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {[dict get $setup first] + $k * [dict get $setup step]}]
    }
    return $result
}


# Readings of one run from the output of signoff sim: edge in seconds, inputs
# in volts and pedestals in volts. A missing or garbled figure, another corner
# or inputs other than the cell's levels are refused.
proc pedestal::readings {output cell corner} {
    variable count
    variable level_limit
    set bench [dict get [setup $cell] bench]
    set figures [clkdrv::figures $output $bench]
    if {[dict size $figures] != 1} {
        error "wanted one run of $bench, signoff sim printed [join [dict keys $figures] {; }]"
    }
    set where [lindex [dict keys $figures] 0]
    if {$where ne $corner && ![string match "$corner *" $where]} {
        error "wanted $bench at $corner, signoff sim printed it at $where"
    }

    set edge [expr {[number [clkdrv::figure $figures $where edge_opening_ns] edge_opening_ns] * 1e-9}]
    if {$edge <= 0} {
        error "$bench at $corner: edge_opening_ns is not above 0"
    }
    set inputs {}
    set pedestals {}
    foreach level [levels $cell] index [lsequence 1 $count] {
        set input [number [clkdrv::figure $figures $where in${index}_v] in${index}_v]
        if {abs($input - $level) > $level_limit} {
            error "$bench at $corner: in${index}_v = $input V, not the level $level V"
        }
        lappend inputs $level
        lappend pedestals [expr {[number [clkdrv::figure $figures $where ped${index}_mv] ped${index}_mv] * 1e-3}]
    }
    return [dict create edge $edge inputs $inputs pedestals $pedestals]
}

proc pedestal::lsequence {first last} {
    set result {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend result $i
    }
    return $result
}

# ---- model ---------------------------------------------------------------------

# Terms parameters of the cell's switch as drawn at a corner and gate edge
proc pedestal::parameters {cell corner edge} {
    global root
    set netlist [file join $root cells [dict get [setup $cell] switch].spice]
    set finger  [clkdrv::parameter $netlist finger_w]
    set length  [clkdrv::parameter $netlist finger_l]
    set fingers [clkdrv::parameter $netlist fingers]
    lassign [sampler::corner $corner] process temp passives
    set width [expr {$fingers * $finger * 1e-6}]
    lassign [sampler::parameters $process $temp $passives $width [expr {$length * 1e-6}] $fingers $edge \
        "" [sampler::array_capacitance [dict get [setup $cell] hold] $passives]] parameters
    return $parameters
}

# Model pedestal in volts at each input; the differential one is side p less
# side n. WIRING maps each hold node to the extracted wiring from the gate
# nets onto it (sampler::wiring); a node it leaves out gets none.
proc pedestal::model {cell inputs parameters {wiring {}}} {
    set vcm [dict get $parameters vcm]
    set sides [dict create]
    foreach node [dict get [setup $cell] nodes] {
        set side $parameters
        if {[dict exists $wiring $node]} {
            set side [dict merge $side [dict get $wiring $node]]
        }
        dict set sides $node $side
    }
    set result {}
    foreach input $inputs {
        if {$cell eq "gh_th_diff"} {
            set positive [dict get [terms::pedestal [expr {$vcm + $input / 2.0}] [dict get $sides outp]] total]
            set negative [dict get [terms::pedestal [expr {$vcm - $input / 2.0}] [dict get $sides outn]] total]
            lappend result [expr {$positive - $negative}]
        } else {
            lappend result [dict get [terms::pedestal $input [dict get $sides out]] total]
        }
    }
    return $result
}

# Extracted wiring onto each hold node of the cell, from a run's netlist
proc pedestal::wiring {cell netlist} {
    set result [dict create]
    foreach node [dict get [setup $cell] nodes] {
        dict set result $node [sampler::wiring $netlist $cell $node]
    }
    return $result
}

# ---- comparisons ---------------------------------------------------------------

# ngspice less model at the common mode, and met or miss
proc pedestal::value_check {model ngspice} {
    variable value_limit
    set difference [expr {[number $ngspice "ngspice value"] - [number $model "model value"]}]
    return [list $difference [expr {abs($difference) <= $value_limit ? "met" : "miss"}]]
}

# ngspice over model slope, and met or miss; a zero model slope gives no ratio
proc pedestal::slope_check {model ngspice} {
    variable slope_factor
    number $ngspice "ngspice slope"
    number $model "model slope"
    if {$model == 0} {
        return [list - miss]
    }
    set ratio [expr {$ngspice / $model}]
    set inside [expr {$ratio >= 1.0 / $slope_factor && $ratio <= $slope_factor}]
    return [list $ratio [expr {$inside ? "met" : "miss"}]]
}

# Value at the common mode of a list of pedestals against the cell's levels
proc pedestal::at_centre {cell inputs values} {
    set centre [dict get [setup $cell] centre]
    foreach input $inputs value $values {
        if {abs($input - $centre) < 1e-9} {
            return $value
        }
    }
    error "no level of $cell lies at the common mode $centre V"
}

# Row of one cell and corner from its readings
proc pedestal::judge {cell corner readings {wiring {}}} {
    set inputs [dict get $readings inputs]
    set edge [dict get $readings edge]
    set parameters [parameters $cell $corner $edge]
    set model [model $cell $inputs $parameters $wiring]
    set ngspice [dict get $readings pedestals]

    set row [dict create cell $cell corner $corner edge $edge inputs $inputs model $model ngspice $ngspice \
        wiring $wiring]
    dict set row value_model   [at_centre $cell $inputs $model]
    dict set row value_ngspice [at_centre $cell $inputs $ngspice]
    dict set row slope_model   [compare::slope $inputs $model]
    dict set row slope_ngspice [compare::slope $inputs $ngspice]
    lassign [value_check [dict get $row value_model] [dict get $row value_ngspice]] difference value_verdict
    lassign [slope_check [dict get $row slope_model] [dict get $row slope_ngspice]] ratio slope_verdict
    dict set row difference $difference
    dict set row ratio $ratio
    dict set row misses {}
    if {$value_verdict eq "miss"} {
        dict lappend row misses value
    }
    if {$slope_verdict eq "miss"} {
        dict lappend row misses slope
    }
    return $row
}

# ---- runs ----------------------------------------------------------------------

# signoff sim of each {cell corner} of JOBS, at most PARALLEL at once, each
# into its own folder under FOLDER; returns a dict from job to {code output}
proc pedestal::simulate {jobs folder} {
    variable config
    variable parallel
    global root
    set runs [dict create]
    foreach job $jobs {
        lassign $job cell corner
        dict set runs $job [list $config [dict get [setup $cell] bench] --corner $corner -j 1 \
            --out [file join $folder $cell-$corner]]
    }
    return [clkdrv::sims $root $runs $parallel]
}

# ---- printing ------------------------------------------------------------------

# The points of every row for plots and for the Verilog-A model's fit
# (va/params.tcl): one block a cell and corner, rows of input, model and
# ngspice
proc pedestal::data {rows} {
    set lines [list "# generated by studies/pedestal.tcl (make study-pedestal); do not edit" \
        "# one block a cell and corner: # CELL CORNER edge_ns EDGE, then input_v model_mv ngspice_mv"]
    foreach row $rows {
        lappend lines "" "" [format "# %s %s edge_ns %.2f" [dict get $row cell] [dict get $row corner] \
            [expr {[dict get $row edge] * 1e9}]]
        foreach input [dict get $row inputs] model [dict get $row model] ngspice [dict get $row ngspice] {
            lappend lines [format "%.2f %.4f %.4f" $input [expr {$model * 1e3}] [expr {$ngspice * 1e3}]]
        }
    }
    return [join [lreplace $lines 2 3] \n]\n
}

proc pedestal::mv {volts {format %.4f}} {
    set text [format $format [expr {$volts * 1e3}]]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc pedestal::ratio_text {ratio} {
    if {$ratio eq "-"} {
        return -
    }
    return [format %.3f $ratio]
}

proc pedestal::verdict {row} {
    set misses [dict get $row misses]
    return [expr {[llength $misses] ? "miss: [join $misses {, }]" : "met"}]
}

# Lines printed for one row, 'miss' lines after it
proc pedestal::report {row} {
    set lines [list [format "%-10s %-7s edge %7.2f ns  value model %8s mV ngspice %8s mV difference %8s mV  slope model %8s mV/V ngspice %8s mV/V ratio %6s" \
        [dict get $row cell] [dict get $row corner] [expr {[dict get $row edge] * 1e9}] \
        [mv [dict get $row value_model]] [mv [dict get $row value_ngspice]] [mv [dict get $row difference]] \
        [mv [dict get $row slope_model] %.4f] [mv [dict get $row slope_ngspice] %.4f] [ratio_text [dict get $row ratio]]]]
    foreach name [dict get $row misses] {
        if {$name eq "value"} {
            lappend lines [format "miss %s %s value: model %s mV, ngspice %s mV, %s mV apart (limit 0.1 mV)" \
                [dict get $row cell] [dict get $row corner] [mv [dict get $row value_model]] \
                [mv [dict get $row value_ngspice]] [mv [dict get $row difference]]]
        } else {
            lappend lines [format "miss %s %s slope: model %s mV/V, ngspice %s mV/V, ratio %s (limit 0.5 to 2)" \
                [dict get $row cell] [dict get $row corner] [mv [dict get $row slope_model]] \
                [mv [dict get $row slope_ngspice]] [ratio_text [dict get $row ratio]]]
        }
    }
    return [join $lines \n]
}

# Last line: how many comparisons were made and which missed
proc pedestal::summary {rows failures} {
    set missed {}
    foreach row $rows {
        foreach name [dict get $row misses] {
            lappend missed "[dict get $row cell] [dict get $row corner] $name"
        }
    }
    set total [expr {2 * [llength $rows]}]
    set line "study-pedestal: $total comparisons, [llength $missed] missed"
    if {[llength $missed]} {
        append line ": [join $missed {; }]"
    }
    if {[llength $failures]} {
        append line ", failed runs: [join $failures {; }]"
    }
    return $line
}

proc pedestal::table {rows} {
    variable begin
    variable end
    variable setups
    set summary {}
    foreach row $rows {
        lappend summary [list [dict get $row cell] [dict get $row corner] \
            [format %.1f [expr {[dict get $row edge] * 1e9}]] \
            [mv [dict get $row value_model]] [mv [dict get $row value_ngspice]] [mv [dict get $row difference]] \
            [mv [dict get $row slope_model] %.3f] [mv [dict get $row slope_ngspice] %.3f] \
            [ratio_text [dict get $row ratio]] [verdict $row]]
    }
    set parts [list $begin "" \
        "The pedestal is read 2 us after phi falls, once the dummy has turned on," \
        "on the extracted netlists at ibias = 100 nA, one input level a 50 us period" \
        "so that every sample follows a whole track. The model is given the gate" \
        "edge that the same run measures (VDD over the mean slope of the first fall" \
        "from 1.7 V to 1.2 V), and the wiring from the gate nets gate and" \
        "gate_dummy onto each hold node that the run's extraction holds" \
        "(sampler::wiring); in gh_th_diff the wiring differs between the sides," \
        "which sets the differential value at 0 V. The value at the common mode" \
        "must lie within 0.1 mV of the model's and the least-squares slope over" \
        "the nine levels within a factor of 2 of it, with the same sign. The slope" \
        "of gh_th_diff is taken against the differential input, and the model's" \
        "differential pedestal is that of side p less that of side n." "" \
        "The comparison at each corner is given in the table below." "" \
        [doc_section::list_table "Pedestal against input, model and extracted netlist (make study-pedestal)" \
            {Cell Corner "Edge (ns)" "At common mode, model (mV)" "ngspice (mV)" "Difference (mV)" \
                "Slope, model (mV/V)" "ngspice (mV/V)" "Ratio" "Verdict"} \
            $summary "12 9 8 9 9 9 9 9 8 12"]]

    foreach cell [dict keys $setups] {
        set chosen {}
        foreach row $rows {
            if {[dict get $row cell] eq $cell} {
                lappend chosen $row
            }
        }
        if {![llength $chosen]} {
            continue
        }
        set headers [list [string totitle [dict get $setups $cell input] 0 0]]
        foreach row $chosen {
            lappend headers "[dict get $row corner], model (mV)" "ngspice (mV)"
        }
        set levels {}
        foreach input [dict get [lindex $chosen 0] inputs] index [lsequence 0 [expr {[llength [dict get [lindex $chosen 0] inputs]] - 1}]] {
            set line [list [format %.2f $input]]
            foreach row $chosen {
                lappend line [mv [lindex [dict get $row model] $index]] [mv [lindex [dict get $row ngspice] $index]]
            }
            lappend levels $line
        }
        set widths [join [concat 14 [lrepeat [expr {2 * [llength $chosen]}] 10]]]
        lappend parts "" "The nine levels of $cell are listed below." "" \
            [doc_section::list_table "Pedestal of $cell at each level (make study-pedestal)" $headers $levels $widths]
    }
    lappend parts "" $end
    return [join $parts \n]
}

# ---- study ---------------------------------------------------------------------

proc pedestal::usage {} {
    return "usage: tclsh studies/pedestal.tcl ?-corners LIST? ?-cells LIST? ?-doc FILE? ?-out FOLDER?"
}

proc pedestal::split_list {value} {
    return [lsearch -all -inline -not -exact [split $value ", "] ""]
}

# Rows and failed runs of every cell and corner
proc pedestal::study {cells corners folder} {
    set jobs {}
    foreach cell $cells {
        foreach corner $corners {
            lappend jobs [list $cell $corner]
        }
    }
    set results [simulate $jobs $folder]
    set rows {}
    set failures {}
    foreach job $jobs {
        lassign $job cell corner
        lassign [dict get $results $job] code output
        if {$code} {
            lappend failures "$cell $corner"
            puts stderr "error: $cell at $corner: signoff sim failed:\n$output"
            continue
        }
        set netlist [file join $folder $cell-$corner spec [dict get [setup $cell] bench] $corner cells.spice]
        if {[catch {judge $cell $corner [readings $output $cell $corner] [wiring $cell $netlist]} row]} {
            lappend failures "$cell $corner"
            puts stderr "error: $cell at $corner: $row"
            continue
        }
        lappend rows $row
    }
    return [list $rows $failures]
}

proc pedestal::main {arguments} {
    global root
    set corners $pedestal::corners
    set cells $pedestal::cells
    set doc ""
    set folder [file join $root build study-pedestal]
    set narrowed 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name ni {-corners -cells -doc -out} || ![llength $arguments]} {
            puts stderr [usage]
            return 2
        }
        set arguments [lassign $arguments value]
        switch -- $name {
            -corners {
                set corners [split_list $value]
                set narrowed 1
            }
            -cells {
                set cells [split_list $value]
                set narrowed 1
            }
            -doc {
                set doc $value
            }
            -out {
                set folder [file normalize $value]
            }
        }
    }
    if {![llength $corners] || ![llength $cells]} {
        puts stderr "error: no corner or no cell to run"
        return 2
    }
    foreach corner $corners {
        if {[catch {sampler::corner $corner} message]} {
            puts stderr "error: $message"
            return 2
        }
    }
    foreach cell $cells {
        if {[catch {setup $cell} message]} {
            puts stderr "error: $message"
            return 2
        }
    }
    if {$doc eq "" && !$narrowed} {
        set doc [file join $root doc model.rst]
    }

    lassign [study $cells $corners $folder] rows failures
    foreach row $rows {
        puts [report $row]
    }
    if {[llength $failures]} {
        puts [summary $rows $failures]
        return 1
    }
    if {$doc ne ""} {
        if {[catch {
            doc_section::write $doc pedestal [table $rows] "grainhold Distortion Model"
            set channel [open [file join [file dirname $doc] plots pedestal_points.dat] w]
            puts -nonewline $channel [data $rows]
            close $channel
        } message]} {
            puts stderr "error: $message"
            return 1
        }
        puts "tables written into $doc, data into [file join [file dirname $doc] plots pedestal_points.dat]"
    } else {
        puts "no document written: -cells or -corners narrow the study and -doc names no file"
    }
    puts [summary $rows $failures]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [pedestal::main $::argv]
}
