# ------------------------------------------------------------------------------
# model_agreement.tcl         the distortion model against ngspice on gh_th_se
# ------------------------------------------------------------------------------

# Runs studies/model_se.sp on the extracted gh_th_se at tt_27, fin_bin = 61,
# at each amplitude and gate edge, and holds the model's prediction at the
# same point against it (grainhold Distortion Model, Section 6.1):
#
#   - HD2 and HD3 of the held record, within a factor of 2 (6.02 dB); a point
#     whose ngspice harmonic lies below the record's floor, the largest bin
#     that is neither DC, the fundamental nor harmonics 2 to 5, is undecided;
#   - dt', the opening instant of each sample less their mean: the gain of
#     ngspice's series on the model's, and the largest magnitude against the
#     model's dt_peak_s, each within a factor of 2.
#
# Each edge is a 90 % to 10 % fall of the gate net set by ibias, found as
# make study-se-edge finds it (studies/se_edge.tcl). The model is given the
# edge that the gate's mean slope between the opening levels of the highest
# and the lowest input implies, VDD over that slope (design review TR1), and
# the wiring from the gate nets onto the hold node that the run's extraction
# holds.
#
#   tclsh studies/model_agreement.tcl ?-doc FILE? ?-data FILE?
#       ?-amplitudes {VOLTS ...}? ?-edges {SECONDS ...}?
#
# A run that fails or cannot be read stops the study with exit 1; comparisons
# outside their bounds are printed as misses, named on the last line, and
# leave the exit status at 0.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clkdrv.tcl]
source [file join $root benches fft.tcl]
source [file join $root model predict.tcl]
source [file join $root studies se_edge.tcl]
source [file join $root studies doc_section.tcl]
source [file join $root studies compare.tcl]
source [file join $root studies options.tcl]

namespace eval agreement {
    variable amplitudes {0.05 0.1 0.2}
    variable edges      {0.25e-6 1e-6 4e-6}
    variable fin_bin    61
    variable period     50e-6

    # the process corner of the study and the switch as drawn in gh_th_se
    variable corner   tt_27
    variable switch   {w 1e-6 l 0.15e-6 fingers 2}
    variable finger   X13
    variable config   [file join studies model.toml]
}

# ---- model ---------------------------------------------------------------------

# Model parameters of gh_th_se's switch and hold node at the corner and EDGE
proc agreement::parameters {edge} {
    variable corner
    return [sampler::drawn $corner gh_mimsingle $edge]
}

# The model at one point: predict's figures and the signed dt' series at
# PHASES. WIRING holds the extracted wiring onto the hold node (sampler::wiring).
proc agreement::model {amplitude edge phases {wiring {}}} {
    variable corner
    variable switch
    variable fin_bin
    set parameters [parameters $edge]
    lassign [sampler::corner $corner] process temp passives
    set settings [dict merge $switch [dict create corner $process temp $temp amp $amplitude \
        edge $edge fin_bin $fin_bin passives $passives dummy "" cload [dict get $parameters c_load] \
        wiring $wiring]]
    set figures [predict::figures $settings]
    set omega [sampler::omega $fin_bin]
    dict set figures series [terms::sampling_series $amplitude $omega $parameters $phases]
    return $figures
}

# ---- ngspice record --------------------------------------------------------------

# The one switch finger whose vth the deck saves must join in, gate and out
proc agreement::check_finger {netlist} {
    variable finger
    set text [clkdrv::read_text $netlist]
    set lines [regexp -all -inline -line "^$finger\\s.*$" $text]
    if {[llength $lines] != 1} {
        error "$netlist holds [llength $lines] lines of $finger, not one"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    lassign $words name drain gate source body model
    if {$model ne "sky130_fd_pr__nfet_01v8" || $gate ne "gate" \
        || [lsort [list $drain $source]] ne {in out}} {
        error "$finger in $netlist is not a switch finger between in and out: [lindex $lines 0]"
    }
}

# Signed series less its mean
proc agreement::centred {values} {
    if {![llength $values]} {
        error "an empty series has no mean"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set result {}
    foreach value $values {
        lappend result [expr {$value - $mean}]
    }
    return $result
}

# ---- comparisons -----------------------------------------------------------------

# Least-squares gain of series Y on series X
proc agreement::gain {y x} {
    if {[llength $y] != [llength $x] || ![llength $x]} {
        error "the series hold [llength $y] and [llength $x] values"
    }
    set xy 0.0
    set xx 0.0
    foreach a $y b $x {
        set xy [expr {$xy + $a * $b}]
        set xx [expr {$xx + $b * $b}]
    }
    if {$xx == 0} {
        error "the model's series is zero"
    }
    return [expr {$xy / $xx}]
}

proc agreement::peak {values} {
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, abs($value))}]
    }
    return $peak
}

