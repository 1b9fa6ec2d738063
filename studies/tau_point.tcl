# ------------------------------------------------------------------------------
# tau_point.tcl               time-constant term against ngspice at ss_cold
# ------------------------------------------------------------------------------

# HD2 and HD3 of gh_th_se tracking with the switch held on, against
# terms::tau within a factor of 2 (grainhold Distortion Model, Section 6.2).
# A miss is printed and exits 0; only a run that fails or cannot be read
# exits 1. -samples compares a record the bench has already written.
#
#   tclsh studies/tau_point.tcl ?-doc FILE? ?-samples FILE?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clkdrv.tcl]
source [file join $root benches fft.tcl]
source [file join $root model sampler.tcl]
source [file join $root studies doc_section.tcl]
source [file join $root studies compare.tcl]
source [file join $root studies options.tcl]

namespace eval tau_point {
    variable corner    ss_cold
    variable amplitude 0.2
    variable fin_bin   13
    variable spacing   0.5e-6

    # input levels of the time constant and the bench's figure at each
    variable levels {0.4 tau_in04_ns 0.6 tau_in06_ns 0.8 tau_in08_ns}

    # the edge only has to be positive here
    variable edge   100e-9

    # the sample one record on must repeat the first within this
    variable wrap_limit_uv 1.0

    variable config  [file join studies model.toml]
    variable bench   track_se
    variable samples track_samples.txt
    variable begin   [doc_section::begin model-tau]
    variable end     [doc_section::end model-tau]
}

# ---- model ---------------------------------------------------------------------

# Terms parameters of gh_th_se's switch and hold node at the study's corner
proc tau_point::parameters {} {
    variable corner
    variable edge
    return [sampler::drawn $corner gh_mimsingle $edge]
}

proc tau_point::omega {} {
    variable fin_bin
    variable spacing
    return [expr {2 * acos(-1) * $fin_bin / ($fft::points * $spacing)}]
}

# The model's harmonics in dBc, the thesis forms beside them, and tau at
# each level, both C/g and the quadratic that the term uses
proc tau_point::model {} {
    variable amplitude
    variable levels
    set parameters [parameters]
    set term [terms::tau $amplitude [omega] $parameters]
    set result [dict create]
    foreach name {hd2 hd3 hd2_thesis hd3_thesis hd2_thesis_c hd3_thesis_c} {
        dict set result ${name}_db [terms::dbc [dict get $term $name]]
    }
    set vcm [dict get $parameters vcm]
    foreach level [dict keys $levels] {
        set x [expr {$level - $vcm}]
        dict set result tau $level [expr {[terms::capacitance $level $parameters] \
            / [terms::conductance $level $parameters]}]
        dict set result fit $level [expr {[dict get $term tau0] + [dict get $term tau1] * $x \
            + [dict get $term tau2] * $x * $x}]
    }
    return $result
}

# ---- ngspice record ------------------------------------------------------------

# Lowest harmonic order from 6 to 10 that folds onto BIN, or 0 for none.
# Every bin is the alias of some higher order, which says nothing.
proc tau_point::folded_order {fin_bin bin} {
    for {set order 6} {$order <= 10} {incr order} {
        if {[fft::alias $fin_bin $order] == $bin} {
            return $order
        }
    }
    return 0
}

# ---- run -----------------------------------------------------------------------

# One run of the bench at the corner into FOLDER; its figures and samples file
proc tau_point::run {folder} {
    variable config
    variable bench
    variable corner
    variable samples
    variable amplitude
    variable fin_bin
    variable spacing
    variable levels
    variable wrap_limit_uv
    global root
    set output [clkdrv::sim $root $config $bench --corner $corner --out $folder \
        --at amp=$amplitude --at fin_bin=$fin_bin --at spacing=$spacing]
    set figures [clkdrv::figures $output $bench]
    if {[dict size $figures] != 1 || ![string match "$corner *" [lindex [dict keys $figures] 0]]} {
        error "wanted one run at $corner, signoff sim printed [join [dict keys $figures] {; }]"
    }
    set figures [lindex [dict values $figures] 0]
    foreach name [concat [dict values $levels] wrap_uv] {
        if {![dict exists $figures $name]} {
            error "the $bench run printed no $name"
        }
    }
    if {[dict get $figures wrap_uv] > $wrap_limit_uv} {
        error "the track has not settled: the sample one record on is [dict get $figures wrap_uv] uV off the first"
    }

    # one folder per run, named after the corner and the --at values
    dict set figures samples [file join [clkdrv::run_folder [file join $root $folder] $bench ${corner}*] $samples]
    return $figures
}

