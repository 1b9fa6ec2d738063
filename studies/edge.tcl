# ------------------------------------------------------------------------------
# edge.tcl                    SFDR of the three samplers against the gate edge
# ------------------------------------------------------------------------------

# Runs the clean records of studies/model.toml (model_se, model_tg and
# model_diff) on the extracted samplers at full scale, fin_bin = 61, noise
# off, against the 90 % to 10 % fall of the switch's gate net, which ibias
# sets, and sets the distortion model beside every point at the edge that the
# gate's slope over the opening range implies (design review TR1). The
# sweeps run at tt_27; their end points run again at ss_cold and ff_hot. At
# ff_hot the drivers' leakage keeps the gate above vss at long edges, so the
# long end there is the longest edge of the sweep, or shorter, whose gate
# lies within 50 mV of vss at the first reading. The tables, the trend in dB
# a decade of edge and the plot's data go into doc/studies.rst and
# doc/plots/edge_points.dat (grainhold Studies, Section 1).
#
#   tclsh studies/edge.tcl ?-doc FILE? ?-data FILE? ?-cells LIST? ?-results FILE?
#
# The figures of every run go into build/study-edge/results.txt, which
# -results reads back to write the tables again without a run. A run that
# fails or cannot be read stops the study with exit 1.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clkdrv.tcl]
source [file join $root benches fft.tcl]
source [file join $root model predict.tcl]
source [file join $root studies doc_section.tcl]
source [file join $root studies compare.tcl]
source [file join $root studies options.tcl]
source [file join $root studies se_edge.tcl]

namespace eval edge {
    variable amplitude 0.2
    variable fin_bin   61
    variable config    [file join studies model.toml]
    variable parallel  5
    variable ends      {ss_cold ff_hot}

    # the gate must lie within this of vss at the first reading
    variable gate_limit 0.05
    # every reading of gh_th_diff lies at least this far from every gate edge,
    # and phid stays high at least this long
    variable margin    1e-6
    variable phid_high 3e-6

    # ibias times the 90 % to 10 % fall at tt_27, from earlier runs of each
    # cell at long edges; the table gives the fall each run measured
    variable sweeps {
        gh_th_se   {bench model_se   product 1.2e-14  hold gh_mimsingle
            edges {50e-9 75e-9 125e-9 250e-9 500e-9 1e-6 2e-6 5e-6}}
        gh_th_tg   {bench model_tg   product 1.2e-14  hold gh_mimsingle
            edges {50e-9 75e-9 125e-9 250e-9 500e-9 1e-6 2e-6 5e-6}}
        gh_th_diff {bench model_diff product 1.45e-14 hold gh_mimpair
            edges {75e-9 125e-9 2e-6 3e-6 5e-6 7e-6} from 2e-6}
    }
    # edges tried at ff_hot for the long end: a sweep's own from 1 us up,
    # and these
    variable shorter {1e-6 500e-9}

    # slope of SFDR in dB a decade of edge by the thesis's equations: Eq. 4.29
    # for the single n-MOS sampler, Eq. 4.37 for the differential one
    variable thesis {gh_th_se -20 gh_th_tg -20 gh_th_diff -40}

    variable begin [doc_section::begin edge]
    variable end   [doc_section::end edge]
}

proc edge::sweep {cell} {
    variable sweeps
    if {![dict exists $sweeps $cell]} {
        error "cell '$cell' is not one of [join [dict keys $sweeps] {, }]"
    }
    return [dict get $sweeps $cell]
}

# ---- timing --------------------------------------------------------------------

# t_no and t_read of a cell at a target edge. gh_th_se and gh_th_tg keep the
# timing of make study-se-edge; gh_th_diff turns its dummy on 1 us after the
# gate has fallen and reads 1 us before phid falls.
proc edge::timing {cell edge} {
    variable margin
    if {$cell eq "gh_th_diff"} {
        set t_no [expr {max(0.5e-6, 1.1 * $edge + $margin)}]
        return [list $t_no [expr {50e-6 - $t_no - $margin}]]
    }
    set t_no [se_edge::t_no $edge]
    return [list $t_no [expr {min(48e-6, 48.5e-6 - $t_no)}]]
}

