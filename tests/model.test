# ------------------------------------------------------------------------------
# model.test                  sampler parameters, sizing and prediction
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

set ::predict [file join $::root model predict.tcl]
set ::sizing  [file join $::root model sizing.tcl]
source $::sizing

# Run a model command; returns {exit-code figures output}
proc model_run {script args} {
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(.+)$} $line -> name value]} {
            dict set figures $name [string trim $value]
        }
    }
    return [list $code $figures $output]
}

set ::command {-corner tt -temp 27 -amp 0.2 -edge 1e-7 -fin_bin 61 -w 1e-6 -l 0.15e-6}

proc ratio {dbc} {
    return [expr {pow(10, $dbc / 20.0)}]
}

# ---- switch parameters ---------------------------------------------------------

test model-1.1 {the thesis form of the threshold follows BSIM4's within 5 mV over the inputs} -body {
    lassign [sampler::parameters tt 27 nom 1e-6 0.15e-6 2 1e-7] parameters device
    set worst 0.0
    foreach v {0.3 0.4 0.6 0.8 0.9} {
        set bsim [card::threshold $device $v]
        set worst [expr {max($worst, abs([terms::threshold $v $parameters] - $bsim))}]
    }
    expr {$worst < 5e-3}
} -result 1

test model-1.2 {the fitted mobility gives BSIM4's conductance of both fingers at the common mode} -body {
    lassign [sampler::parameters ss -40 high 1e-6 0.15e-6 2 1e-7] parameters device
    set model [terms::conductance 0.6 $parameters]
    set bsim [expr {2 * [card::conductance $device 1.2 0.6]}]
    expr {abs($model / $bsim - 1) < 1e-9}
} -result 1

test model-1.3 {hold capacitance orders low, nominal, high and lies near 1 pF} -body {
    set low [sampler::hold_capacitance low]
    set nominal [sampler::hold_capacitance nom]
    set high [sampler::hold_capacitance high]
    list [expr {$low < $nominal && $nominal < $high}] [expr {abs($nominal - 1e-12) < 0.05e-12}]
} -result {1 1}

test model-1.4 {an unknown passive corner, corner name or garbled width fails} -body {
    list [catch {sampler::hold_capacitance typical} message] $message \
        [catch {sampler::corner nokit_27}] \
        [catch {sampler::parameters tt 27 nom wide 0.15e-6 2 1e-7}] \
        [catch {sampler::parameters tt 27 nom 1e-6 0.15e-6 0 1e-7}]
} -result {1 {passive corner 'typical' is not one of nom, high, low} 1 1 1}

test model-1.5 {a finger below the kit's least width fails at the card} -body {
    catch {sampler::parameters tt 27 nom 0.6e-6 0.15e-6 2 1e-7} message
} -result 1

# ---- sizing --------------------------------------------------------------------

test model-2.1 {Eq. 5.1 at the highest input by hand at ss_cold, with the card's conductance per width} -body {
    set row [sizing::least_width ss_cold]
    dict with row {}
    set n [expr {log(0.8 / 0.2e-3) / log(2) - 1}]
    set hand [expr {2 * log(2) * ($n + 1) * $c_total * 250e3 / $conductance}]
    list [expr {abs($width / $hand - 1) < 1e-9}] [format %.3f $bits]
} -result {1 10.966}

test model-2.1a {Eq. 5.1 in its square-law form gives the same width where the switch is well on (ff_hot)} -body {
    set row [sizing::least_width ff_hot]
    lassign [sampler::corner ff_hot] process temp passives
    lassign [sampler::parameters $process $temp $passives 0.5e-6 0.15e-6 1 1e-7 0.25e-6] parameters device
    set mobility [card::mobility $device 1.0 0.8]
    set square [expr {0.15e-6 * 2 * log(2) * ([dict get $row bits] + 1) * [dict get $row c_total] * 250e3
        / ($mobility * [dict get $device cox] * [dict get $row overdrive])}]
    set ratio [expr {$square / [dict get $row width]}]
    expr {$ratio > 0.5 && $ratio < 2.0}
} -result 1

