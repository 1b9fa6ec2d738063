# ------------------------------------------------------------------------------
# sampling_instant.tcl        sampling-time distortion of an ideal switch
# ------------------------------------------------------------------------------

namespace eval sampling {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root studies sampling_instant.sp]
    variable pi [expr {acos(-1)}]

    # fixed conditions, shared with the deck
    variable vdd    1.8
    variable vcm    0.6
    variable vth    0.5
    variable period 50e-6
    variable points 128
    variable fall   20e-6
}

proc sampling::usage {} {
    return "usage: tclsh sampling_instant.tcl -amp VOLTS -edge SECONDS -fin_bin BIN ?-spice?"
}

# ---- options -----------------------------------------------------------------

proc sampling::options {arguments} {
    variable vdd
    variable vcm
    variable vth
    variable points
    variable pi
    variable period

    set settings [dict create spice 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name eq "-spice"} {
            dict set settings spice 1
            continue
        }
        if {$name ni {-amp -edge -fin_bin}} {
            error "unknown option '$name'"
        }
        if {![llength $arguments]} {
            error "option '$name' has no value"
        }
        set arguments [lassign $arguments value]
        if {![string is double -strict $value]} {
            error "option '$name' = '$value' is not a number"
        }
        dict set settings [string range $name 1 end] $value
    }
    foreach name {amp edge fin_bin} {
        if {![dict exists $settings $name]} {
            error "option '-$name' is missing"
        }
    }

    set amp  [dict get $settings amp]
    set edge [dict get $settings edge]
    set bin  [dict get $settings fin_bin]
    if {$amp <= 0 || $amp >= $vdd - $vcm - $vth} {
        error "-amp $amp must lie between 0 and [expr {$vdd - $vcm - $vth}] V for the ramp to meet the input"
    }
    if {$edge <= 0 || $edge > 20e-6} {
        error "-edge $edge must lie between 0 and 20e-6 s"
    }
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $points / 2 || $bin % 2 == 0} {
        error "-fin_bin $bin must be an odd bin between 1 and [expr {$points / 2 - 1}]"
    }

    set omega [expr {2 * $pi * $bin / ($points * $period)}]
    dict set settings omega $omega
    dict set settings e [expr {$amp * $omega * $edge / $vdd}]
    return $settings
}

# ---- samples -----------------------------------------------------------------

# Nominal instant of sample k, where the ramp meets vcm + vth
proc sampling::nominal {settings k} {
    variable vdd
    variable vcm
    variable vth
    variable period
    variable fall
    return [expr {$k * $period + $fall + [dict get $settings edge] * ($vdd - $vcm - $vth) / $vdd}]
}

# Opening instant of sample k, from vdd (1 - x / edge) = vcm + amp sin(w t) + vth
proc sampling::opening {settings k} {
    variable vdd
    variable vcm
    variable vth
    variable period
    variable fall
    dict with settings {}

    set start [expr {$k * $period + $fall}]
    set phase [expr {$omega * $start}]
    set x [expr {$edge * ($vdd - $vcm - $vth) / $vdd}]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set residual [expr {$vdd * (1 - $x / $edge) - $vcm - $amp * sin($phase + $omega * $x) - $vth}]
        set slope [expr {-$vdd / $edge - $amp * $omega * cos($phase + $omega * $x)}]
        set step [expr {$residual / $slope}]
        set x [expr {$x - $step}]
        if {abs($step) < 1e-13 * $edge} {
            return [expr {$start + $x}]
        }
    }
    error "opening instant of sample $k did not converge"
}

proc sampling::implicit {settings} {
    variable points
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        set instant [opening $settings $k]
        lappend samples [expr {[dict get $settings amp] * sin([dict get $settings omega] * $instant)}]
    }
    return $samples
}

# Delay from the input at the nominal instant (explicit form)
proc sampling::explicit {settings} {
    variable vdd
    variable points
    dict with settings {}
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        set instant [nominal $settings $k]
        set delay [expr {-$edge * $amp / $vdd * sin($omega * $instant)}]
        lappend samples [expr {$amp * sin($omega * ($instant + $delay))}]
    }
    return $samples
}

# ---- spectrum ----------------------------------------------------------------

