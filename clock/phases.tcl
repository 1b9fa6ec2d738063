# ------------------------------------------------------------------------------
# phases.tcl                  timing check of the non-overlap clock
# ------------------------------------------------------------------------------

namespace eval phases {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root clock nonoverlap.sp]

    # timing of the subcircuit
    variable period     50e-6
    variable high       25e-6
    variable first_fall 25e-6
    variable threshold  0.9
    variable tolerance  5e-9
    variable largest    12.5e-6

    # run length and least number of whole phi pulses judged
    variable stop       205e-6
    variable pulses     3

    # The dac_bridge ramp is resolved only when the first step after an event
    # is at most 1 ns. ngspice-45 takes that step as a tenth of the maximum
    # step, so the maximum step is held at 10 ns.
    variable step       10n
}

proc phases::usage {} {
    return "usage: tclsh clock/phases.tcl -t_no SECONDS ?-deck FILE?"
}

# ---- options -----------------------------------------------------------------

proc phases::options {arguments} {
    variable deck
    variable largest

    set settings [dict create deck $deck]
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name ni {-t_no -deck}} {
            error "unknown option '$name'"
        }
        if {![llength $arguments]} {
            error "option '$name' has no value"
        }
        set arguments [lassign $arguments value]
        dict set settings [string range $name 1 end] $value
    }
    if {![dict exists $settings t_no]} {
        error "option '-t_no' is missing"
    }
    set t_no [dict get $settings t_no]
    if {![string is double -strict $t_no]} {
        error "option '-t_no' = '$t_no' is not a number"
    }
    if {$t_no < 1e-9 || $t_no >= $largest} {
        error "-t_no $t_no must lie between 1e-9 and $largest s"
    }
    dict set settings deck [file normalize [dict get $settings deck]]
    return $settings
}

# ---- ngspice -----------------------------------------------------------------

# Runs the subcircuit in a fresh folder; returns the edges as {phi phid}
proc phases::run {t_no deck} {
    variable root
    variable stop
    variable step

    if {![file readable $deck]} {
        error "deck $deck is missing"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }

    set folder [file join $root build clock run_[pid]_[clock microseconds]]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "clock phases of gh_nonoverlap"
    puts $channel ".include \"$deck\""
    puts $channel "xclock phi phid gh_nonoverlap t_no=[format %.12g $t_no]"
    puts $channel ".control"
    puts $channel "set num_threads = 1"
    puts $channel "set wr_singlescale"
    puts $channel "set numdgt = 12"
    puts $channel "tran $step [format %.12g $stop] 0 $step"
    puts $channel "wrdata phases.dat v(phi) v(phid)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b -o run.log run.sp 2>@1} output]
    cd $here
    set log ""
    if {[file readable [file join $folder run.log]]} {
        set channel [open [file join $folder run.log]]
        set log [read $channel]
        close $channel
    }
    set data [file join $folder phases.dat]
    set reason ""
    if {$failed} {
        set reason "ngspice failed"
    } elseif {[regexp -nocase -line {^\s*error\M.*$} $log line]} {
        set reason "ngspice reported '[string trim $line]'"
    } elseif {![file readable $data]} {
        set reason "ngspice wrote no phases.dat"
    }
    if {$reason ne ""} {
        file delete -force $folder
        set tail [lrange [split [string trim "$output\n$log"] \n] end-5 end]
        error "$reason: [join $tail { | }]"
    }

    set failed [catch {crossings $data} edges]
    file delete -force $folder
    if {$failed} {
        error $edges
    }
    return $edges
}

# Threshold crossings of the wrdata columns time, phi and phid
proc phases::crossings {path} {
    variable threshold

    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]] \
                || ![string is double -strict [lindex $words 1]] \
                || ![string is double -strict [lindex $words 2]]} {
            close $channel
            error "unparsed line in [file tail $path]: $line"
        }
        lappend rows $words
    }
    close $channel
    if {[llength $rows] < 2} {
        error "[file tail $path] holds [llength $rows] rows"
    }

    set result {}
    foreach column {1 2} {
        set edges {}
        set previous {}
        foreach row $rows {
            set time [lindex $row 0]
            set value [lindex $row $column]
            if {[llength $previous]} {
                lassign $previous time0 value0
                if {($value0 > $threshold) != ($value > $threshold)} {
                    set fraction [expr {($threshold - $value0) / ($value - $value0)}]
                    set direction [expr {$value > $value0 ? "rise" : "fall"}]
                    lappend edges [list $direction [expr {$time0 + $fraction * ($time - $time0)}]]
                }
            }
            set previous [list $time $value]
        }
        lappend result $edges
    }
    return $result
}

# ---- judging -----------------------------------------------------------------

# Times of one direction, after checking that the edges alternate
proc phases::times {name edges direction} {
    set found {}
    set last ""
    set before -inf
    foreach edge $edges {
        lassign $edge kind time
        if {$kind ni {rise fall} || ![string is double -strict $time]} {
            error "$name edge '$edge' is not {rise|fall TIME}"
        }
        if {$kind eq $last} {
            error "$name has two ${kind}s in a row at [us $time] us"
        }
        if {$time <= $before} {
            error "$name edges are not in time order at [us $time] us"
        }
        if {$kind eq $direction} {
            lappend found $time
        }
        set last $kind
        set before $time
    }
    return $found
}