test model-2.2 {a switch just wider than the least width settles and one just narrower does not} -body {
    set width [dict get [sizing::least_width ss_cold] width]
    list [sizing::settles ss_cold [expr {$width * 1.001}]] [sizing::settles ss_cold [expr {$width * 0.999}]]
} -result {1 0}

test model-2.3 {settling error is the step times exp(-t / tau) by hand} -body {
    set row [sizing::least_width tt_27]
    set tau [expr {[dict get $row c_total] / ([dict get $row conductance] * 1e-6)}]
    expr {abs([sizing::settling_error tt_27 1e-6] / (0.8 * exp(-2e-6 / $tau)) - 1) < 1e-9}
} -result 1

test model-2.4 {a capacitor just above the least noise capacitance is quiet and one just below is not} -body {
    set least [sizing::least_capacitance]
    list [sizing::quiet [expr {$least * 1.001}]] [sizing::quiet [expr {$least * 0.999}]] \
        [format %.4f [expr {[sizing::noise $least 85] * 1e6}]]
} -result {1 0 120.0000}

test model-2.5 {differential kT/C by hand at 85 C on 0.9 pF} -body {
    format %.3f [expr {[sizing::noise 0.9e-12 85] * 1e6}]
} -result [format %.3f [expr {sqrt(2 * 1.380649e-23 * 358.15 / 0.9e-12) * 1e6}]]

test model-2.6 {the worst corner is picked in both orders} -body {
    set one [sizing::pick {fs_cold ff_hot}]
    set two [sizing::pick {ff_hot fs_cold}]
    list [dict get $one worst corner] [dict get $two worst corner] \
        [expr {[dict get $one width] == [dict get $two width]}]
} -result {fs_cold fs_cold 1}

test model-2.7 {the pick is the kit's least finger for the dummy, two fingers a side} -body {
    set pick [sizing::pick [dict keys $sampler::corners]]
    list [format %.2f [expr {[dict get $pick width] * 1e6}]] [format %.2f [expr {[dict get $pick finger] * 1e6}]] \
        [string match *dummy* [dict get $pick reason]]
} -result {0.84 0.42 1}

test model-2.8 {the MiM pair meets the noise row on the low corner at 85 C} -body {
    set check [sizing::check_capacitor]
    list [dict get $check met] [expr {[dict get $check noise] < 120e-6}] \
        [expr {abs([dict get $check noise] - [sizing::noise [dict get $check low] 85]) < 1e-12}]
} -result {1 1 1}

# The generators' defaults, read from layout/ with the registry stubbed out,
# against the model's pick; doc/model.rst, Section 4, gives the same margins.
test model-2.11 {the generators' defaults draw the model's pick or more, by the margins the document gives} -body {
    set child [interp create]
    $child eval {namespace eval gh {proc register {args} {}}}
    foreach name {gh_swpair gh_mimpair} {
        $child eval [list source [file join $::root layout $name.tcl]]
    }
    set switch [$child eval gh::swpair::defaults]
    set mim [$child eval gh::mimpair::defaults]
    interp delete $child
    set pick [sizing::pick [dict keys $sampler::corners]]
    set check [sizing::check_capacitor]
    set netlist [file join $::root cells gh_mimpair.spice]
    list finger [dict get $switch finger_w] [format %.2f [expr {[dict get $pick finger] * 1e6}]] \
        l [dict get $switch finger_l] [format %.2f [expr {[dict get $pick l] * 1e6}]] \
        fingers [dict get $switch fingers] $sizing::fingers \
        cell [clkdrv::parameter $netlist unit_size] [clkdrv::parameter $netlist units_per_side] \
        defaults [dict get $mim unit_size] [dict get $mim units_per_side] \
        pf [format %.4f [expr {[dict get $check nominal] * 1e12}]] [format %.4f [expr {[dict get $check least] * 1e12}]]
} -result {finger 0.5 0.42 l 0.15 0.15 fingers 2 2 cell 11.03 4 defaults 11.03 4 pf 0.9999 0.6868}

test model-2.9 {sizing refuses no corner, a garbled width and a zero capacitance} -body {
    list [catch {sizing::pick {}}] [catch {sizing::settles ss_cold wide}] [catch {sizing::noise 0 85}] \
        [catch {sizing::least_width nokit_27}]
} -result {1 1 1 1}

