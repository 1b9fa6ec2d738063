# ------------------------------------------------------------------------------
# clkdrv.tcl                  figures and hand check of the driver edges
# ------------------------------------------------------------------------------

namespace eval clkdrv {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ---- figures of signoff sim --------------------------------------------------

# Output of "signoff sim ARGS", run from the project's root ROOT with one
# ngspice thread; a non-zero exit raises an error that holds the output
proc clkdrv::sim {root args} {
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set was [pwd]
    cd $root
    try {
        return [exec signoff sim {*}$args 2>@1]
    } finally {
        cd $was
        unset ::env(OMP_NUM_THREADS)
        array set ::env $saved
    }
}

# Lines "BENCH WHERE: name=value, ..." of signoff sim; returns a dict from WHERE
# to a dict of figures. Another line that names the bench is refused.
# Runs of signoff sim side by side, at most PARALLEL at once, from the root
# ROOT with one ngspice thread each. JOBS maps a key to the arguments of one
# "signoff sim"; returns a dict from each key to {exit-code output}.
proc clkdrv::sims {root jobs parallel} {
    variable finished
    set results [dict create]
    set waiting [dict keys $jobs]
    set running 0
    set was [pwd]
    cd $root
    try {
        while {[llength $waiting] || $running} {
            while {$running < $parallel && [llength $waiting]} {
                set waiting [lassign $waiting key]
                set command [concat [list env OMP_NUM_THREADS=1 signoff sim] [dict get $jobs $key]]
                set channel [open |[concat $command [list 2>@1]] r]
                fconfigure $channel -blocking 0
                fileevent $channel readable [list clkdrv::collect $channel $key]
                incr running
            }
            vwait ::clkdrv::finished
            lassign $finished key code output
            dict set results $key [list $code $output]
            incr running -1
        }
    } finally {
        cd $was
    }
    return $results
}

proc clkdrv::collect {channel key} {
    variable output
    variable finished
    append output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    set text $output($key)
    unset output($key)
    if {$code} {
        append text "\n$message"
    }
    set finished [list $key $code $text]
}

# The one run folder of BENCH under a signoff sim output FOLDER whose name
# matches PATTERN
proc clkdrv::run_folder {folder bench {pattern *}} {
    set runs [glob -nocomplain -type d -directory [file join $folder spec $bench] $pattern]
    if {[llength $runs] != 1} {
        error "[file join $folder spec $bench] holds [llength $runs] runs of $pattern, not one"
    }
    return [lindex $runs 0]
}

proc clkdrv::figures {text bench} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "$bench *" $line]} {
            continue
        }
        if {![regexp "^$bench (\[^:\]+): (.+)$" $line -> where list]} {
            error "unreadable line of signoff sim: '$line'"
        }
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]
                    || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "unreadable figure '$pair' in '$line'"
            }
            dict set found $where $name $value
        }
    }
    if {![dict size $found]} {
        error "signoff sim printed no figure of bench $bench"
    }
    return $found
}

proc clkdrv::figure {figures where name} {
    if {![dict exists $figures $where $name]} {
        error "no figure $name at $where"
    }
    return [dict get $figures $where $name]
}

# ---- hand calculation ----------------------------------------------------------

proc clkdrv::read_text {path} {
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Sum of the capacitors that join a net to any other net in a SPICE netlist
proc clkdrv::net_capacitance {path net} {
    set text [read_text $path]
    set total 0.0
    set seen 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact [lrange $words 1 end] $net] >= 0} {
            set seen 1
        }
        if {![regexp -nocase {^c} [lindex $words 0]] || [llength $words] < 4} {
            continue
        }
        lassign $words name first second value
        if {($first eq $net) == ($second eq $net)} {
            continue
        }
        if {![string is double -strict $value]} {
            error "capacitor $name in $path has the value '$value'"
        }
        set total [expr {$total + $value}]
    }
    if {!$seen} {
        error "net $net is not in $path"
    }
    return $total
}

# Full-swing edge of a load C discharged by a constant current I
proc clkdrv::hand_edge {capacitance supply current} {
    foreach value [list $capacitance $supply $current] {
        if {![string is double -strict $value] || $value <= 0} {
            error "hand edge needs positive numbers, not '$value'"
        }
    }
    return [expr {$capacitance * $supply / $current}]
}

# A measured and a hand figure agree when neither exceeds the other by more
# than the factor
proc clkdrv::agrees {measured hand factor} {
    foreach value [list $measured $hand $factor] {
        if {![string is double -strict $value] || $value <= 0} {
            error "comparison needs positive numbers, not '$value'"
        }
    }
    return [expr {max($measured / $hand, $hand / $measured) <= $factor}]
}

# Parameter of a generated netlist, from the header its generator writes
proc clkdrv::parameter {path name} {
    set text [read_text $path]
    if {![regexp -line "^\\*\\s+$name\\s+(\\S+)\\s*$" $text -> value]} {
        error "$path names no parameter $name"
    }
    return $value
}
