# ------------------------------------------------------------------------------
# th_diff.tcl                 hand figures of the gh_th_diff benches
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

# Value of a kit parameter at the corner its file describes, written as
# ".param NAME = NUMBER" or as ".param NAME = {NUMBER+corner_factor*NUMBER} + ..."
proc th_diff::kit_value {path name} {
    set text [clkdrv::read_text $path]
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(.*)$" $text -> expression]} {
        error "$path sets no parameter $name"
    }
    # The kit writes a corner's value as {base+corner_factor*shift}, with
    # corner_factor = 1 in every corner section of its library, and then a
    # mismatch term scaled by MC_PR_SWITCH, which is 0 outside mismatch runs.
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set expression [string trim $expression]
    if {![regexp {^\{([^{}]*)\}\s*(.*)$} $expression -> corner rest]} {
        set corner $expression
        set rest ""
    }
    set corner [string map {" " ""} $corner]
    if {[regexp "^($number)\\+corner_factor\\*($number)\$" $corner -> base shift]} {
        set value [expr {$base + $shift}]
    } elseif {[regexp "^($number)\$" $corner -> base]} {
        set value [expr {double($base)}]
    } else {
        error "parameter $name in $path reads '$expression'"
    }
    if {$rest ne "" && ![regexp -nocase {^\+\s*process_mc_factor\s*\*\s*mc_pr_switch\s*\*} $rest]} {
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

# ---- pedestal ------------------------------------------------------------------

# Switch share of one side's pedestal. The gate edge is slow, so the channel
# charge flows back to the input; only the feed-through of the swing below
# vin + vth stays on the hold node.
proc th_diff::hand_switch_share {overlap input threshold capacitance} {
    positive $overlap $input $threshold $capacitance
    return [expr {-$overlap * ($input + $threshold) / $capacitance}]
}

# Dummy share: channel charge and overlap charge drawn from the hold node as
# the dummy gate rises over the full supply
proc th_diff::hand_dummy_share {oxide width length supply hold threshold overlap capacitance} {
    positive $oxide $width $length $supply $hold $threshold $overlap $capacitance
    set overdrive [expr {$supply - $hold - $threshold}]
    if {$overdrive <= 0} {
        error "dummy stays off: supply $supply V less hold $hold V is below its threshold $threshold V"
    }
    set charge [expr {$width * $length * $oxide * $overdrive + $overlap * $supply}]
    return [expr {$charge / $capacitance}]
}

# A measured and a hand share agree when they have the same sign and neither
# magnitude exceeds the other by more than the factor
proc th_diff::share_agrees {measured hand factor} {
    foreach value [list $measured $hand] {
        if {![string is double -strict $value] || $value == 0
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "share comparison needs nonzero numbers, not '$value'"
        }
    }
    positive $factor
    if {($measured > 0) != ($hand > 0)} {
        return 0
    }
    return [clkdrv::agrees [expr {abs($measured)}] [expr {abs($hand)}] $factor]
}

# ---- lone devices --------------------------------------------------------------

# Operating-point deck of a switch finger and a dummy at the sampled level,
# and a dummy in strong inversion for the effective oxide capacitance. Sizes
# are in um as the kit's devices take them.
proc th_diff::device_deck {library switch dummy input hold supply} {
    if {[llength $switch] != 2 || [llength $dummy] != 2} {
        error "device sizes are {W L} in um, not '$switch' and '$dummy'"
    }
    lassign $switch switch_w switch_l
    lassign $dummy dummy_w dummy_l
    positive $switch_w $switch_l $dummy_w $dummy_l $input $hold $supply
    if {![file readable $library]} {
        error "model library $library cannot be read"
    }
    set device msky130_fd_pr__nfet_01v8
    set lines [list \
        "lone switch finger and dummy of gh_swpair" \
        ".lib $library tt" \
        ".temp 27" \
        "" \
        "vin     in     0  $input" \
        "vhold   hold   0  $hold" \
        "vsupply supply 0  $supply" \
        "xswitch hold supply in   0 sky130_fd_pr__nfet_01v8 w=$switch_w l=$switch_l" \
        "xdummy  hold supply hold 0 sky130_fd_pr__nfet_01v8 w=$dummy_w l=$dummy_l" \
        "xstrong 0    supply 0    0 sky130_fd_pr__nfet_01v8 w=$dummy_w l=$dummy_l" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let vth_switch = @m.xswitch.$device\[vth\]" \
        "let cov_switch = @m.xswitch.$device\[cgdo\]" \
        "let vth_dummy = @m.xdummy.$device\[vth\]" \
        "let cov_dummy = @m.xdummy.$device\[cgso\] + @m.xdummy.$device\[cgdo\]" \
        "let charge_dummy = -(@m.xdummy.$device\[qd\] + @m.xdummy.$device\[qs\])" \
        "let charge_strong = -(@m.xstrong.$device\[qd\] + @m.xstrong.$device\[qs\])" \
        "let vth_strong = @m.xstrong.$device\[vth\]" \
        "let cox = charge_strong / ($dummy_w * $dummy_l * 1e-12 * ($supply - vth_strong))" \
        "print vth_switch cov_switch vth_dummy cov_dummy charge_dummy cox" \
        ".endc" \
        "" \
        ".end"]
    return "[join $lines \n]\n"
}

# Figures printed by the device deck as "name = value"; each must be there
# once and positive
proc th_diff::device_figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set figures {}
    foreach name {vth_switch cov_switch vth_dummy cov_dummy charge_dummy cox} {
        if {![dict exists $found $name]} {
            error "device run printed no $name"
        }
        set value [dict get $found $name]
        if {[catch {positive $value}]} {
            error "device run printed $name = '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}