# Where the timing of a gh_th_diff run fails: a list of reasons, empty when
# every reading lies MARGIN from every edge and phid is high long enough.
# Times are those of the first period, as model_diff.sp prints them.
proc edge::timing_faults {figures t_no t_read} {
    variable margin
    variable phid_high
    set faults {}
    foreach name {gate_off_s dummy_on_s dummy_off_s} {
        if {![dict exists $figures $name] || ![terms::finite [dict get $figures $name]]} {
            error "the run printed no number for $name"
        }
    }
    set read [expr {$t_read - 1e-12}]
    if {[dict get $figures gate_off_s] + $margin > $read} {
        lappend faults [format "the reading at %.2f us lies within 1 us of the gate's fall, off at %.2f us" \
            [expr {$t_read * 1e6}] [expr {[dict get $figures gate_off_s] * 1e6}]]
    }
    if {[dict get $figures dummy_on_s] + $margin > $read} {
        lappend faults [format "the reading at %.2f us lies within 1 us of the dummy's rise, on at %.2f us" \
            [expr {$t_read * 1e6}] [expr {[dict get $figures dummy_on_s] * 1e6}]]
    }
    if {[dict get $figures dummy_off_s] - $margin < $t_read + 1e-12} {
        lappend faults [format "the reading at %.2f us lies within 1 us of the dummy's fall from %.2f us" \
            [expr {$t_read * 1e6}] [expr {[dict get $figures dummy_off_s] * 1e6}]]
    }
    if {25e-6 - 2 * $t_no < $phid_high - 1e-12} {
        lappend faults [format "phid is high for %.2f us, under 3 us" [expr {(25e-6 - 2 * $t_no) * 1e6}]]
    }
    return $faults
}

# ---- model ---------------------------------------------------------------------

# Terms parameters of a cell's nMOS switch at a corner and edge
proc edge::parameters {cell corner edge} {
    return [sampler::drawn $corner [dict get [sweep $cell] hold] $edge]
}

# Gate voltages at which the highest input, the common mode and the lowest open
proc edge::levels {cell corner} {
    variable amplitude
    return [sampler::opening_levels $amplitude [parameters $cell $corner 1e-7]]
}

# The model's SFDR, HD2 and HD3 of a cell at a corner and opening edge; the
# differential sampler's HD2 cancels, and gh_th_tg gets its nfet's alone
proc edge::model {cell corner edge {wiring {}}} {
    variable amplitude
    variable fin_bin
    set parameters [parameters $cell $corner $edge]
    lassign [sampler::corner $corner] process temp passives
    set figures [predict::figures [dict create corner $process temp $temp amp $amplitude edge $edge \
        fin_bin $fin_bin w 1e-6 l 0.15e-6 fingers 2 passives $passives dummy "" \
        cload [dict get $parameters c_load] wiring $wiring]]
    if {$cell eq "gh_th_diff"} {
        return [dict create sfdr_db [dict get $figures sfdr_diff_db] hd2_db -inf \
            hd3_db [dict get $figures hd3_diff_dbc]]
    }
    return [dict create sfdr_db [dict get $figures sfdr_db] hd2_db [dict get $figures hd2_dbc] \
        hd3_db [dict get $figures hd3_dbc]]
}

# ---- runs ----------------------------------------------------------------------