# ---- runs ------------------------------------------------------------------------

# One run of model_se; returns its printed figures and its record
proc agreement::simulate {amplitude levels ibias edge folder} {
    variable corner
    variable config
    variable fin_bin
    global root
    set arguments [list $config model_se --corner $corner --out $folder \
        --at ibias=[format %.4g $ibias] --at t_no=[format %.4g [se_edge::t_no $edge]] \
        --at amp=$amplitude --at fin_bin=$fin_bin --at instants=1]
    dict for {name value} $levels {
        lappend arguments --at $name=[format %.5f $value]
    }
    set output [clkdrv::sim $root {*}$arguments]
    set figures [clkdrv::figures $output model_se]
    if {[dict size $figures] != 1} {
        error "wanted one run of model_se, signoff sim printed [dict size $figures]"
    }
    set figures [lindex [dict values $figures] 0]
    foreach name {fall_gate_ns slope_v_per_us edge_opening_ns t_mid_s} {
        if {![dict exists $figures $name] || ![terms::finite [dict get $figures $name]]} {
            error "model_se printed no number for $name"
        }
    }
    set run [clkdrv::run_folder $folder model_se]
    check_finger [file join $run cells.spice]
    dict set figures wiring [sampler::wiring [file join $run cells.spice] gh_th_se out]
    dict set figures samples  [fft::read_samples [file join $run model_samples.txt]]
    dict set figures instants [fft::read_samples [file join $run model_instants.txt]]
    dict set figures run $run
    return $figures
}

# Every comparison of one point from its run's figures
proc agreement::compare {amplitude figures} {
    variable fin_bin
    variable period
    set edge [expr {[dict get $figures edge_opening_ns] * 1e-9}]
    set t_mid [dict get $figures t_mid_s]
    set omega [sampler::omega $fin_bin]

    # sample k is read in period k + 4; its nominal instant is the gate's
    # crossing of the common mode's opening level in that period
    set phases {}
    set count [llength [dict get $figures instants]]
    for {set k 0} {$k < $count} {incr k} {
        lappend phases [expr {fmod($omega * ($t_mid + ($k + 4) * $period), 2 * acos(-1))}]
    }
    set wiring [expr {[dict exists $figures wiring] ? [dict get $figures wiring] : {}}]
    set model [model $amplitude $edge $phases $wiring]
    set spectrum [compare::spectrum [dict get $figures samples] $fin_bin]
    set ngspice [centred [dict get $figures instants]]
    set series [dict get $model series]

    set result [dict create amp $amplitude edge_model_s $edge \
        fall_gate_ns [dict get $figures fall_gate_ns] floor_db [dict get $spectrum floor_db]]
    foreach order {2 3} {
        set m [dict get $model hd${order}_dbc]
        set n [dict get $spectrum hd${order}_db]
        dict set result hd${order}_model $m
        dict set result hd${order}_ngspice $n
        dict set result hd${order}_verdict [compare::harmonic $m $n [dict get $spectrum floor_db]]
    }
    set gain [gain $ngspice $series]
    dict set result gain $gain
    dict set result gain_verdict [compare::ratio $gain]
    set peak [peak $ngspice]
    dict set result peak_model [dict get $model dt_peak_s]
    dict set result peak_ngspice $peak
    dict set result peak_ratio [expr {$peak / [dict get $model dt_peak_s]}]
    dict set result peak_verdict [compare::ratio [dict get $result peak_ratio]]
    return $result
}

# One point at a given ibias, without the search for the edge
proc agreement::point {amplitude ibias edge folder} {
    set levels [sampler::opening_levels $amplitude [parameters $edge]]
    set figures [simulate $amplitude $levels $ibias $edge $folder]
    return [dict merge [compare $amplitude $figures] [dict create ibias $ibias target $edge run [dict get $figures run]]]
}

# ---- report ----------------------------------------------------------------------

