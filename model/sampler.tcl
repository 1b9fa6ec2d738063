# ------------------------------------------------------------------------------
# sampler.tcl                 switch parameters of the nMOS sampler
# ------------------------------------------------------------------------------

namespace eval sampler {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable vdd        1.8
    variable vcm        0.6
    variable period     50e-6
    variable points     128

    # diffusion of one finger, as the kit's netlists write it
    variable extension  0.29e-6

    # inputs over which the thesis form of the threshold is fitted to BSIM4's
    variable fit_inputs {0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9}
    variable fit_limit  5e-3

    # process corner, temperature and passive corner of each named corner
    variable corners {
        tt_27   {tt   27 nom}
        tt_cold {tt  -40 nom}
        tt_hot  {tt   85 nom}
        ss_cold {ss  -40 high}
        ss_hot  {ss   85 low}
        ff_cold {ff  -40 high}
        ff_hot  {ff   85 low}
        sf_cold {sf  -40 high}
        sf_hot  {sf   85 low}
        fs_cold {fs  -40 high}
        fs_hot  {fs   85 low}
    }
}

source [file join $sampler::root model card.tcl]
source [file join $sampler::root model terms.tcl]
source [file join $sampler::root benches th_diff.tcl]
source [file join $sampler::root checks coupling.tcl]

# ---- hold capacitor ------------------------------------------------------------

# One side's MiM capacitance of the hold array HOLD (a cell of cells/, such as
# gh_mimpair or gh_mimsingle) at the passive corner (nom, high, low), from the
# kit under PDK_ROOT or KIT
proc sampler::array_capacitance {hold passives {kit ""}} {
    variable root
    if {$passives ni {nom high low}} {
        error "passive corner '$passives' is not one of nom, high, low"
    }
    if {$kit eq ""} {
        set kit [file join $::env(PDK_ROOT) sky130A]
    }
    set parameters [file join $kit libs.tech combined continuous parameters_cap_$passives.spice]
    if {![file readable $parameters]} {
        error "kit file $parameters is missing"
    }
    return [th_diff::mim_capacitance [file join $root cells $hold.spice] $parameters]
}

# One side's MiM capacitance of the product's gh_mimpair
proc sampler::hold_capacitance {passives {kit ""}} {
    return [array_capacitance gh_mimpair $passives $kit]
}

# ---- switch --------------------------------------------------------------------

# Terms parameters of a switch of FINGERS fingers, total width W and length L,
# and a dummy of width DUMMY (W / 2 unless given) on the hold node. The card is
# binned at the finger width, which is what the layout draws.
proc sampler::parameters {process temp passives w l fingers edge {dummy ""} {c_load ""}} {
    variable vdd
    variable vcm
    variable extension

    foreach {name value} [list w $w l $l edge $edge temp $temp] {
        if {![string is double -strict $value]} {
            error "$name = '$value' is not a number"
        }
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "fingers = '$fingers' is not a positive whole number"
    }
    if {$dummy eq ""} {
        set dummy [expr {$w / 2.0}]
    }
    if {![string is double -strict $dummy] || $dummy < 0} {
        error "dummy width '$dummy' is not a number of at least 0"
    }
    if {$c_load eq ""} {
        set c_load [hold_capacitance $passives]
    }

    set finger [expr {$w / $fingers}]
    set device [card::device nfet_01v8 $finger $l $process $temp]
    lassign [threshold_fit $device] vth0 k1 k2 residual
    dict set device fit [dict create vth0 $vth0 k1 $k1 k2 $k2 residual $residual]

    # mobility that gives BSIM4's conductance at the common mode in the thesis form
    set overdrive [expr {$vdd - $vcm - [terms::vth $vcm $vth0 $k1 $k2 [dict get $device phi_f]]}]
    set conductance [expr {$fingers * [card::conductance $device [expr {$vdd - $vcm}] $vcm]}]
    set u0 [expr {$conductance * $l / ([dict get $device cox] * $w * $overdrive)}]
    dict set device fit u0 $u0

    set parameters [dict create \
        vdd    $vdd \
        vcm    $vcm \
        w      $w \
        l      $l \
        cox    [dict get $device cox] \
        u0     $u0 \
        vth0   $vth0 \
        k1     $k1 \
        k2     $k2 \
        phi_f  [dict get $device phi_f] \
        cgso   [dict get $device cgso] \
        c_load $c_load \
        wd     $dummy \
        ld     $l \
        edge   $edge \
        cj     [dict get $device cjs] \
        mj     [dict get $device mjs] \
        pb     [dict get $device pbs] \
        cjsw   [dict get $device cjsws] \
        mjsw   [dict get $device mjsws] \
        pbsw   [dict get $device pbsws] \
        cjswg  [dict get $device cjswgs] \
        mjswg  [dict get $device mjswgs] \
        pbswg  [dict get $device pbswgs] \
        as     [expr {$fingers * $extension * $finger}] \
        ps     [expr {$fingers * 2 * ($extension + $finger)}] \
        das    [expr {$extension * $dummy}] \
        dps    [expr {2 * ($extension + $dummy)}]]
    return [list $parameters $device]
}