# Arguments of the signoff sim run of one point
proc edge::arguments {cell corner edge folder} {
    variable config
    variable amplitude
    variable fin_bin
    set sweep [sweep $cell]
    lassign [timing $cell $edge] t_no t_read
    set arguments [list $config [dict get $sweep bench] --corner $corner -j 1 --out $folder \
        --at ibias=[format %.4g [expr {[dict get $sweep product] / $edge}]] \
        --at t_no=[format %.4g $t_no] --at t_read=[format %.4g $t_read] \
        --at amp=$amplitude --at fin_bin=$fin_bin]
    dict for {name value} [levels $cell $corner] {
        lappend arguments --at $name=[format %.5f $value]
    }
    return $arguments
}

# Figures of one finished run: what it printed, its record's spectrum and the
# model at its opening edge
proc edge::point {cell corner edge folder code output} {
    variable fin_bin
    set bench [dict get [sweep $cell] bench]
    if {$code} {
        error "signoff sim of $bench at $corner failed: [lrange [split $output \n] end-4 end]"
    }
    set printed [clkdrv::figures $output $bench]
    if {[dict size $printed] != 1 || ![string match "$corner *" [lindex [dict keys $printed] 0]]} {
        error "wanted one run of $bench at $corner, signoff sim printed [join [dict keys $printed] {; }]"
    }
    set figures [lindex [dict values $printed] 0]
    foreach name {fall_gate_ns slope_v_per_us edge_opening_ns gate_read_v} {
        if {![dict exists $figures $name] || ![terms::finite [dict get $figures $name]]} {
            error "$bench at $corner printed no number for $name"
        }
    }
    set run [clkdrv::run_folder $folder $bench]
    set samples [fft::read_samples [file join $run model_samples.txt]]
    set spectrum [fft::figures $samples $fin_bin]
    set floor [compare::spectrum $samples $fin_bin]

    lassign [timing $cell $edge] t_no t_read
    set faults {}
    if {$cell eq "gh_th_diff"} {
        set faults [timing_faults $figures $t_no $t_read]
    }
    set wiring {}
    if {$cell eq "gh_th_se"} {
        set wiring [sampler::wiring [file join $run cells.spice] gh_th_se out]
    }
    set opening [expr {[dict get $figures edge_opening_ns] * 1e-9}]
    set model [model $cell $corner $opening $wiring]
    return [dict create cell $cell corner $corner target $edge \
        ibias [expr {[dict get [sweep $cell] product] / $edge}] \
        fall_ns [dict get $figures fall_gate_ns] opening_ns [dict get $figures edge_opening_ns] \
        gate_read_v [dict get $figures gate_read_v] faults $faults \
        sfdr_db [dict get $spectrum sfdr_db] hd2_db [dict get $spectrum hd2_db] \
        hd3_db [dict get $spectrum hd3_db] floor_db [dict get $floor floor_db] \
        model_sfdr_db [dict get $model sfdr_db] model_hd2_db [dict get $model hd2_db] \
        model_hd3_db [dict get $model hd3_db]]
}

# Runs every {cell corner edge} of POINTS side by side; returns a dict from
# each point to its figures
proc edge::run {points folder} {
    variable parallel
    global root
    set jobs [dict create]
    foreach point $points {
        lassign $point cell corner edge
        set out [file join $folder $cell-$corner-[format %.4g $edge]]
        dict set jobs $point [arguments $cell $corner $edge $out]
    }
    set results [dict create]
    dict for {point pair} [clkdrv::sims $root $jobs $parallel] {
        lassign $point cell corner edge
        lassign $pair code output
        set out [file join $folder $cell-$corner-[format %.4g $edge]]
        dict set results $point [point $cell $corner $edge $out $code $output]
        puts [line [dict get $results $point]]
    }
    return $results
}

# The long end at ff_hot: the longest edge of the candidates whose gate lies
# within the limit of vss at the first reading, or "" when none does
proc edge::ff_end {cell results} {
    variable gate_limit
    set best ""
    foreach result $results {
        if {[dict get $result cell] eq $cell && [dict get $result corner] eq "ff_hot"
                && [dict get $result gate_read_v] <= $gate_limit
                && ($best eq "" || [dict get $result target] > $best)} {
            set best [dict get $result target]
        }
    }
    return $best
}

