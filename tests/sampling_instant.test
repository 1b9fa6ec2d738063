# ------------------------------------------------------------------------------
# sampling_instant.test       sampling-instant study of an ideal switch
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

set ::study [file join $::root studies sampling_instant.tcl]
source $::study

# Run the study; returns {exit-code figures output}
proc study {args} {
    set code [catch {exec [info nameofexecutable] $::study {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

proc ratio {dbc} {
    return [expr {pow(10, $dbc / 20.0)}]
}

proc settings {amp edge bin} {
    return [sampling::options [list -amp $amp -edge $edge -fin_bin $bin]]
}

# ---- hand values -------------------------------------------------------------

test sampling-1.1 {implicit HD2 and HD3 equal e/2 and 3e^2/8 at small e} -body {
    lassign [study -amp 0.05 -edge 0.5e-6 -fin_bin 61] code figures
    set e [dict get $figures e]
    set hd2 [expr {[ratio [dict get $figures hd2_dbc]] / ($e / 2)}]
    set hd3 [expr {[ratio [dict get $figures hd3_dbc]] / (3 * $e * $e / 8)}]
    list $code [expr {abs($hd2 - 1) < 0.02}] [expr {abs($hd3 - 1) < 0.02}]
} -result {0 1 1}

test sampling-1.2 {e follows A w tTr / VDD} -body {
    set expected [expr {0.2 * 2 * acos(-1) * 61 / 128.0 * 20e3 * 4e-6 / 1.8}]
    expr {abs([dict get [settings 0.2 4e-6 61] e] / $expected - 1) < 1e-12}
} -result 1

test sampling-1.3 {each implicit sample meets the ramp at its opening instant} -body {
    set values [settings 0.2 4e-6 61]
    set worst 0.0
    for {set k 0} {$k < 128} {incr k} {
        set instant [sampling::opening $values $k]
        set gate [expr {1.8 * (1 - ($instant - $k * 50e-6 - 20e-6) / 4e-6)}]
        set input [expr {0.6 + 0.2 * sin([dict get $values omega] * $instant)}]
        set worst [expr {max($worst, abs($gate - $input - 0.5))}]
    }
    expr {$worst < 1e-12}
} -result 1

# ---- spectrum ----------------------------------------------------------------

test sampling-2.1 {DFT reads known spurs at their folded bins} -body {
    set samples {}
    for {set n 0} {$n < 128} {incr n} {
        set theta [expr {2 * acos(-1) * 61 * $n / 128}]
        lappend samples [expr {0.6 + 0.2 * sin($theta) + 2e-5 * cos(2 * $theta + 0.3) \
            + 2e-4 * sin(3 * $theta + 1.1) + 1e-3 * sin(2 * acos(-1) * 20 * $n / 128)}]
    }
    list [sampling::alias 61 2 128] [sampling::alias 61 3 128] \
        [format %.6f [sampling::harmonic_dbc $samples 61 2]] \
        [format %.6f [sampling::harmonic_dbc $samples 61 3]]
} -result {6 55 -80.000000 -60.000000}

test sampling-2.2 {DFT of a clean sine shows no spur} -body {
    set samples {}
    for {set n 0} {$n < 128} {incr n} {
        lappend samples [expr {0.2 * sin(2 * acos(-1) * 13 * $n / 128 + 0.4)}]
    }
    expr {[sampling::harmonic_dbc $samples 13 2] < -250 && [sampling::harmonic_dbc $samples 13 3] < -250}
} -result 1

# ---- plan form against the implicit solution ---------------------------------

test sampling-3.1 {explicit form sits 9.54 dB below the implicit one in HD3} -body {
    lassign [study -amp 0.2 -edge 4e-6 -fin_bin 61] code figures
    set gap [expr {[dict get $figures hd3_dbc] - [dict get $figures hd3_explicit_dbc]}]
    list $code [expr {abs($gap - 20 * log10(3)) < 0.1}] \
        [expr {abs([dict get $figures hd2_dbc] - [dict get $figures hd2_explicit_dbc]) < 0.05}]
} -result {0 1 1}

test sampling-3.2 {explicit form matches the plan's closed forms} -body {
    lassign [study -amp 0.2 -edge 4e-6 -fin_bin 61] code figures
    list $code \
        [expr {abs([dict get $figures hd2_explicit_dbc] - [dict get $figures hd2_plan_dbc]) < 0.05}] \
        [expr {abs([dict get $figures hd3_explicit_dbc] - [dict get $figures hd3_plan_dbc]) < 0.05}]
} -result {0 1 1}

# ---- ngspice -----------------------------------------------------------------

# One run takes well under a second.
test sampling-4.1 {ngspice sampler agrees with the implicit solution} -body {
    lassign [study -amp 0.2 -edge 4e-6 -fin_bin 61 -spice] code figures
    list $code [expr {abs([dict get $figures spice_hd3_dbc] - [dict get $figures hd3_dbc]) < 0.1}] \
        [expr {[dict get $figures spice_deviation_uv] < 1}] [expr {[dict get $figures spice_step_ps] < 1000}]
} -result {0 1 1 1}

test sampling-4.2 {missing deck fails the run} -body {
    set saved $sampling::deck
    set sampling::deck [file join [makeDirectory nodeck] sampling_instant.sp]
    set code [catch {sampling::spice [settings 0.2 4e-6 61]} message]
    set sampling::deck $saved
    list $code [regexp {deck .* is missing} $message]
} -result {1 1}

test sampling-4.3 {unparsed line in the ngspice data fails the reading} -body {
    set path [makeFile " 1.0e-6  2.0  1.0e-6  0.6\n 2.0e-6  oops  2.0e-6  0.6\n" bad.dat]
    set code [catch {sampling::held $path [settings 0.2 4e-6 61]} message]
    list $code [regexp {unparsed line} $message]
} -result {1 1}

test sampling-4.4 {short ngspice data fails the reading} -body {
    set path [makeFile " 1.0e-6  2.0  1.0e-6  0.6\n 2.0e-6  -1.0  2.0e-6  0.6\n" short.dat]
    set code [catch {sampling::held $path [settings 0.2 4e-6 61]} message]
    list $code [regexp {holds 0 readings and 1 openings} $message]
} -result {1 1}

# ---- command line ------------------------------------------------------------

test sampling-5.1 {missing option is refused with the usage} -body {
    lassign [study -amp 0.2 -edge 4e-6] code figures output
    list $code [regexp {option '-fin_bin' is missing} $output] [regexp {usage:} $output] [dict size $figures]
} -result {1 1 1 0}

test sampling-5.2 {garbled, unknown or valueless option is refused} -body {
    lassign [study -amp big -edge 4e-6 -fin_bin 61] code1 figures1 output1
    lassign [study -ampl 0.2 -edge 4e-6 -fin_bin 61] code2 figures2 output2
    lassign [study -edge 4e-6 -fin_bin 61 -amp] code3 figures3 output3
    list $code1 [regexp {is not a number} $output1] $code2 [regexp {unknown option '-ampl'} $output2] \
        $code3 [regexp {has no value} $output3]
} -result {1 1 1 1 1 1}

test sampling-5.3 {values outside the study's range are refused} -body {
    lassign [study -amp 0.2 -edge 4e-6 -fin_bin 64] code1
    lassign [study -amp 0.75 -edge 4e-6 -fin_bin 61] code2 figures2 output2
    lassign [study -amp 0.2 -edge 0 -fin_bin 61] code3
    lassign [study -amp 0.2 -edge 21e-6 -fin_bin 61] code4 figures4 output4
    list $code1 $code2 [regexp {ramp to meet the input} $output2] $code3 $code4 \
        [regexp {must lie between 0 and 20e-6 s} $output4]
} -result {1 1 1 1 1 1}

cleanupTests