# Wiring capacitance from the switch's gate net and the dummy's onto the hold
# node NODE of CELL in an extracted netlist, as the keys cwg and cwd of
# terms::pedestal. The gate nets are gate and gate_dummy in every sampler.
proc sampler::wiring {netlist cell node} {
    set read [coupling::read_netlist $netlist $cell]
    if {![dict exists [dict get $read nets] [string tolower $node]]} {
        error "$netlist: subcircuit $cell has no net $node"
    }
    set sums [coupling::sums [dict get $read capacitors] {gate gate_dummy} [list [string tolower $node] ""]]
    return [dict create \
        cwg [expr {[lindex [dict get $sums gate] 0] * 1e-15}] \
        cwd [expr {[lindex [dict get $sums gate_dummy] 0] * 1e-15}]]
}

# Terms parameters of the switch that the samplers draw, W = 1 um in two
# fingers and L = 0.15 um with a half-size dummy, at a named corner and gate
# edge, on the hold array HOLD
proc sampler::drawn {corner hold edge} {
    lassign [corner $corner] process temp passives
    return [lindex [parameters $process $temp $passives 1e-6 0.15e-6 2 $edge "" \
        [array_capacitance $hold $passives]] 0]
}

# Gate voltages vin + Vth(vin) at which the highest input, the common mode
# and the lowest input open, for an input of AMPLITUDE about vcm
proc sampler::opening_levels {amplitude parameters} {
    set vcm [dict get $parameters vcm]
    set levels [dict create]
    foreach {name v} [list gate_high [expr {$vcm + $amplitude}] gate_mid $vcm \
        gate_low [expr {$vcm - $amplitude}]] {
        dict set levels $name [expr {$v + [terms::threshold $v $parameters]}]
    }
    return $levels
}

# vth0, k1 and k2 of the thesis's Eq. 4.3 that follow BSIM4's threshold at the
# card's phi_f over the input range, and the largest residual. The short-channel
# terms of the card shift the threshold by about 0.3 V and scale the body
# effect, so the card's own k1 and k2 do not describe the drawn finger.
proc sampler::threshold_fit {device} {
    variable fit_inputs
    variable fit_limit
    set root [expr {sqrt(2 * [dict get $device phi_f])}]
    set rows {}
    foreach v $fit_inputs {
        set vth [card::threshold $device $v]
        lappend rows [list $vth 1.0 [expr {sqrt(2 * [dict get $device phi_f] + $v) - $root}] $v]
    }
    lassign [terms::least_squares $rows] vth0 k1 k2
    set residual 0.0
    foreach v $fit_inputs row $rows {
        set fitted [terms::vth $v $vth0 $k1 $k2 [dict get $device phi_f]]
        set residual [expr {max($residual, abs($fitted - [lindex $row 0]))}]
    }
    if {$residual > $fit_limit} {
        error "the thesis form misses BSIM4's threshold by [format %.1f [expr {$residual * 1e3}]] mV"
    }
    return [list $vth0 $k1 $k2 $residual]
}

# Angular frequency of input bin BIN of the coherent 128-point record
proc sampler::omega {bin} {
    variable period
    variable points
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $points / 2} {
        error "fin_bin '$bin' is not a whole bin between 1 and [expr {$points / 2 - 1}]"
    }
    return [expr {2 * acos(-1) * $bin / ($points * $period)}]
}

# Process, temperature and passives of a named corner
proc sampler::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "corner '$name' is not one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}