proc agreement::misses {result} {
    set lines {}
    set where [format "A = %g V, edge %.3g us" [dict get $result amp] [expr {[dict get $result target] * 1e6}]]
    foreach order {2 3} {
        set verdict [dict get $result hd${order}_verdict]
        if {$verdict ne "agree"} {
            lappend lines [format "%s: %s HD%d, model %.2f dBc, ngspice %.2f dBc, floor %.2f dBc" \
                $where $verdict $order [dict get $result hd${order}_model] \
                [dict get $result hd${order}_ngspice] [dict get $result floor_db]]
        }
    }
    if {[dict get $result gain_verdict] ne "agree"} {
        lappend lines [format "%s: miss dt' gain %.3f of ngspice's series on the model's" \
            $where [dict get $result gain]]
    }
    if {[dict get $result peak_verdict] ne "agree"} {
        lappend lines [format "%s: miss dt' peak, model %.3f ns, ngspice %.3f ns" $where \
            [expr {[dict get $result peak_model] * 1e9}] [expr {[dict get $result peak_ngspice] * 1e9}]]
    }
    return $lines
}

proc agreement::line {result} {
    return [format "A %-5g edge %-8.3g ibias %-9.4g fall %8.1f ns opening %8.1f ns  HD2 %7.2f %7.2f %-9s HD3 %7.2f %7.2f %-9s floor %7.2f  gain %6.3f  peak %7.3f %7.3f ns" \
        [dict get $result amp] [dict get $result target] [dict get $result ibias] \
        [dict get $result fall_gate_ns] [expr {[dict get $result edge_model_s] * 1e9}] \
        [dict get $result hd2_model] [dict get $result hd2_ngspice] [dict get $result hd2_verdict] \
        [dict get $result hd3_model] [dict get $result hd3_ngspice] [dict get $result hd3_verdict] \
        [dict get $result floor_db] [dict get $result gain] \
        [expr {[dict get $result peak_model] * 1e9}] [expr {[dict get $result peak_ngspice] * 1e9}]]
}

proc agreement::table {results} {
    variable corner
    variable fin_bin
    set harmonics {}
    set series {}
    foreach result $results {
        set amp [format %g [dict get $result amp]]
        set fall [format %.1f [dict get $result fall_gate_ns]]
        lappend harmonics [list $amp $fall [format %.1f [expr {[dict get $result edge_model_s] * 1e9}]] \
            [format %.2f [dict get $result hd2_model]] [format %.2f [dict get $result hd2_ngspice]] [cell $result 2] \
            [format %.2f [dict get $result hd3_model]] [format %.2f [dict get $result hd3_ngspice]] [cell $result 3] \
            [format %.2f [dict get $result floor_db]]]
        lappend series [list $amp $fall \
            [format %.3f [expr {[dict get $result peak_model] * 1e9}]] \
            [format %.3f [expr {[dict get $result peak_ngspice] * 1e9}]] \
            [verdict_cell [dict get $result peak_ratio] [dict get $result peak_verdict]] \
            [verdict_cell [dict get $result gain] [dict get $result gain_verdict]]]
    }
    set lines [list [doc_section::begin model] "" \
        "Each row is one run of studies/model_se.sp on the extracted gh_th_se at $corner," \
        "fin_bin = $fin_bin, noise off, beside the model at the opening edge the run" \
        "measured. Harmonics in dBc; diff is ngspice less the model, and a factor of 2" \
        "is 6.02 dB. The floor is the record's largest bin outside DC, the fundamental" \
        "and harmonics 2 to 5." "" \
        [doc_section::list_table "Harmonics, model against ngspice (make study-model)" \
            {"A (V)" "90-10 fall (ns)" "opening edge (ns)" "HD2 model" "HD2 ngspice" "diff"
                "HD3 model" "HD3 ngspice" "diff" "floor"} $harmonics] "" \
        [doc_section::list_table "dt', the opening instant less its mean (make study-model)" \
            {"A (V)" "90-10 fall (ns)" "peak model (ns)" "peak ngspice (ns)" "ratio"
                "gain of ngspice on model"} $series]]
    set misses {}
    foreach result $results {
        lappend misses {*}[misses $result]
    }
    lappend lines ""
    if {[llength $misses]} {
        lappend lines "Outside a factor of 2 or undecided:" ""
        foreach miss $misses {
            lappend lines "- $miss"
        }
    } else {
        lappend lines "Every comparison lies within a factor of 2."
    }
    lappend lines "" [doc_section::end model]
    return [join $lines \n]
}