proc sampling::amplitude {samples bin} {
    variable pi
    set count [llength $samples]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value $samples {
        set angle [expr {2 * $pi * $bin * $n / $count}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr n
    }
    return [expr {hypot($real, $imaginary) * 2 / $count}]
}

# Bin that harmonic order of fin_bin folds onto
proc sampling::alias {fin_bin order count} {
    set bin [expr {($fin_bin * $order) % $count}]
    return [expr {min($bin, $count - $bin)}]
}

proc sampling::harmonic_dbc {samples fin_bin order} {
    set count [llength $samples]
    set fundamental [amplitude $samples $fin_bin]
    set spur [amplitude $samples [alias $fin_bin $order $count]]
    return [expr {20 * log10($spur / $fundamental)}]
}

# ---- ngspice -----------------------------------------------------------------

# Runs the deck and returns {samples widest_step seconds}
proc sampling::spice {settings} {
    variable deck
    variable root
    variable vdd
    variable vcm
    variable vth
    variable period
    variable points
    variable fall

    if {![file readable $deck]} {
        error "deck $deck is missing"
    }
    set channel [open $deck]
    set text [read $channel]
    close $channel

    set values [dict create amp [dict get $settings amp] edge [dict get $settings edge] \
        fin_bin [dict get $settings fin_bin] vdd $vdd vcm $vcm vth $vth period $period \
        points $points fall $fall]
    dict for {name value} $values {
        if {![regsub -line "^(\\.param\\s+$name\\s+=\\s+)\\S+\\s*$" $text "\\1$value" text]} {
            error "deck has no .param line for $name"
        }
    }

    set folder [file join $root build studies sampling_instant]
    file mkdir $folder
    file delete -force [file join $folder sampling_instant.dat]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel

    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set begin [clock milliseconds]
    set failed [catch {exec ngspice -b -o run.log run.sp 2>@1} output]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    cd $here
    if {$failed} {
        error "ngspice failed: $output"
    }
    set data [file join $folder sampling_instant.dat]
    if {![file readable $data]} {
        error "ngspice wrote no $data"
    }
    lassign [held $data $settings] samples widest
    return [list $samples $widest $seconds]
}

# Held values at each reading and the widest step across an opening
proc sampling::held {path settings} {
    variable vcm
    variable period
    variable points
    variable fall

    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 0]] \
                || ![string is double -strict [lindex $words 1]] \
                || ![string is double -strict [lindex $words 3]]} {
            close $channel
            error "unparsed line in [file tail $path]: $line"
        }
        lappend rows [lindex $words 0] [lindex $words 1] [lindex $words 3]
    }
    close $channel

    # readings 2 us after the end of each ramp
    set offset [expr {$fall + [dict get $settings edge] + 2e-6}]
    set samples {}
    set openings 0
    set widest 0.0
    set k 0
    set reading $offset
    set previous {}
    foreach {time control hold} $rows {
        if {[llength $previous]} {
            lassign $previous time0 control0 hold0
            if {$control0 > 0 && $control <= 0} {
                incr openings
                set widest [expr {max($widest, $time - $time0)}]
            }
            while {$k < $points && $time0 <= $reading && $reading <= $time} {
                set fraction [expr {$time > $time0 ? ($reading - $time0) / ($time - $time0) : 0.0}]
                lappend samples [expr {$hold0 + $fraction * ($hold - $hold0) - $vcm}]
                incr k
                set reading [expr {$offset + $k * $period}]
            }
        }
        set previous [list $time $control $hold]
    }
    if {$k != $points || $openings != $points} {
        error "[file tail $path] holds $k readings and $openings openings, not $points"
    }
    return [list $samples $widest]
}

# ---- report ------------------------------------------------------------------

proc sampling::report {settings} {
    variable pi
    set bin [dict get $settings fin_bin]
    set e [dict get $settings e]
    set implicit [implicit $settings]
    set explicit [explicit $settings]

    set figures [dict create]
    dict set figures fin_hz           [format %.2f [expr {[dict get $settings omega] / (2 * $pi)}]]
    dict set figures e                [format %.6f $e]
    dict set figures hd2_dbc          [format %.2f [harmonic_dbc $implicit $bin 2]]
    dict set figures hd3_dbc          [format %.2f [harmonic_dbc $implicit $bin 3]]
    dict set figures hd2_explicit_dbc [format %.2f [harmonic_dbc $explicit $bin 2]]
    dict set figures hd3_explicit_dbc [format %.2f [harmonic_dbc $explicit $bin 3]]
    dict set figures hd2_plan_dbc     [format %.2f [expr {20 * log10($e / 2)}]]
    dict set figures hd3_plan_dbc     [format %.2f [expr {20 * log10($e * $e / 8)}]]
    dict set figures hd3_case_dbc     [format %.2f [expr {20 * log10(3 * $e * $e / 8)}]]

    if {[dict get $settings spice]} {
        lassign [spice $settings] samples widest seconds
        set deviation 0.0
        foreach simulated $samples solved $implicit {
            set deviation [expr {max($deviation, abs($simulated - $solved))}]
        }
        dict set figures spice_hd2_dbc      [format %.2f [harmonic_dbc $samples $bin 2]]
        dict set figures spice_hd3_dbc      [format %.2f [harmonic_dbc $samples $bin 3]]
        dict set figures spice_deviation_uv [format %.4f [expr {$deviation * 1e6}]]
        dict set figures spice_step_ps      [format %.3f [expr {$widest * 1e12}]]
        dict set figures spice_seconds      [format %.2f $seconds]
    }
    return $figures
}

proc sampling::main {arguments} {
    if {[catch {options $arguments} settings]} {
        puts stderr "error: $settings"
        puts stderr [usage]
        return 1
    }
    if {[catch {report $settings} figures]} {
        puts stderr "error: $figures"
        return 1
    }
    dict for {name value} $figures {
        puts [format "%-20s = %s" $name $value]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [sampling::main $::argv]
}