# High intervals as {start end}; a missing end is +inf
proc phases::intervals {edges} {
    set found {}
    set start ""
    if {[lindex $edges 0 0] eq "fall"} {
        set start 0.0
    }
    foreach edge $edges {
        lassign $edge kind time
        if {$kind eq "rise"} {
            set start $time
        } else {
            lappend found [list $start $time]
        }
    }
    if {[lindex $edges end 0] eq "rise"} {
        lappend found [list $start Inf]
    }
    return $found
}

# Of values, the one farthest from target
proc phases::worst {values target} {
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($worst - $target)} {
            set worst $value
        }
    }
    return $worst
}

# Edge in times nearest to target
proc phases::nearest {times target} {
    set best [lindex $times 0]
    foreach time $times {
        if {abs($time - $target) < abs($best - $target)} {
            set best $time
        }
    }
    return $best
}

proc phases::us {seconds} {
    return [format %.6f [expr {$seconds * 1e6}]]
}

proc phases::ns {seconds} {
    return [format %.3f [expr {$seconds * 1e9}]]
}

# Judges edge lists of phi and phid, each {{rise|fall TIME} ...}; returns {figures faults}
proc phases::judge {t_no phi phid} {
    variable period
    variable high
    variable first_fall
    variable tolerance
    variable pulses

    set figures [dict create]
    set faults {}
    foreach name {phi phid} {
        if {![llength [set $name]]} {
            return [list $figures [list "$name has no edges"]]
        }
        foreach direction {rise fall} {
            if {[catch {times $name [set $name] $direction} result]} {
                return [list $figures [list $result]]
            }
            set ${name}_${direction} $result
        }
    }
    if {[llength $phid_rise] != [llength $phi_fall] || [llength $phid_fall] != [llength $phi_rise]} {
        lappend faults "phid has [llength $phid_rise] rises and [llength $phid_fall] falls\
            against [llength $phi_fall] falls and [llength $phi_rise] rises of phi"
    }

    # delays between the phases
    set after {}
    foreach time $phi_fall {
        lappend after [expr {[nearest $phid_rise [expr {$time + $t_no}]] - $time}]
    }
    set before {}
    foreach time $phi_rise {
        if {[llength $phid_fall]} {
            lappend before [expr {$time - [nearest $phid_fall [expr {$time - $t_no}]]}]
        }
    }
    foreach {name values text} [list \
            t_rise_after_ns $after "phid rises %s ns after phi falls" \
            t_fall_before_ns $before "phid falls %s ns before phi rises"] {
        if {![llength $values]} {
            lappend faults "no $name can be read"
            continue
        }
        set value [worst $values $t_no]
        dict set figures $name [ns $value]
        if {abs($value - $t_no) > $tolerance} {
            lappend faults "[format $text [ns $value]], not [ns $t_no] +- [ns $tolerance] ns"
        }
    }

    # phi pulses and period
    set widths {}
    foreach interval [intervals $phi] {
        lassign $interval start end
        if {$start ne "" && $start > 0 && $end ne "Inf"} {
            lappend widths [expr {$end - $start}]
        }
    }
    set spacings {}
    foreach times [list $phi_rise $phi_fall] {
        foreach early [lrange $times 0 end-1] late [lrange $times 1 end] {
            lappend spacings [expr {$late - $early}]
        }
    }
    if {[llength $widths] < $pulses} {
        lappend faults "phi has [llength $widths] whole pulses, fewer than $pulses"
    }
    foreach {name values target text} [list \
            phi_high_us $widths $high "phi is high for %s us" \
            period_us $spacings $period "phi repeats after %s us"] {
        if {![llength $values]} {
            continue
        }
        set value [worst $values $target]
        dict set figures $name [us $value]
        if {abs($value - $target) > $tolerance} {
            lappend faults "[format $text [us $value]], not [us $target] us +- [ns $tolerance] ns"
        }
    }

    # start of the run
    if {[lindex $phi 0 0] ne "fall"} {
        lappend faults "phi is low at t = 0"
    } else {
        set value [lindex $phi 0 1]
        dict set figures first_fall_us [us $value]
        if {abs($value - $first_fall) > $tolerance} {
            lappend faults "phi first falls at [us $value] us, not [us $first_fall] us +- [ns $tolerance] ns"
        }
    }

    # phases high together
    set overlap 0
    foreach one [intervals $phi] {
        foreach other [intervals $phid] {
            set start [expr {max([lindex $one 0], [lindex $other 0])}]
            set end [expr {min([lindex $one 1], [lindex $other 1])}]
            if {$start < $end} {
                incr overlap
                lappend faults "phi and phid are both high from [us $start] us"
            }
        }
    }
    dict set figures overlap $overlap
    return [list $figures $faults]
}

# ---- report ------------------------------------------------------------------

proc phases::main {arguments} {
    if {[catch {options $arguments} settings]} {
        puts stderr "error: $settings"
        puts stderr [usage]
        return 1
    }
    set t_no [dict get $settings t_no]
    if {[catch {run $t_no [dict get $settings deck]} edges]} {
        puts stderr "error: $edges"
        return 1
    }
    lassign [judge $t_no {*}$edges] figures faults
    dict for {name value} $figures {
        puts [format "%-18s = %s" $name $value]
    }
    if {[llength $faults]} {
        puts "phases wrong: [join $faults {; }]"
        return 1
    }
    puts "phases ok"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [phases::main $::argv]
}