# ---- trend ---------------------------------------------------------------------

# Least-squares slope of Y against log10 of X, per decade
proc edge::decade_slope {xs ys} {
    set decades [lmap x $xs {
        if {![terms::finite $x] || $x <= 0} {
            error "edge '$x' is not a number above 0"
        }
        expr {log10($x)}
    }]
    return [compare::slope $decades $ys]
}

# "rises", "falls" or "holds" (within 0.1 dB) from the shorter edge's SFDR to
# the longer's, whichever order the points come in
proc edge::direction {a b} {
    lassign $a edge_a sfdr_a
    lassign $b edge_b sfdr_b
    if {$edge_a > $edge_b} {
        lassign [list $edge_b $sfdr_b $edge_a $sfdr_a] edge_a sfdr_a edge_b sfdr_b
    }
    set change [expr {$sfdr_b - $sfdr_a}]
    if {abs($change) <= 0.1} {
        return holds
    }
    return [expr {$change > 0 ? "rises" : "falls"}]
}

# ---- report --------------------------------------------------------------------

proc edge::line {result} {
    return [format "%-10s %-7s target %8.4g s  fall %8.1f ns  opening %8.1f ns  gate %7.4f V  SFDR %6.2f (model %6.2f) HD2 %7.2f (%7s) HD3 %7.2f (%7.2f) floor %7.2f%s" \
        [dict get $result cell] [dict get $result corner] [dict get $result target] \
        [dict get $result fall_ns] [dict get $result opening_ns] [dict get $result gate_read_v] \
        [dict get $result sfdr_db] [dict get $result model_sfdr_db] \
        [dict get $result hd2_db] [dbc [dict get $result model_hd2_db]] \
        [dict get $result hd3_db] [dict get $result model_hd3_db] [dict get $result floor_db] \
        [expr {[llength [dict get $result faults]] ? "  timing: [join [dict get $result faults] {; }]" : ""}]]
}

proc edge::dbc {value} {
    return [expr {$value eq "-inf" ? "-" : [format %.2f $value]}]
}

# Points of a cell at tt_27 that the trend uses: those its sweep starts from
# and whose timing holds
proc edge::trend_points {cell results} {
    set sweep [sweep $cell]
    set first [expr {[dict exists $sweep from] ? [dict get $sweep from] : 0}]
    set points {}
    foreach result $results {
        if {[dict get $result cell] eq $cell && [dict get $result corner] eq "tt_27"
                && [dict get $result target] >= $first && ![llength [dict get $result faults]]} {
            lappend points $result
        }
    }
    return [lsort -real -index 1 [lmap r $points {list $r [dict get $r fall_ns]}]]
}

proc edge::trends {results} {
    variable thesis
    set rows {}
    foreach cell [dict keys $thesis] {
        set points [lmap pair [trend_points $cell $results] {lindex $pair 0}]
        if {[llength $points] < 2} {
            continue
        }
        set falls [lmap r $points {dict get $r fall_ns}]
        set openings [lmap r $points {dict get $r opening_ns}]
        set runs [decade_slope $falls [lmap r $points {dict get $r sfdr_db}]]
        set model [decade_slope $openings [lmap r $points {dict get $r model_sfdr_db}]]
        lappend rows [dict create cell $cell thesis [dict get $thesis $cell] model $model runs $runs \
            from [lindex $falls 0] to [lindex $falls end]]
    }
    return $rows
}

