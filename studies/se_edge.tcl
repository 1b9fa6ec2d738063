# ------------------------------------------------------------------------------
# se_edge.tcl                 distortion of gh_th_se against the gate edge
# ------------------------------------------------------------------------------

# Runs the fft_se bench on the extracted gh_th_se at tt_27, A = 0.2 V and
# fin_bin = 61, at bias currents that give gate falls of about 0.05, 0.25, 1
# and 4 us, with t_no = max(0.5 us, 1.5 x the edge). The fall is inversely
# proportional to ibias (grainhold Clock, Section 2.4), so each point starts
# from the current that 1.65 us at 6 nA on gh_th_se implies, and is rescaled by the
# measured fall and run again, at most three times, until the fall lies
# within 15 % of its target. The table goes into doc/variants.rst between
# its two study-se-edge markers.
#
#   tclsh studies/se_edge.tcl ?-doc FILE? ?-targets {SECONDS ...}?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clkdrv.tcl]
source [file join $root studies doc_section.tcl]
source [file join $root studies options.tcl]

namespace eval se_edge {
    variable targets   {50e-9 250e-9 1e-6 4e-6}
    variable product   9.9e-15
    variable tolerance 0.15
    variable tries     3
    variable least_ibias 0.5e-9
    variable begin [doc_section::begin se-edge]
    variable end   [doc_section::end se-edge]
    variable names {
        ibias_na fall_gate_ns edge_opening_ns edge_ratio sfdr_db sfdr_clean_db hd2_db hd3_db
    }
}

# t_no for an edge, in seconds
proc se_edge::t_no {edge} {
    return [expr {max(0.5e-6, 1.5 * $edge)}]
}

# Figures of one fft_se run at tt_27
proc se_edge::run {ibias edge folder} {
    global root
    set t_no [t_no $edge]
    set output [clkdrv::sim $root [file join $root signoff grainhold.toml] fft_se --corner tt_27 \
        --out $folder --at ibias=[format %.4g $ibias] --at t_no=[format %.4g $t_no] \
        --at amp=0.2 --at fin_bin=61]
    set figures [clkdrv::figures $output fft_se]
    if {[dict size $figures] != 1 || ![string match "tt_27 *" [lindex [dict keys $figures] 0]]} {
        error "wanted one run at tt_27, signoff sim printed [join [dict keys $figures] {; }]"
    }
    return [lindex [dict values $figures] 0]
}

# One target edge: rescale ibias by the measured fall until it is near.
# RUNNER is called with ibias, the edge and a run folder under build/STUDY,
# and returns the run's figures, fall_gate_ns among them.
proc se_edge::point {edge index {runner se_edge::run} {study study-se-edge}} {
    variable product
    variable tolerance
    variable tries
    variable least_ibias
    global root
    set ibias [expr {$product / $edge}]
    for {set try 1} {$try <= $tries} {incr try} {
        set folder [file join $root build $study point$index]
        set figures [{*}$runner $ibias $edge $folder]
        set fall [expr {[dict get $figures fall_gate_ns] * 1e-9}]
        dict set figures ibias_na [expr {$ibias * 1e9}]
        dict set figures tries $try
        if {abs($fall / $edge - 1) <= $tolerance} {
            dict set figures reached yes
            return $figures
        }
        set ibias [expr {$ibias * $fall / $edge}]
        if {$ibias < $least_ibias} {
            break
        }
    }
    dict set figures reached no
    return $figures
}

proc se_edge::table {rows} {
    variable begin
    variable end
    variable names
    set lines [list $begin "" \
        ".. list-table:: gh_th_se at tt_27, A = 0.2 V, fin_bin = 61 (make study-se-edge)" \
        "   :header-rows: 1" "" \
        "   * - target edge (us)"]
    foreach name $names {
        lappend lines "     - $name"
    }
    foreach row $rows {
        lassign $row edge figures
        lappend lines "   * - [format %.3g [expr {$edge * 1e6}]]"
        foreach name $names {
            set value [expr {[dict exists $figures $name] ? [format %.4g [dict get $figures $name]] : "-"}]
            lappend lines "     - $value"
        }
    }
    lappend lines ""
    foreach row $rows {
        lassign $row edge figures
        if {[dict get $figures reached] ne "yes"} {
            lappend lines [format "The edge of %.3g us was not reached: the last run fell in %.4g ns at %.4g nA, %.0f %% from the target." \
                [expr {$edge * 1e6}] [dict get $figures fall_gate_ns] [dict get $figures ibias_na] \
                [expr {([dict get $figures fall_gate_ns] * 1e-9 / $edge - 1) * 100}]] ""
        }
    }
    lappend lines $end
    return [join $lines \n]
}

proc se_edge::write {path text} {
    doc_section::write $path se-edge $text "grainhold Sampler Variants"
}

proc se_edge::main {arguments} {
    global root
    if {[catch {options::parse $arguments [dict create doc [file join $root doc variants.rst] \
            targets $se_edge::targets] \
            "usage: tclsh studies/se_edge.tcl ?-doc FILE? ?-targets {SECONDS ...}?"} settings]} {
        puts stderr $settings
        return 2
    }
    dict with settings {}
    foreach edge $targets {
        if {![string is double -strict $edge] || $edge <= 0} {
            puts stderr "error: target edge '$edge' is not a number above 0"
            return 2
        }
    }
    set rows {}
    set index 0
    foreach edge $targets {
        if {[catch {point $edge [incr index]} figures]} {
            puts stderr "error: edge $edge: $figures"
            return 1
        }
        puts [format "edge %.3g us: ibias %.4g nA, fall %.4g ns, opening edge %.4g ns, sfdr %.2f dB, hd2 %.2f dBc, hd3 %.2f dBc" \
            [expr {$edge * 1e6}] [dict get $figures ibias_na] [dict get $figures fall_gate_ns] \
            [dict get $figures edge_opening_ns] [dict get $figures sfdr_db] [dict get $figures hd2_db] \
            [dict get $figures hd3_db]]
        lappend rows [list $edge $figures]
    }
    write $doc [table $rows]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [se_edge::main $::argv]
}
