# ------------------------------------------------------------------------------
# tau_point.test              time-constant term against ngspice
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root studies tau_point.tcl]

# A record of 128 samples: a 0.2 V sine at bin 13 about 0.6 V and tones of
# the given amplitudes at the given bins
proc record {tones} {
    set values {}
    for {set n 0} {$n < 128} {incr n} {
        set value [expr {0.6 + 0.2 * sin(2 * acos(-1) * 13 * $n / 128.0)}]
        foreach {bin amplitude} $tones {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $bin * $n / 128.0 + 0.3)}]
        }
        lappend values $value
    }
    return $values
}

proc decibel {amplitude} {
    return [format %.2f [expr {20 * log10($amplitude / 0.2)}]]
}

# Lines "index value" as wrdata writes them
proc samples_file {name values} {
    set lines {}
    set index 0
    foreach value $values {
        if {[string is double -strict $value]} {
            set value [format %.10e $value]
        }
        lappend lines " [format %.10e $index]  $value "
        incr index
    }
    return [makeFile [join $lines \n] $name]
}

# ---- record --------------------------------------------------------------------

test tau-2.2 {harmonics 2 to 5 stay out of the floor, 5 where it folds, and 2 and 3 are read} -body {
    # bin 13: harmonic 2 lies at 26, 3 at 39, 4 at 52 and 5 folds from 65 to 63
    set figures [compare::spectrum [record {26 2e-3 39 1e-3 52 4e-3 63 4e-3 50 1e-6}] 13]
    list [dict get $figures floor_bin] [format %.2f [dict get $figures hd2_db]] [decibel 2e-3] \
        [format %.2f [dict get $figures hd3_db]] [decibel 1e-3]
} -result {50 -40.00 -40.00 -46.02 -46.02}

test tau-2.3 {the floor of the bench's record names the harmonic that folds onto it} -body {
    list [tau_point::folded_order 13 50] [tau_point::folded_order 13 37] [tau_point::folded_order 13 1] [tau_point::folded_order 13 20]
} -result {6 7 0 0}

test tau-2.5 {a garbled, short or missing samples file stops the study with exit 1} -body {
    set good [record {}]
    set garbled [samples_file garbled.txt [lreplace $good 7 7 0.6x]]
    set short [samples_file short.txt [lrange $good 0 126]]
    set doc [makeFile "" unused.rst]
    list [tau_point::main [list -samples $garbled -doc $doc]] \
        [tau_point::main [list -samples $short -doc $doc]] \
        [tau_point::main [list -samples [file join [temporaryDirectory] none.txt] -doc $doc]] \
        [string length [read_file $doc]]
} -output {*} -match glob -errorOutput {*} -result {1 1 1 1}

test tau-2.6 {an unknown option or one without a value is refused} -body {
    list [tau_point::main {-colour red}] [tau_point::main {-doc}]
} -errorOutput {*usage*} -match glob -result {2 2}

# ---- model and document --------------------------------------------------------

test tau-3.1 {the model at ss_cold gives both harmonics and tau rising toward the top of the range} -body {
    set model [tau_point::model]
    list [expr {[dict get $model hd2_db] < 0}] [expr {[dict get $model hd3_db] < 0}] \
        [expr {[dict get $model tau 0.4] < [dict get $model tau 0.6]}] \
        [expr {[dict get $model tau 0.6] < [dict get $model tau 0.8]}]
} -result {1 1 1 1}

test tau-3.2 {a record compared without a run goes between the markers with its caption} -body {
    set path [makeFile "Title\n=====\n\nbefore\n\n$tau_point::begin\nstale table\n$tau_point::end\n\nafter\n" model.rst]
    set samples [samples_file clean.txt [record {26 2e-3 39 1e-3 50 1e-6}]]
    set code [tau_point::main [list -samples $samples -doc $path]]
    set text [read_file $path]
    list $code [string match "*before*make study-model-tau*   \\* - HD3*after*" $text] \
        [string match "*stale table*" $text] [regexp -all {     - (agree|miss|undecided)} $text]
} -output {*} -match glob -result {0 1 0 2}

# ---- simulated point -----------------------------------------------------------

# One run of the bench on the extracted gh_th_se at ss_cold serves both cases.
proc simulated {} {
    if {![info exists ::simulated]} {
        set ::simulated [tau_point::point [file join build tests tau_point]]
    }
    return $::simulated
}

test tau-4.1 {ss_cold, switch held on: ngspice's HD2 agrees with the model's within a factor of 2} -body {
    dict get [simulated] hd2 verdict
} -result agree

test tau-4.2 {ss_cold, switch held on: ngspice's HD3 agrees with the model's within a factor of 2} -body {
    dict get [simulated] hd3 verdict
} -result agree

cleanupTests