test model-2.10 {the sizing command prints its pick and the noise check} -body {
    lassign [model_run $::sizing] code figures output
    list $code [dict get $figures worst_corner] [dict get $figures w_um] [dict get $figures noise_met]
} -result {0 fs_cold 0.84 yes}

# ---- prediction ----------------------------------------------------------------

test model-3.1 {the predict command prints every figure} -body {
    lassign [model_run $::predict {*}$::command] code figures
    set missing {}
    foreach name {hd2_dbc hd3_dbc dt_peak_s hd2_charge_dbc hd2_sampling_dbc hd2_tau_dbc
            hd3_charge_dbc hd3_sampling_dbc hd3_tau_dbc hd2_charge_thesis_dbc hd3_charge_thesis_dbc} {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    list $code $missing
} -result {0 {}}

test model-3.2 {thesis sampling-time HD2 at 0.2 V, bin 61 and 100 ns is -69.6 dBc} -body {
    lassign [model_run $::predict {*}$::command] code figures
    expr {abs([dict get $figures hd2_sampling_thesis_dbc] + 69.56) < 0.05}
} -result 1

test model-3.3 {the combined HD2 lies between the difference and the sum of its shares} -body {
    lassign [model_run $::predict {*}$::command] code figures
    set shares {}
    foreach name {charge sampling tau} {
        lappend shares [ratio [dict get $figures hd2_${name}_dbc]]
    }
    set shares [lsort -real -decreasing $shares]
    set total [ratio [dict get $figures hd2_dbc]]
    set sum [tcl::mathop::+ {*}$shares]
    set least [expr {[lindex $shares 0] - [lindex $shares 1] - [lindex $shares 2]}]
    expr {$total <= $sum * 1.0001 && $total >= $least * 0.9999}
} -result 1

test model-3.4 {dt_peak follows tTr A (1 + s1) / VDD within 20 %} -body {
    lassign [model_run $::predict {*}$::command] code figures
    lassign [sampler::parameters tt 27 nom 1e-6 0.15e-6 2 1e-7] parameters
    lassign [terms::vth_slope 0.6 [dict get $parameters k1] [dict get $parameters k2] [dict get $parameters phi_f]] s1
    set hand [expr {1e-7 * 0.2 * (1 + $s1) / 1.8}]
    expr {abs([dict get $figures dt_peak_s] / $hand - 1) < 0.2}
} -result 1

test model-3.5 {a missing, unknown or garbled argument gets the usage and a non-zero exit} -body {
    set results {}
    foreach arguments [list \
            [lrange $::command 2 end] \
            [concat $::command -colour red] \
            [lreplace $::command 7 7 fast] \
            [lreplace $::command 1 1 nokit] \
            [lreplace $::command 9 9 64] \
            [lrange $::command 0 end-1] \
            [concat $::command -wiring {cwg 1e-16 cxx 2e-16}] \
            [concat $::command -wiring {cwg}]] {
        lassign [model_run $::predict {*}$arguments] code figures output
        lappend results [expr {$code != 0 && [string match *usage:* $output] && ![dict size $figures]}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# 0.3 fF from the dummy's gate net lifts the pedestal at 0.6 V by
# 0.3 fF x 1.8 V over the MiM side's nominal 0.9999 pF, 0.5401 mV
test model-3.7 {wiring given to predict moves its pedestal by hand} -body {
    lassign [model_run $::predict {*}$::command] - bare
    lassign [model_run $::predict {*}$::command -wiring {cwg 0 cwd 0.3e-15}] code wired
    set shift [expr {([dict get $wired pedestal_mv] - [dict get $bare pedestal_mv]) * 1e-3}]
    list $code [expr {abs($shift - 0.3e-15 * 1.8 / [sampler::hold_capacitance nom]) < 2e-7}]
} -result {0 1}

test model-3.6 {a switch that is off at the top of the input fails without figures} -body {
    lassign [model_run $::predict -corner ss -temp -40 -amp 0.6 -edge 1e-7 -fin_bin 61 -w 1e-6 -l 0.15e-6] \
        code figures output
    list [expr {$code != 0}] [dict size $figures] [string match *error:* $output]
} -result {1 0 1}

cleanupTests