proc agreement::cell {result order} {
    set diff [format %+.2f [expr {[dict get $result hd${order}_ngspice] - [dict get $result hd${order}_model]}]]
    set verdict [dict get $result hd${order}_verdict]
    return [expr {$verdict eq "agree" ? $diff : "$diff ($verdict)"}]
}

proc agreement::verdict_cell {value verdict} {
    set text [format %.3f $value]
    return [expr {$verdict eq "agree" ? $text : "$text (miss)"}]
}

# Columns for studies/model_hd.gp: amplitude, edges in us, harmonics in dBc
proc agreement::data {results} {
    set lines [list "# generated by studies/model_agreement.tcl (make study-model); do not edit" \
        "# amp_v fall_us opening_us hd2_model hd2_ngspice hd3_model hd3_ngspice floor_db"]
    set last ""
    foreach result [lsort -real -index 1 [lmap r $results {list $r [dict get $r amp]}]] {
        set result [lindex $result 0]
        if {$last ne "" && $last != [dict get $result amp]} {
            lappend lines "" ""
        }
        set last [dict get $result amp]
        lappend lines [format "%g %.4f %.4f %.2f %.2f %.2f %.2f %.2f" [dict get $result amp] \
            [expr {[dict get $result fall_gate_ns] * 1e-3}] [expr {[dict get $result edge_model_s] * 1e6}] \
            [dict get $result hd2_model] [dict get $result hd2_ngspice] \
            [dict get $result hd3_model] [dict get $result hd3_ngspice] [dict get $result floor_db]]
    }
    return [join $lines \n]\n
}

proc agreement::main {arguments} {
    global root
    if {[catch {options::parse $arguments [dict create doc [file join $root doc model.rst] \
            data [file join $root doc plots model_points.dat] \
            amplitudes $agreement::amplitudes edges $agreement::edges] \
            "usage: tclsh studies/model_agreement.tcl ?-doc FILE? ?-data FILE? ?-amplitudes {VOLTS ...}? ?-edges {SECONDS ...}?"} settings]} {
        puts stderr $settings
        return 2
    }
    dict with settings {}
    foreach value [concat $amplitudes $edges] {
        if {![string is double -strict $value] || $value <= 0} {
            puts stderr "error: '$value' is not a number above 0"
            return 2
        }
    }

    set results {}
    set index 0
    foreach edge $edges {
        incr index
        # the edge is searched at the largest amplitude, and the others reuse its ibias
        set ordered [lsort -real -decreasing $amplitudes]
        set first [lindex $ordered 0]
        set runner [list apply {{amplitude ibias edge folder} {
            agreement::simulate $amplitude [sampler::opening_levels $amplitude [agreement::parameters $edge]] \
                $ibias $edge $folder
        }} $first]
        if {[catch {se_edge::point $edge $index $runner study-model} figures]} {
            puts stderr "error: edge $edge: $figures"
            return 1
        }
        if {[dict get $figures reached] ne "yes"} {
            puts stderr [format "error: the edge of %g s was not reached: last fall %.1f ns" $edge [dict get $figures fall_gate_ns]]
            return 1
        }
        set ibias [expr {[dict get $figures ibias_na] * 1e-9}]
        foreach amplitude $ordered {
            if {$amplitude == $first} {
                set result [dict merge [compare $amplitude $figures] \
                    [dict create ibias $ibias target $edge run [dict get $figures run]]]
            } elseif {[catch {point $amplitude $ibias $edge [file join $root build study-model point$index-$amplitude]} result]} {
                puts stderr "error: A = $amplitude V, edge $edge: $result"
                return 1
            }
            puts [line $result]
            lappend results $result
        }
    }
    set results [lsort -command {apply {{a b} {
        set order [expr {[dict get $a amp] < [dict get $b amp] ? -1 : [dict get $a amp] > [dict get $b amp]}]
        if {$order == 0} {
            set order [expr {[dict get $a target] < [dict get $b target] ? -1 : 1}]
        }
        return $order
    }}} $results]
    doc_section::write $doc model [table $results] "grainhold Distortion Model"
    file mkdir [file dirname $data]
    set channel [open $data w]
    puts -nonewline $channel [data $results]
    close $channel

    set misses {}
    foreach result $results {
        lappend misses {*}[misses $result]
    }
    foreach miss $misses {
        puts "model agreement: $miss"
    }
    puts "model agreement: [llength $results] points, [llength $misses] outside a factor of 2 or undecided"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [agreement::main $::argv]
}
