# ------------------------------------------------------------------------------
# params.tcl                  parameters of the Verilog-A model at a corner
# ------------------------------------------------------------------------------

# Works out every parameter of va/gh_th_diff.va at a named corner, from:
#   - the distortion model's switch at the corner (model/sampler.tcl):
#     beta, vth0, k1, k2, phif, nvt = 1.5 k T / q, and vshift, which gives
#     BSIM4's conductance at 0.8 V input;
#   - make study-pedestal's points of gh_th_diff (doc/plots/pedestal_points.dat):
#     the cubic fit of the differential pedestal;
#   - the extracted gh_th_diff (build/extracted/gh_th_diff.spice, make
#     coupling-check): the four feed-through capacitances;
#   - figures of the extracted block typed below from the runs named there:
#     the hold node's capacitance, the still-input droop, the supply current
#     and the gate's slopes over the opening range, which give tedge, vmid
#     and kbend.
#
#   tclsh va/params.tcl ?-corner NAME?
#
# prints the model card of the corner, the defaults of the .va at tt_27.

namespace eval va {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # figures of the extracted gh_th_diff: c_outp_pf of the noise bench,
    # droop_mv of the droop bench with step = 0 and idd_ua of the supply
    # bench, from signoff sim signoff/grainhold.toml supply noise droop
    # --corner tt_27,ff_hot and droop --at step=0; and the slope of the
    # switch's gate over the upper and the lower half of the opening range
    # at ibias = 100 nA, slope_v_per_us of signoff sim studies/model.toml
    # model_diff --at ibias=1e-7 --at t_no=5e-7 --at t_read=4.8e-5
    # --at periods=1 with gate_high and gate_low set to the corner's opening
    # levels (sampler::opening_levels) of the highest input and the common
    # mode, then of the common mode and the lowest input; all run on 2026-12-25
    variable measured {
        tt_27  {c_outp_pf 1.0271  still_droop_mv 3.9691e-05 idd_ua 0.20309 upper_v_per_us 9.7926 lower_v_per_us 12.606}
        ff_hot {c_outp_pf 0.90177 still_droop_mv 9.0761e-05 idd_ua 0.23143 upper_v_per_us 10.955 lower_v_per_us 12.554}
    }

    # the bench's ibias, the still-input droop bench's held difference and
    # hold, and the nets of the feed-through capacitances
    variable ibias     100e-9
    variable top       0.8
    variable slope_factor 1.5
    variable held      0.4
    variable hold_time 25e-6
    variable feeds     {cpp {inp outp} cpn {inp outn} cnp {inn outp} cnn {inn outn}}

    # parameters in the order of the .va and the digits each is written with
    variable order {
        tedge %.4g tdummy %.4g vmid %.4g kbend %.4g beta %.5g vth0 %.5g k1 %.5g k2 %.5g phif %.5g
        nvt %.4g vshift %.4g
        chold %.5g
        ped0 %.5g ped1 %.5g ped2 %.5g ped3 %.5g cpp %.5g cpn %.5g cnp %.5g cnn %.5g
        gleak %.4g idd %.5g
    }
}

source [file join $va::root model sampler.tcl]

proc va::measured {corner} {
    variable measured
    if {![dict exists $measured $corner]} {
        error "no figures of the extracted gh_th_diff at corner '$corner'; the model has them at [join [dict keys $measured] {, }]"
    }
    return [dict get $measured $corner]
}

