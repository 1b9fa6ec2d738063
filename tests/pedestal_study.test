# ------------------------------------------------------------------------------
# pedestal_study.test         pedestal study against the model
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root studies pedestal.tcl]

# Output of signoff sim for pedsweep_se at tt_27, with CHANGES applied to its figures
proc sim_output {{changes {}} {where tt_27}} {
    set figures [dict create slope_v_per_us 12.967 edge_opening_ns 138.82]
    foreach index {1 2 3 4 5 6 7 8 9} {
        dict set figures ped${index}_mv [format %.5f [expr {0.6 - 0.1 * $index}]]
    }
    foreach index {1 2 3 4 5 6 7 8 9} {
        dict set figures in${index}_v [format %.2f [expr {0.35 + 0.05 * $index}]]
    }
    dict for {name value} $changes {
        if {$value eq "-"} {
            dict unset figures $name
        } else {
            dict set figures $name $value
        }
    }
    set pairs [lmap {name value} $figures {string cat $name = $value}]
    return "pedsweep_se $where: [join $pairs {, }]\nNot a sign-off. Extracted netlists"
}

proc refused {script} {
    list [catch {uplevel 1 $script} message] $message
}

# ---- levels and slope ----------------------------------------------------------

test pedestal_study-1.1 {each cell has nine levels, 0.1 V apart differentially and 0.05 V single-ended} -body {
    list [lmap level [pedestal::levels gh_th_diff] {format %.2f $level}] \
        [lmap level [pedestal::levels gh_th_se] {format %.2f $level}]
} -result {{-0.40 -0.30 -0.20 -0.10 0.00 0.10 0.20 0.30 0.40} {0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}}

# x = 0..3, y = 1 3 2 5: sum (x - 1.5)(y - 2.75) = 5.5 over sum (x - 1.5)^2 = 5
test pedestal_study-1.2 {the least-squares slope agrees with the hand calculation} -body {
    list [format %.6f [compare::slope {0 1 2 3} {1 3 2 5}]] \
        [format %.6f [compare::slope {3 2 1 0} {5 2 3 1}]] \
        [format %.4e [compare::slope [pedestal::levels gh_th_se] \
            [lmap x [pedestal::levels gh_th_se] {expr {2e-4 - 1e-3 * ($x - 0.6)}}]]]
} -result {1.100000 1.100000 -1.0000e-03}

test pedestal_study-1.3 {a slope of unequal lists, one point, equal inputs or a garbled value is refused} -body {
    list [lindex [refused {compare::slope {0 1 2} {1 2}}] 0] \
        [lindex [refused {compare::slope {0} {1}}] 0] \
        [lindex [refused {compare::slope {0.6 0.6 0.6} {1 2 3}}] 0] \
        [lindex [refused {compare::slope {0 1 2} {1 x 3}}] 0] \
        [lindex [refused {compare::slope {0 1 2} {1 nan 3}}] 0]
} -result {1 1 1 1 1}

# ---- comparisons ---------------------------------------------------------------

test pedestal_study-2.1 {the value at the common mode passes just inside 0.1 mV either way and misses just past} -body {
    lmap ngspice {0.2999e-3 0.1001e-3 0.3001e-3 0.0999e-3} {
        lindex [pedestal::value_check 0.2e-3 $ngspice] 1
    }
} -result {met met miss miss}

test pedestal_study-2.2 {the difference is ngspice less the model} -body {
    format %.4e [lindex [pedestal::value_check 0.2e-3 0.35e-3] 0]
} -result 1.5000e-04

test pedestal_study-2.3 {the slope passes just inside a factor of 2 both ways and misses just past} -body {
    lmap ngspice {-1.999e-3 -0.5001e-3 -2.001e-3 -0.4999e-3} {
        lindex [pedestal::slope_check -1e-3 $ngspice] 1
    }
} -result {met met miss miss}

test pedestal_study-2.4 {a slope of the wrong sign misses, whichever side is negative} -body {
    list [pedestal::slope_check -1e-3 1e-3] [pedestal::slope_check 1e-3 -1e-3] \
        [lindex [pedestal::slope_check 1e-3 0.0] 1]
} -result {{-1.0 miss} {-1.0 miss} miss}

test pedestal_study-2.5 {a zero model slope gives no ratio and misses} -body {
    pedestal::slope_check 0.0 -1e-3
} -result {- miss}

test pedestal_study-2.6 {a garbled or missing figure stops a comparison} -body {
    list [lindex [refused {pedestal::value_check 0.2e-3 abc}] 0] \
        [lindex [refused {pedestal::value_check {} 0.2e-3}] 0] \
        [lindex [refused {pedestal::slope_check -1e-3 inf}] 0] \
        [lindex [refused {pedestal::slope_check NaN -1e-3}] 0]
} -result {1 1 1 1}

# ---- readings ------------------------------------------------------------------