# Direction of SFDR from 75 ns to 125 ns at tt_27, ngspice and model
proc edge::window {cell results} {
    set found {}
    foreach result $results {
        if {[dict get $result cell] eq $cell && [dict get $result corner] eq "tt_27"
                && [dict get $result target] in {75e-9 125e-9}} {
            dict set found [dict get $result target] $result
        }
    }
    if {[dict size $found] != 2} {
        return {}
    }
    set a [dict get $found 75e-9]
    set b [dict get $found 125e-9]
    return [dict create \
        runs [direction [list [dict get $a fall_ns] [dict get $a sfdr_db]] [list [dict get $b fall_ns] [dict get $b sfdr_db]]] \
        model [direction [list [dict get $a opening_ns] [dict get $a model_sfdr_db]] [list [dict get $b opening_ns] [dict get $b model_sfdr_db]]] \
        change_runs [expr {[dict get $b sfdr_db] - [dict get $a sfdr_db]}] \
        change_model [expr {[dict get $b model_sfdr_db] - [dict get $a model_sfdr_db]}]]
}

proc edge::table {results ends} {
    variable thesis
    set lines [list [doc_section::begin edge] ""]
    foreach cell [dict keys $thesis] {
        set rows {}
        foreach pair [lsort -real -index 1 [lmap r $results {
            expr {[dict get $r cell] eq $cell ? [list $r [dict get $r fall_ns]] : [continue]}
        }]] {
            set r [lindex $pair 0]
            set timing [expr {[llength [dict get $r faults]] ? "fails" : "holds"}]
            lappend rows [list [dict get $r corner] [format %.1f [dict get $r fall_ns]] \
                [format %.1f [dict get $r opening_ns]] [format %.4g [expr {[dict get $r ibias] * 1e9}]] \
                [format %.1f [expr {[dict get $r gate_read_v] * 1e3}]] \
                [format %.2f [dict get $r sfdr_db]] [format %.2f [dict get $r model_sfdr_db]] \
                [format %.2f [dict get $r hd2_db]] [dbc [dict get $r model_hd2_db]] \
                [format %.2f [dict get $r hd3_db]] [format %.2f [dict get $r model_hd3_db]] \
                [format %.2f [dict get $r floor_db]] $timing]
        }
        lappend lines [doc_section::list_table "$cell, A = 0.2 V, fin_bin = 61, noise off (make study-edge)" \
            {Corner "90-10 fall (ns)" "opening edge (ns)" "ibias (nA)" "gate at first reading (mV)"
                "SFDR (dB)" "model" "HD2 (dBc)" "model" "HD3 (dBc)" "model" "floor (dBc)" "timing"} $rows] ""
    }
    set trend {}
    foreach row [trends $results] {
        lappend trend [list [dict get $row cell] \
            [format "%.0f to %.0f" [dict get $row from] [dict get $row to]] \
            [format %+.0f [dict get $row thesis]] [format %+.1f [dict get $row model]] \
            [format %+.1f [dict get $row runs]]]
    }
    lappend lines [doc_section::list_table "SFDR against the edge at tt_27, dB a decade (make study-edge)" \
        {Sampler "falls (ns)" "thesis" "model" "ngspice"} $trend] ""
    set window {}
    foreach cell [dict keys $thesis] {
        set w [window $cell $results]
        if {[dict size $w]} {
            lappend window [list $cell [dict get $w runs] [format %+.2f [dict get $w change_runs]] \
                [dict get $w model] [format %+.2f [dict get $w change_model]]]
        }
    }
    lappend lines [doc_section::list_table "SFDR from 75 ns to 125 ns at tt_27 (make study-edge)" \
        {Sampler "ngspice" "change (dB)" "model" "change (dB)"} $window] ""
    foreach cell [dict keys $thesis] {
        if {![dict exists $ends $cell]} {
            continue
        }
        set end [dict get $ends $cell]
        if {$end eq ""} {
            lappend lines "At ff_hot no edge tried for $cell has its gate within 50 mV of vss at the first reading." ""
        } else {
            lappend lines [format "At ff_hot the long end of %s is the %.3g us target, the longest tried whose gate lies within 50 mV of vss at the first reading." \
                $cell [expr {$end * 1e6}]] ""
        }
    }
    lappend lines [doc_section::end edge]
    return [join $lines \n]
}

