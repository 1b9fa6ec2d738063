# ------------------------------------------------------------------------------
# th_diff.tcl                 hand figures of the settle and supply benches
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] clkdrv.tcl]

namespace eval th_diff {}

proc th_diff::positive {args} {
    foreach value $args {
        if {![string is double -strict $value] || $value <= 0
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "hand figure needs positive numbers, not '$value'"
        }
    }
}

# ---- hold capacitance ----------------------------------------------------------

# Nominal value of a kit parameter written as ".param NAME = NUMBER" or as
# ".param NAME = {NUMBER+corner_factor*...} + ..."
proc th_diff::kit_value {path name} {
    set text [clkdrv::read_text $path]
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(.*)$" $text -> expression]} {
        error "$path sets no parameter $name"
    }
    if {![regexp {^\{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(?:[+*\}]|$)} $expression -> value]
            || ![string is double -strict $value]} {
        error "parameter $name in $path reads '$expression'"
    }
    return $value
}

# MiM capacitance of one side: units of side a, each ca (a + dw)^2, from the
# kit's continuous model of cap_mim_m3_1
proc th_diff::mim_capacitance {netlist parameters} {
    set size  [clkdrv::parameter $netlist unit_size]
    set units [clkdrv::parameter $netlist units_per_side]
    set area  [kit_value $parameters sw_cap_mim_ca]
    set grow  [kit_value $parameters sw_cap_mim_dw]
    positive $size $units $area
    if {![string is double -strict $grow]} {
        error "MiM width offset reads '$grow'"
    }
    set side [expr {$size + $grow * 1e6}]
    positive $side
    return [expr {$units * $area * $side * $side}]
}

# ---- settling ------------------------------------------------------------------

proc th_diff::hand_tau {resistance capacitance} {
    positive $resistance $capacitance
    return [expr {$resistance * $capacitance}]
}

# Error left after a time by a single pole from a step
proc th_diff::hand_settle {step tau time} {
    positive $step $tau $time
    return [expr {$step * exp(-$time / $tau)}]
}

# ---- supply --------------------------------------------------------------------

# Two bias branches of ibias each, plus one charge of every switched net a period
proc th_diff::hand_supply {bias frequency supply capacitances} {
    positive $bias $frequency $supply
    if {![llength $capacitances]} {
        error "hand supply needs at least one switched capacitance"
    }
    positive {*}$capacitances
    set total [tcl::mathop::+ {*}$capacitances]
    return [expr {2 * $bias + $frequency * $total * $supply}]
}