test pedestal_study-3.1 {a run's figures give the edge in seconds and the pedestals in volts} -body {
    set readings [pedestal::readings [sim_output] gh_th_se tt_27]
    list [format %.5e [dict get $readings edge]] [format %.2e [lindex [dict get $readings pedestals] 0]] \
        [format %.2e [lindex [dict get $readings pedestals] 8]] [llength [dict get $readings inputs]]
} -result {1.38820e-07 5.00e-04 -3.00e-04 9}

test pedestal_study-3.2 {a missing pedestal, input or edge fails} -body {
    lmap name {ped5_mv in9_v edge_opening_ns} {
        lindex [refused {pedestal::readings [sim_output [list $name -]] gh_th_se tt_27}] 0
    }
} -result {1 1 1}

test pedestal_study-3.3 {a garbled figure or an unreadable line of the bench fails} -body {
    list [lindex [refused {pedestal::readings [sim_output {ped5_mv abc}] gh_th_se tt_27}] 0] \
        [lindex [refused {pedestal::readings [sim_output {ped5_mv nan}] gh_th_se tt_27}] 0] \
        [lindex [refused {pedestal::readings [sim_output {edge_opening_ns -5}] gh_th_se tt_27}] 0] \
        [lindex [refused {pedestal::readings "[sim_output]\npedsweep_se broken line" gh_th_se tt_27}] 0] \
        [lindex [refused {pedestal::readings "Not a sign-off." gh_th_se tt_27}] 0]
} -result {1 1 1 1 1}

test pedestal_study-3.4 {another corner, a second run or an input off its level fails} -body {
    list [lindex [refused {pedestal::readings [sim_output {} ss_cold] gh_th_se tt_27}] 0] \
        [lindex [refused {pedestal::readings "[sim_output]\n[sim_output {} ff_hot]" gh_th_se tt_27}] 0] \
        [lindex [refused {pedestal::readings [sim_output {in3_v 0.51}] gh_th_se tt_27}] 0] \
        [lindex [refused {pedestal::readings [sim_output] gh_th_diff tt_27}] 0]
} -result {1 1 1 1}

# ---- model and rows ------------------------------------------------------------

test pedestal_study-4.1 {the model's differential pedestal is side p less side n, zero at 0 V and odd} -body {
    set parameters [pedestal::parameters gh_th_diff tt_27 140e-9]
    set model [pedestal::model gh_th_diff {-0.4 0.0 0.4} $parameters]
    set vcm [dict get $parameters vcm]
    set hand [expr {[dict get [terms::pedestal [expr {$vcm + 0.2}] $parameters] total]
        - [dict get [terms::pedestal [expr {$vcm - 0.2}] $parameters] total]}]
    list [lindex $model 1] [expr {abs([lindex $model 0] + [lindex $model 2]) < 1e-12}] \
        [expr {abs([lindex $model 2] - $hand) < 1e-15}]
} -result {0.0 1 1}

test pedestal_study-4.2 {the switch as drawn is 1 um in two fingers at 0.15 um with a half-width dummy} -body {
    set parameters [pedestal::parameters gh_th_se tt_27 140e-9]
    list [format %.3g [dict get $parameters w]] [format %.3g [dict get $parameters l]] \
        [format %.3g [dict get $parameters wd]] [format %.3g [dict get $parameters edge]]
} -result {1e-06 1.5e-07 5e-07 1.4e-07}

test pedestal_study-4.3 {the common-mode value is the reading at 0.6 V, or at 0 V differential} -body {
    list [pedestal::at_centre gh_th_se [pedestal::levels gh_th_se] {1 2 3 4 5 6 7 8 9}] \
        [pedestal::at_centre gh_th_diff [pedestal::levels gh_th_diff] {9 8 7 6 5 4 3 2 1}] \
        [lindex [refused {pedestal::at_centre gh_th_se {0.4 0.5} {1 2}}] 0]
} -result {5 5 1}

test pedestal_study-4.4 {a row lists each comparison that misses and the summary names them} -body {
    set inputs [pedestal::levels gh_th_se]
    set model [pedestal::model gh_th_se $inputs [pedestal::parameters gh_th_se tt_27 140e-9]]
    set good [lmap value $model {expr {$value + 0.05e-3}}]
    set far [lmap value $model {expr {$value + 0.15e-3}}]
    set steep [lmap value $model x $inputs {expr {$value + 2 * ($value - [lindex $model 4])}}]
    set rows {}
    foreach ngspice [list $good $far $steep] {
        lappend rows [pedestal::judge gh_th_se tt_27 [dict create edge 140e-9 inputs $inputs pedestals $ngspice]]
    }
    list [lmap row $rows {dict get $row misses}] [pedestal::summary $rows {}] \
        [pedestal::summary [lrange $rows 0 0] {{gh_th_diff ff_hot}}]
} -result {{{} value slope} {study-pedestal: 6 comparisons, 2 missed: gh_th_se tt_27 value; gh_th_se tt_27 slope} {study-pedestal: 2 comparisons, 0 missed, failed runs: gh_th_diff ff_hot}}