# The comparison of one record with the model; FIGURES may add the bench's taus
proc tau_point::compare {values figures} {
    variable fin_bin
    set record [compare::spectrum $values $fin_bin]
    set model [model]
    set result [dict create floor_db [dict get $record floor_db] floor_bin [dict get $record floor_bin] \
        model $model figures $figures]
    foreach order {2 3} {
        set predicted [dict get $model hd${order}_db]
        set measured [dict get $record hd${order}_db]
        dict set result hd$order [dict create model $predicted ngspice $measured \
            difference [expr {$predicted - $measured}] \
            verdict [compare::harmonic $predicted $measured [dict get $record floor_db]]]
    }
    return $result
}

# Run, read and compare; FOLDER is relative to the project's root
proc tau_point::point {folder} {
    set figures [run $folder]
    return [compare [fft::read_samples [dict get $figures samples]] $figures]
}

# ---- report --------------------------------------------------------------------

proc tau_point::lines {result} {
    variable corner
    variable amplitude
    variable fin_bin
    variable levels
    set order [folded_order $fin_bin [dict get $result floor_bin]]
    set lines [list [format "%s, A = %.3g V, fin = %.3f kHz, floor %.2f dBc at bin %d%s" \
        $corner $amplitude [expr {[omega] / (2 * acos(-1)) / 1e3}] \
        [dict get $result floor_db] [dict get $result floor_bin] \
        [expr {$order ? " (harmonic $order)" : ""}]]]
    lappend lines [format "%-5s %12s %14s %16s  %s" "" "model (dBc)" "ngspice (dBc)" "difference (dB)" verdict]
    foreach order {2 3} {
        set row [dict get $result hd$order]
        lappend lines [format "%-5s %12.2f %14.2f %+16.2f  %s" hd$order [dict get $row model] \
            [dict get $row ngspice] [dict get $row difference] [dict get $row verdict]]
    }
    set model [dict get $result model]
    lappend lines [format "Eq. 4.54 and 4.55 as printed: hd2 %+.2f dBc, hd3 %+.2f dBc; from C2/C1 and C3/C1: hd2 %.2f dBc, hd3 %.2f dBc" \
        [dict get $model hd2_thesis_db] [dict get $model hd3_thesis_db] \
        [dict get $model hd2_thesis_c_db] [dict get $model hd3_thesis_c_db]]
    if {[dict exists $result figures wrap_uv]} {
        lappend lines [format "settling: the sample one record on repeats the first within %.3g V" \
            [expr {[dict get $result figures wrap_uv] * 1e-6}]]
    }
    foreach {level name} $levels {
        set bench [expr {[dict exists $result figures $name] ? [format %.3f [dict get $result figures $name]] : "-"}]
        lappend lines [format "tau at %.1f V: model C/g %.3f ns, model fit %.3f ns, ngspice %s ns" $level \
            [expr {[dict get $model tau $level] * 1e9}] [expr {[dict get $model fit $level] * 1e9}] $bench]
    }
    return $lines
}

