# ------------------------------------------------------------------------------
# model_agreement.test        the model against ngspice on gh_th_se
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root studies model_agreement.tcl]

set ::cases [file join $::root tests cases model_agreement]

# A record of 128 samples: a 0.2 V sine at bin 61 and tones of the given
# amplitudes at the given bins
proc record {tones} {
    set values {}
    for {set n 0} {$n < 128} {incr n} {
        set value [expr {0.6 + 0.2 * sin(2 * acos(-1) * 61 * $n / 128.0)}]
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

# ---- harmonics and floor -----------------------------------------------------------

test agreement-1.1 {a harmonic 6.00 dB off the model agrees and one 6.05 dB off misses, either side} -body {
    lmap ngspice {-76.00 -64.00 -76.05 -63.95} {compare::harmonic -70.0 $ngspice -120.0}
} -result {agree agree miss miss}

test agreement-1.2 {a harmonic below the floor is undecided, even where it meets the model} -body {
    list [compare::harmonic -100.0 -100.0 -99.9] [compare::harmonic -100.0 -99.9 -100.0]
} -result {undecided agree}

test agreement-1.3 {a garbled harmonic figure fails} -body {
    list [catch {compare::harmonic -70 nan -120}] [catch {compare::harmonic -70 -71 {}}]
} -result {1 1}

test agreement-1.4 {the floor is the larger of two stray tones, with the larger at either bin} -body {
    set one [compare::spectrum [record {10 2e-5 20 1e-5}] 61]
    set two [compare::spectrum [record {10 1e-5 20 2e-5}] 61]
    list [dict get $one floor_bin] [format %.2f [dict get $one floor_db]] \
        [dict get $two floor_bin] [format %.2f [dict get $two floor_db]] [decibel 2e-5]
} -result {10 -80.00 20 -80.00 -80.00}

test agreement-1.5 {harmonics 2 to 5 are left out of the floor and 2 and 3 are read where they fold} -body {
    # bin 61: harmonic 2 folds to 6, 3 to 55, 4 to 12 and 5 to 49
    set figures [compare::spectrum [record {6 2e-4 55 1e-4 12 4e-4 49 4e-4 30 1e-6}] 61]
    list [dict get $figures floor_bin] [format %.2f [dict get $figures hd2_db]] [decibel 2e-4] \
        [format %.2f [dict get $figures hd3_db]] [decibel 1e-4]
} -result {30 -60.00 -60.00 -66.02 -66.02}

test agreement-1.6 {a record without the fundamental fails} -body {
    list [catch {compare::spectrum [lrepeat 128 0.6] 61} message] [string match "*no fundamental*" $message]
} -result {1 1}

# ---- series ----------------------------------------------------------------------

test agreement-2.1 {the gain of a series on another by hand, and a series of the wrong sign} -body {
    list [agreement::gain {2 -4 6} {1 -2 3}] [agreement::gain {-1 2 -3} {1 -2 3}] \
        [compare::ratio [agreement::gain {-1 2 -3} {1 -2 3}]]
} -result {2.0 -1.0 miss}

test agreement-2.2 {a ratio of 0.5 or 2 agrees, and one just past either misses} -body {
    lmap ratio {0.5 2.0 0.499 2.01} {compare::ratio $ratio}
} -result {agree agree miss miss}

test agreement-2.3 {series of unequal length, a zero model series or a garbled ratio fail} -body {
    list [catch {agreement::gain {1 2} {1 2 3}}] [catch {agreement::gain {1 2} {0 0}}] \
        [catch {compare::ratio inf}] [catch {agreement::centred {}}]
} -result {1 1 1 1}

test agreement-2.4 {the peak is the largest magnitude, with it first or last} -body {
    list [agreement::peak {1 -3 2}] [agreement::peak {2 1 -3}] [agreement::centred {1 2 6}]
} -result {3 3 {-2.0 -1.0 3.0}}

# ---- model levels and the finger -------------------------------------------------------

test agreement-3.1 {the opening levels are the input plus the model's threshold, highest first} -body {
    set parameters [agreement::parameters 1e-6]
    set levels [sampler::opening_levels 0.2 $parameters]
    list [expr {abs([dict get $levels gate_mid] - 0.6 - [terms::threshold 0.6 $parameters]) < 1e-12}] \
        [expr {[dict get $levels gate_high] > [dict get $levels gate_mid]}] \
        [expr {[dict get $levels gate_mid] > [dict get $levels gate_low]}] \
        [expr {abs([dict get $parameters c_load] - [sampler::hold_capacitance nom]) < 1e-18}]
} -result {1 1 1 1}

test agreement-3.2 {the saved finger must join in, the gate and out} -body {
    set good [file join $::cases finger_good.spice]
    set bad [file join $::cases finger_gate.spice]
    list [catch {agreement::check_finger $good}] \
        [catch {agreement::check_finger $bad} message] [string match "*not a switch finger*" $message] \
        [catch {agreement::check_finger [file join $::cases missing.spice]}]
} -result {0 1 1 1}

test agreement-3.3 {a folder with no run, or a run with no record, fails} -body {
    set folder [makeDirectory empty_sim]
    list [catch {clkdrv::run_folder $folder model_se}] \
        [catch {fft::read_samples [file join $folder model_samples.txt]}]
} -result {1 1}

test agreement-3.4 {instants of the model's series turned over give a gain of -1, a miss} -body {
    # the record is the ideal sine and the instants are the model's own
    # series negated, 200 us into each period
    set amplitude 0.2
    set edge 1e-6
    set t_mid 25.5e-6
    set omega [sampler::omega 61]
    set phases {}
    for {set k 0} {$k < 128} {incr k} {
        lappend phases [expr {fmod($omega * ($t_mid + ($k + 4) * 50e-6), 2 * acos(-1))}]
    }
    set series [terms::sampling_series $amplitude $omega [agreement::parameters $edge] $phases]
    set instants [lmap value $series {expr {$t_mid - $value}}]
    set record [record {6 1e-4 55 1e-5 30 1e-7}]
    set result [agreement::compare $amplitude [dict create edge_opening_ns 1000 t_mid_s $t_mid \
        fall_gate_ns 950 samples $record instants $instants]]
    list [format %.3f [dict get $result gain]] [dict get $result gain_verdict] \
        [format %.3f [dict get $result peak_ratio]] [dict get $result peak_verdict]
} -result {-1.000 miss 1.000 agree}

test agreement-3.5 {an unknown option or a garbled amplitude stops the study before any run} -body {
    list [agreement::main {-colour red}] [agreement::main {-amplitudes {0.2 big}}] \
        [agreement::main {-edges {-1e-6}}]
} -result {2 2 2}

# ---- one point on the extracted gh_th_se -------------------------------------------------

# A = 0.2 V and a 1 us edge, at the ibias that make study-model found for it.
# The opening edge and dt' are also held against the hand form
# tTr A (1 + s1) / VDD, which Eq. 4.23 with the body-effect slope gives.
test agreement-4.1 {at A = 0.2 V and a 1 us edge, HD2, HD3 and dt' agree with the model within a factor of 2} -body {
    set folder [makeDirectory model_agreement_point]
    set result [agreement::point 0.2 1.198e-8 1e-6 $folder]
    set parameters [agreement::parameters [dict get $result edge_model_s]]
    lassign [terms::vth_slope 0.6 [dict get $parameters k1] [dict get $parameters k2] \
        [dict get $parameters phi_f]] s1
    set hand [expr {[dict get $result edge_model_s] * 0.2 * (1 + $s1) / 1.8}]
    list [dict get $result hd2_verdict] [dict get $result hd3_verdict] [dict get $result gain_verdict] \
        [dict get $result peak_verdict] [expr {abs([dict get $result peak_ngspice] / $hand - 1) < 0.2}]
} -result {agree agree agree agree 1}

cleanupTests