test pedestal_study-4.5 {the report prints a miss line with both figures} -body {
    set inputs [pedestal::levels gh_th_se]
    set model [pedestal::model gh_th_se $inputs [pedestal::parameters gh_th_se tt_27 140e-9]]
    set row [pedestal::judge gh_th_se tt_27 [dict create edge 140e-9 inputs $inputs \
        pedestals [lmap value $model {expr {$value + 0.15e-3}}]]]
    set lines [split [pedestal::report $row] \n]
    list [llength $lines] [string match "miss gh_th_se tt_27 value: model * mV, ngspice * mV, 0.1500 mV apart*" [lindex $lines 1]]
} -result {2 1}

test pedestal_study-4.6 {figures print in mV without a sign on zero, and ratios to three decimals} -body {
    list [pedestal::mv -1e-9] [pedestal::mv -2e-4] [pedestal::ratio_text 1.2099999] [pedestal::ratio_text -]
} -result {0.0000 -0.2000 1.210 -}

test pedestal_study-4.7 {the tables stand between the markers and name the command} -body {
    set inputs [pedestal::levels gh_th_se]
    set model [pedestal::model gh_th_se $inputs [pedestal::parameters gh_th_se tt_27 140e-9]]
    set row [pedestal::judge gh_th_se tt_27 [dict create edge 140e-9 inputs $inputs pedestals $model]]
    set path [makeFile "Title\n=====\n\nbefore\n\n$pedestal::begin\nstale table\n$pedestal::end\n\nafter\n" model.rst]
    doc_section::write $path pedestal [pedestal::table [list $row]] "Title"
    set text [read_file $path]
    list [string match "*before*make study-pedestal*gh_th_se*0.60*after*" $text] [string match "*stale table*" $text] \
        [regexp -all {\(make study-pedestal\)} $text]
} -result {1 0 2}

test pedestal_study-4.8 {an unknown option, corner or cell stops the study before any run} -body {
    list [pedestal::main {-colour red}] [pedestal::main {-corners tt_warm}] \
        [pedestal::main {-cells gh_th_tg}] [pedestal::main {-corners}]
} -result {2 2 2 2}

test pedestal_study-4.9 {the wiring of each gate net onto each hold node is read from the netlist by hand} -body {
    set wiring [pedestal::wiring gh_th_diff [file join $::root tests cases pedestal_study wiring.spice]]
    lmap {node values} $wiring {list $node [format %.3g [dict get $values cwg]] [format %.3g [dict get $values cwd]]}
} -result {{outp 3e-16 0} {outn 0 2.5e-16}}

# 0.3 fF from the dummy's gate net onto the node lifts the pedestal by
# 0.3 fF x 1.8 V over the hold capacitance at every level, on side p only
test pedestal_study-4.10 {wiring onto one hold node moves that side's pedestal alone} -body {
    set parameters [pedestal::parameters gh_th_diff tt_27 140e-9]
    set inputs [pedestal::levels gh_th_diff]
    set bare [pedestal::model gh_th_diff $inputs $parameters]
    set shift [expr {0.3e-15 * 1.8 / [dict get $parameters c_load]}]
    set p [pedestal::model gh_th_diff $inputs $parameters {outp {cwg 0 cwd 0.3e-15}}]
    set n [pedestal::model gh_th_diff $inputs $parameters {outn {cwg 0 cwd 0.3e-15}}]
    list [lsort -unique [lmap a $p b $bare {expr {abs($a - $b - $shift) < 1e-12}}]] \
        [lsort -unique [lmap a $n b $bare {expr {abs($a - $b + $shift) < 1e-12}}]]
} -result {1 1}

# ---- gh_th_se at tt_27 on the extracted netlist -----------------------------------

# One signoff sim of pedsweep_se serves both cases.
proc se_point {} {
    if {![info exists ::se_point]} {
        lassign [pedestal::study gh_th_se tt_27 [makeDirectory pedestal_study]] rows failures
        if {[llength $failures] || [llength $rows] != 1} {
            error "the pedsweep_se run at tt_27 failed"
        }
        set ::se_point [lindex $rows 0]
        puts [pedestal::report $::se_point]
    }
    return $::se_point
}

test pedestal_study-5.1 {gh_th_se at tt_27: the pedestal at 0.6 V lies within 0.1 mV of the model's} -body {
    set row [se_point]
    lindex [pedestal::value_check [dict get $row value_model] [dict get $row value_ngspice]] 1
} -result met

test pedestal_study-5.2 {gh_th_se at tt_27: the slope against input lies within a factor of 2 of the model's} -body {
    set row [se_point]
    lindex [pedestal::slope_check [dict get $row slope_model] [dict get $row slope_ngspice]] 1
} -result met

cleanupTests