proc tau_point::table {result} {
    variable begin
    variable end
    variable corner
    variable amplitude
    variable fin_bin
    variable spacing
    set factor $compare::factor
    variable levels
    set frequency [expr {[omega] / (2 * acos(-1)) / 1e3}]
    set model [dict get $result model]
    set lines [list $begin "" \
        [format "The time-constant term is compared on the extracted gh_th_se at %s, where the switch conducts least at the top of the input range. The switch is held on (phi at VDD, phid at 0 V), and the input is a %.3g V peak sine about 0.6 V at %.3f kHz, bin %d of a %d-point record of the output taken every %.3g us. HD2 and HD3 of the record must lie within a factor of %.3g (%.2f dB) of terms::tau at the same amplitude and frequency. The floor is the largest bin of the record other than DC, the fundamental and harmonics 2 to 5, and a harmonic below it is undecided." \
            $corner $amplitude $frequency $fin_bin $fft::points [expr {$spacing * 1e6}] $factor [expr {20 * log10($factor)}]] \
        "" "The comparison is given in the table below." "" \
        ".. list-table:: Tracking distortion of gh_th_se at $corner, model and extracted netlist (make study-model-tau)" \
        "   :header-rows: 1" \
        "" \
        "   * - Harmonic" \
        "     - Model (dBc)" \
        "     - ngspice (dBc)" \
        "     - Difference (dB)" \
        "     - Floor (dBc)" \
        "     - Verdict"]
    foreach order {2 3} {
        set row [dict get $result hd$order]
        lappend lines \
            "   * - HD$order" \
            [format "     - %.2f" [dict get $row model]] \
            [format "     - %.2f" [dict get $row ngspice]] \
            [format "     - %+.2f" [dict get $row difference]] \
            [format "     - %.2f" [dict get $result floor_db]] \
            "     - [dict get $row verdict]"
    }
    set order [folded_order $fin_bin [dict get $result floor_bin]]
    set where [expr {$order ? ", where harmonic $order folds" : ""}]
    lappend lines "" \
        [format "The floor lies at bin %d%s. Eq. 4.54 and 4.55 as printed give HD2 = %+.2f dBc and HD3 = %+.2f dBc, and from C2/C1 and C3/C1 they give %.2f dBc and %.2f dBc. These are listed for information and are not compared." \
            [dict get $result floor_bin] $where [dict get $model hd2_thesis_db] [dict get $model hd3_thesis_db] \
            [dict get $model hd2_thesis_c_db] [dict get $model hd3_thesis_c_db]]
    if {[dict exists $result figures wrap_uv]} {
        lappend lines "" [format "The sample one record after the first repeats it within %.2g V, so the track has settled." \
            [expr {[dict get $result figures wrap_uv] * 1e-6}]]
    }
    if {[dict exists $result figures [lindex $levels end]]} {
        lappend lines "" \
            "The time constant of the hold node at three input levels is given in the table below. The model's C_Tot / g_ds is followed by the quadratic that terms::tau fits to it, and ngspice's is Im(1 / H) / w of the small-signal transfer H from in to out at the input frequency." \
            "" \
            ".. list-table:: Time constant of gh_th_se at $corner, model and extracted netlist (make study-model-tau)" \
            "   :header-rows: 1" \
            "" \
            "   * - Input (V)" \
            "     - Model C_Tot / g_ds (ns)" \
            "     - Model fit (ns)" \
            "     - ngspice (ns)"
        foreach {level name} $levels {
            lappend lines \
                [format "   * - %.1f" $level] \
                [format "     - %.3f" [expr {[dict get $model tau $level] * 1e9}]] \
                [format "     - %.3f" [expr {[dict get $model fit $level] * 1e9}]] \
                [format "     - %.3f" [dict get $result figures $name]]
        }
    }
    lappend lines "" $end
    return [join $lines \n]
}

proc tau_point::write {path text} {
    doc_section::write $path model-tau $text "grainhold Distortion Model"
}

proc tau_point::main {arguments} {
    global root
    if {[catch {options::parse $arguments [dict create doc [file join $root doc model.rst] samples ""] \
            "usage: tclsh studies/tau_point.tcl ?-doc FILE? ?-samples FILE?"} settings]} {
        puts stderr $settings
        return 2
    }
    dict with settings {}

    set started [clock milliseconds]
    if {$samples eq ""} {
        set failed [catch {point [file join build study-model-tau]} result]
    } else {
        set failed [catch {compare [fft::read_samples $samples] {}} result]
    }
    if {$failed} {
        puts stderr "error: $result"
        return 1
    }
    puts [join [lines $result] \n]
    puts [format "wall time %.1f s" [expr {([clock milliseconds] - $started) / 1e3}]]
    if {[catch {write $doc [table $result]} message]} {
        puts stderr "error: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [tau_point::main $::argv]
}