# Edge and pedestal points {input ngspice} of gh_th_diff at a corner, in
# seconds and volts, from the study's data file
proc va::pedestal_points {corner path} {
    if {![file readable $path]} {
        error "the pedestal points $path cannot be read: run make study-pedestal"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set edge ""
    set points {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^# (\S+) (\S+) edge_ns (\S+)$} $line -> cell at value]} {
            set inside [expr {$cell eq "gh_th_diff" && $at eq $corner}]
            if {$inside} {
                set edge [expr {$value * 1e-9}]
            }
            continue
        }
        if {!$inside || [string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![terms::finite [lindex $words 0]] || ![terms::finite [lindex $words 2]]} {
            error "$path line $number: wanted 'input model ngspice', not '$line'"
        }
        lappend points [lindex $words 0] [expr {[lindex $words 2] * 1e-3}]
    }
    if {$edge eq "" || [llength $points] < 8} {
        error "$path holds no four or more points of gh_th_diff at $corner"
    }
    return [list $edge $points]
}

# The four feed-through capacitances from the inputs onto the hold nodes
proc va::feed_through {netlist} {
    variable feeds
    if {![file readable $netlist]} {
        error "the extracted netlist $netlist cannot be read: run make coupling-check"
    }
    set read [coupling::read_netlist $netlist gh_th_diff]
    set result [dict create]
    dict for {name nets} $feeds {
        lassign $nets input node
        set sums [coupling::sums [dict get $read capacitors] [list $input] [list $node ""]]
        dict set result $name [expr {[lindex [dict get $sums $input] 0] * 1e-15}]
    }
    return $result
}

# nvt and vshift of the model's conductance
# b nvt ln(1 + exp((overdrive + vshift) / nvt)): nvt is n k T / q with the
# slope factor n, and vshift gives the card's BSIM4 conductance of both
# fingers at the top of the input range, 0.8 V, where the switch is nearest
# its threshold; b is fitted at the common mode (model/sampler.tcl), where
# the square law holds
proc va::slope {corner device beta} {
    variable top
    variable slope_factor
    lassign [sampler::corner $corner] process temp
    set nvt [expr {$slope_factor * 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set vdd [dict get $device vdd]
    set card [card::device nfet_01v8 0.5e-6 [dict get $device l] $process $temp]
    set wanted [expr {2 * [card::conductance $card [expr {$vdd - $top}] $top]}]
    set overdrive [expr {$vdd - $top - [terms::threshold $top $device]}]
    set low -0.3
    set high 0.3
    for {set step 0} {$step < 60} {incr step} {
        set shift [expr {0.5 * ($low + $high)}]
        set g [expr {$beta * $nvt * log(1 + exp(($overdrive + $shift) / $nvt))}]
        if {$g < $wanted} {
            set low $shift
        } else {
            set high $shift
        }
    }
    if {$high >= 0.3 - 1e-9 || $low <= -0.3 + 1e-9} {
        error "no vshift within 0.3 V gives the card's conductance at $top V"
    }
    return [list $nvt [expr {0.5 * ($low + $high)}]]
}

# The gate's ramp from its slopes over the two halves of the opening range:
# a slope linear in the gate voltage through both halves' mean slopes at
# their middles gives the slope at the middle opening level vmid, whose
# full-swing time is tedge, and the bend kbend, the slope's growth a volt of
# fall as a share of the slope at vmid. Returns {tedge vmid kbend}.
proc va::ramp {levels figures vdd} {
    set high [dict get $levels gate_high]
    set middle [dict get $levels gate_mid]
    set low [dict get $levels gate_low]
    set upper [expr {[dict get $figures upper_v_per_us] * 1e6}]
    set lower [expr {[dict get $figures lower_v_per_us] * 1e6}]
    set at_upper [expr {0.5 * ($high + $middle)}]
    set at_lower [expr {0.5 * ($middle + $low)}]
    set slope [expr {$upper + ($lower - $upper) * ($at_upper - $middle) / ($at_upper - $at_lower)}]
    if {$slope <= 0 || $upper <= 0 || $lower <= 0} {
        error "the gate's slopes $upper and $lower V/s do not make a falling ramp"
    }
    return [list [expr {$vdd / $slope}] $middle [expr {($lower - $upper) / (($at_upper - $at_lower) * $slope)}]]
}

proc va::parameters {corner {points ""} {netlist ""}} {
    variable root
    variable ibias
    variable held
    variable hold_time
    if {$points eq ""} {
        set points [file join $root doc plots pedestal_points.dat]
    }
    if {$netlist eq ""} {
        set netlist [file join $root build extracted gh_th_diff.spice]
    }
    set figures [measured $corner]
    lassign [pedestal_points $corner $points] edge levels
    set device [sampler::drawn $corner gh_mimpair $edge]
    set chold [expr {[dict get $figures c_outp_pf] * 1e-12}]
    lassign [ramp [sampler::opening_levels 0.2 $device] $figures [dict get $device vdd]] tedge vmid kbend

    set beta [expr {[dict get $device u0] * [dict get $device cox] * [dict get $device w] / [dict get $device l]}]
    set result [dict create tedge $tedge tdummy $tedge vmid $vmid kbend $kbend beta $beta \
        vth0 [dict get $device vth0] k1 [dict get $device k1] k2 [dict get $device k2] \
        phif [dict get $device phi_f] chold $chold]
    lassign [slope $corner $device $beta] nvt shift
    dict set result nvt $nvt
    dict set result vshift $shift
    foreach name {ped0 ped1 ped2 ped3} value [terms::fit $levels 3 0.4] {
        dict set result $name $value
    }
    set result [dict merge $result [feed_through $netlist]]
    dict set result gleak [expr {[dict get $figures still_droop_mv] * 1e-3 * $chold / ($held * $hold_time)}]
    dict set result idd [expr {[dict get $figures idd_ua] * 1e-6 - $ibias}]
    return $result
}

# The model card of a corner, one parameter a continuation line
proc va::card {parameters} {
    variable order
    set lines [list ".model gh_th_diff_va gh_th_diff"]
    dict for {name format} $order {
        lappend lines [format "+ %-6s = $format" $name [dict get $parameters $name]]
    }
    return [join $lines \n]
}

proc va::main {arguments} {
    set corner tt_27
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-corner"} {
        set corner [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        puts stderr "usage: tclsh va/params.tcl ?-corner NAME?"
        return 2
    }
    if {[catch {card [parameters $corner]} card]} {
        puts stderr "error: $card"
        return 1
    }
    puts $card
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [va::main $::argv]
}
