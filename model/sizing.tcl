# ------------------------------------------------------------------------------
# sizing.tcl                  switch and hold capacitor picked by the model
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] sampler.tcl]

namespace eval sizing {
    # settling row: full-scale differential step, error and time
    variable step        0.8
    variable error       0.2e-3
    variable settle      2e-6

    # highest input of one side, where the switch conducts least
    variable highest     0.8

    # noise row: differential kT/C at the hot corner on low-corner MiM
    variable noise_limit 120e-6
    variable noise_temp  85
    variable boltzmann   1.380649e-23

    # kit and layout rules of gh_swpair
    variable least_width 0.42e-6
    variable least_l     0.15e-6
    variable fingers     2
    variable grid        0.01e-6

    # the card is read at the drawn finger while W is being found
    variable probe_width 0.5e-6
}

# ---- settling ------------------------------------------------------------------

# Resolution n of the sample-and-hold thesis, Eq. 5.1: the settling row asks for
# the step to fall to the error, so 2^(n + 1) = step / error.
proc sizing::bits {} {
    variable step
    variable error
    return [expr {log($step / $error) / log(2) - 1}]
}

# Eq. 5.1 at the highest input. The half clock period becomes the settling
# time, and mun Cox (VDD - Vth) / L becomes the card's conductance per unit
# width at that input, because at the cold slow corners the switch conducts
# there only just above or below its threshold, where the square law fails.
proc sizing::least_width {corner} {
    variable settle
    variable highest
    variable least_l
    variable probe_width

    lassign [sampler::corner $corner] process temp passives
    lassign [sampler::parameters $process $temp $passives $probe_width $least_l 1 1e-7 \
        [expr {$probe_width / 2}]] parameters device
    set vdd [dict get $parameters vdd]
    set overdrive [expr {$vdd - $highest - [card::threshold $device $highest]}]
    set conductance [expr {[card::conductance $device [expr {$vdd - $highest}] $highest] / $probe_width}]
    set total [terms::capacitance $highest $parameters]
    set clock [expr {1.0 / (2 * $settle)}]
    set n [bits]
    set width [expr {2 * log(2) * ($n + 1) * $total * $clock / $conductance}]
    return [dict create corner $corner overdrive $overdrive c_total $total bits $n width $width \
        conductance $conductance]
}

# Error left by a switch of width W at the settling time at the corner
proc sizing::settling_error {corner width} {
    variable settle
    variable step

    if {![string is double -strict $width] || $width <= 0} {
        error "width '$width' is not a number above 0"
    }
    set row [least_width $corner]
    set tau [expr {[dict get $row c_total] / ([dict get $row conductance] * $width)}]
    return [expr {$step * exp(-$settle / $tau)}]
}

proc sizing::settles {corner width} {
    variable error
    return [expr {[settling_error $corner $width] <= $error}]
}

# ---- noise ---------------------------------------------------------------------

# Differential kT/C of two hold capacitors of C each
proc sizing::noise {capacitance temp} {
    variable boltzmann
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        error "capacitance '$capacitance' is not a number above 0"
    }
    return [expr {sqrt(2 * $boltzmann * ($temp + 273.15) / $capacitance)}]
}

# Least low-corner capacitance that meets the noise row
proc sizing::least_capacitance {} {
    variable boltzmann
    variable noise_limit
    variable noise_temp
    return [expr {2 * $boltzmann * ($noise_temp + 273.15) / ($noise_limit * $noise_limit)}]
}

proc sizing::quiet {capacitance} {
    variable noise_limit
    variable noise_temp
    return [expr {[noise $capacitance $noise_temp] <= $noise_limit}]
}

# ---- pick ----------------------------------------------------------------------

# Widest least width over the corners, then the kit's least finger for the
# half-size dummy, on the layout grid
proc sizing::pick {corners} {
    variable least_width
    variable least_l
    variable fingers
    variable grid

    if {![llength $corners]} {
        error "no corner to size at"
    }
    set rows {}
    set worst ""
    foreach corner $corners {
        set row [least_width $corner]
        lappend rows $row
        if {$worst eq "" || [dict get $row width] > [dict get $worst width]} {
            set worst $row
        }
    }
    set settling [dict get $worst width]
    set finger [expr {max($settling / $fingers, $least_width)}]
    set finger [expr {ceil($finger / $grid - 1e-9) * $grid}]
    set width [expr {$fingers * $finger}]
    set reason [expr {$settling / $fingers > $least_width ? "settling at [dict get $worst corner]" \
        : "the half-size dummy, one finger of W / $fingers, at the kit's least width"}]
    return [dict create rows $rows worst $worst width $width finger $finger l $least_l reason $reason]
}

# Noise check of the hold capacitor whose nominal value the MiM array draws
proc sizing::check_capacitor {} {
    variable noise_temp
    set nominal [sampler::hold_capacitance nom]
    set low [sampler::hold_capacitance low]
    set noise [noise $low $noise_temp]
    return [dict create nominal $nominal low $low noise $noise least [least_capacitance] \
        met [quiet $low]]
}

proc sizing::main {arguments} {
    if {[llength $arguments]} {
        puts stderr "usage: tclsh model/sizing.tcl"
        return 2
    }
    if {[catch {
        set pick [pick [dict keys $sampler::corners]]
        set capacitor [check_capacitor]
    } message]} {
        puts stderr "error: $message"
        return 1
    }
    puts [format "%-8s %12s %12s %12s %12s" corner overdrive_v g_us_per_um c_total_pf w_least_um]
    foreach row [dict get $pick rows] {
        puts [format "%-8s %12.4f %12.3f %12.4f %12.4f" [dict get $row corner] [dict get $row overdrive] \
            [expr {[dict get $row conductance]}] [expr {[dict get $row c_total] * 1e12}] \
            [expr {[dict get $row width] * 1e6}]]
    }
    set worst [dict get $pick worst]
    puts [format "bits                   = %.2f" [dict get $worst bits]]
    puts [format "worst_corner           = %s" [dict get $worst corner]]
    puts [format "w_settling_um          = %.4f" [expr {[dict get $worst width] * 1e6}]]
    puts [format "w_um                   = %.2f" [expr {[dict get $pick width] * 1e6}]]
    puts [format "finger_um              = %.2f" [expr {[dict get $pick finger] * 1e6}]]
    puts [format "l_um                   = %.2f" [expr {[dict get $pick l] * 1e6}]]
    puts [format "w_set_by               = %s" [dict get $pick reason]]
    puts [format "c_hold_nom_pf          = %.4f" [expr {[dict get $capacitor nominal] * 1e12}]]
    puts [format "c_hold_low_pf          = %.4f" [expr {[dict get $capacitor low] * 1e12}]]
    puts [format "c_least_pf             = %.4f" [expr {[dict get $capacitor least] * 1e12}]]
    puts [format "noise_uv               = %.2f" [expr {[dict get $capacitor noise] * 1e6}]]
    puts [format "noise_met              = %s" [expr {[dict get $capacitor met] ? "yes" : "no"}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [sizing::main $::argv]
}