# Columns for studies/edge_sfdr.gp: one block a sweep at tt_27
proc edge::data {results} {
    variable thesis
    set lines [list "# generated by studies/edge.tcl (make study-edge); do not edit" \
        "# blocks: [join [dict keys $thesis] {, }] at tt_27" \
        "# fall_us opening_us sfdr_ngspice_db sfdr_model_db"]
    foreach cell [dict keys $thesis] {
        lappend lines "" ""
        set sweep [sweep $cell]
        set first [expr {[dict exists $sweep from] ? [dict get $sweep from] : 0}]
        set before 0
        foreach pair [lsort -real -index 1 [lmap r $results {
            expr {[dict get $r cell] eq $cell && [dict get $r corner] eq "tt_27" && ![llength [dict get $r faults]]
                ? [list $r [dict get $r fall_ns]] : [continue]}
        }]] {
            set r [lindex $pair 0]
            # one blank line breaks the line between the thesis's window and a
            # sweep that starts later
            if {$before && [dict get $r target] >= $first} {
                lappend lines ""
            }
            set before [expr {[dict get $r target] < $first}]
            lappend lines [format "%.5f %.5f %.2f %.2f" [expr {[dict get $r fall_ns] * 1e-3}] \
                [expr {[dict get $r opening_ns] * 1e-3}] [dict get $r sfdr_db] [dict get $r model_sfdr_db]]
        }
    }
    return [join [lreplace $lines 3 4] \n]\n
}

proc edge::main {arguments} {
    variable sweeps
    variable ends
    global root
    if {[catch {options::parse $arguments [dict create doc [file join $root doc studies.rst] \
            data [file join $root doc plots edge_points.dat] cells [dict keys $sweeps] results ""] \
            "usage: tclsh studies/edge.tcl ?-doc FILE? ?-data FILE? ?-cells LIST? ?-results FILE?"} settings]} {
        puts stderr $settings
        return 2
    }
    dict with settings {}
    foreach cell $cells {
        if {[catch {sweep $cell} message]} {
            puts stderr "error: $message"
            return 2
        }
    }
    set folder [file join $root build study-edge]
    file mkdir $folder

    # the sweeps at tt_27, both ends at ss_cold, the short end at ff_hot and
    # the long end's candidates there, all side by side
    variable shorter
    set points {}
    foreach cell $cells {
        set sweep [sweep $cell]
        set first [expr {[dict exists $sweep from] ? [dict get $sweep from] : 0}]
        set edges [dict get $sweep edges]
        foreach edge $edges {
            lappend points [list $cell tt_27 $edge]
        }
        set own [lmap e $edges {expr {$e >= $first ? $e : [continue]}}]
        lappend points [list $cell ss_cold [lindex $own 0]] [list $cell ss_cold [lindex $own end]]
        set long [lmap e $own {expr {$e >= 1e-6 ? $e : [continue]}}]
        foreach edge [lsort -real -unique [concat [lindex $own 0] $long $shorter]] {
            lappend points [list $cell ff_hot $edge]
        }
    }
    set dump [file join $folder results.txt]
    if {$results ne ""} {
        set results [clkdrv::read_text $results]
    } else {
        if {[catch {run $points $folder} results]} {
            puts stderr "error: $results"
            return 1
        }
        set results [dict values $results]
        set channel [open $dump w]
        puts $channel $results
        close $channel
    }
    set found {}
    foreach cell $cells {
        dict set found $cell [ff_end $cell $results]
    }
    doc_section::write $doc edge [table $results $found] "grainhold Studies"
    file mkdir [file dirname $data]
    set channel [open $data w]
    puts -nonewline $channel [data $results]
    close $channel
    puts "study-edge: [llength $results] runs, tables in $doc"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [edge::main $::argv]
}
