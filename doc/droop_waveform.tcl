# ------------------------------------------------------------------------------
# droop_waveform.tcl          held waveform of the droop bench at tt_27
# ------------------------------------------------------------------------------

# signoff sim keeps no waveforms, so the droop run's own deck and extracted
# netlist are run again by ngspice with a few lines added to the control
# block, which resample the held and input differences onto a fixed grid.
#
#   tclsh doc/droop_waveform.tcl ?-out FOLDER? ?-data FILE?

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval droop_waveform {
    variable config  signoff/grainhold.toml
    variable bench   droop
    variable corner  tt_27
    variable out     build/datasheet-droop
    variable data    doc/plots/droop_waveform.dat

    # 0 to 49 us, the whole transient of the bench
    variable points  491
    variable step    100n

    variable errors {^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|no such (command|vector)|Unable to open input file}
}

# ---- runs ----------------------------------------------------------------------

proc droop_waveform::signoff_command {out} {
    variable config
    variable bench
    variable corner
    return [list signoff sim $config $bench --corner $corner --out $out]
}

# The bench through signoff sim, from the project's root; returns its output.
# A miss of the row still leaves a run folder, so only the folder is judged,
# and an earlier one is deleted first so that it cannot stand in for it.
proc droop_waveform::simulate {out} {
    global root
    variable bench
    file delete -force [file join $out spec $bench]
    set was [pwd]
    cd $root
    try {
        catch {exec env OMP_NUM_THREADS=1 {*}[signoff_command $out] 2>@1} output
    } finally {
        cd $was
    }
    return $output
}

proc droop_waveform::run_folder {out} {
    variable bench
    variable corner
    set folders [glob -nocomplain -types d -directory [file join $out spec $bench] $corner*]
    if {[llength $folders] != 1} {
        error "wanted one run folder of $bench at $corner under [file join $out spec $bench], found [llength $folders]"
    }
    set folder [lindex $folders 0]
    foreach name {run.sp cells.spice} {
        if {![file readable [file join $folder $name]]} {
            error "no $name in the run folder $folder"
        }
    }
    return $folder
}

# The deck with the resampling put before the end of its control block
proc droop_waveform::edit {deck} {
    variable points
    variable step
    set lines [list \
        "* resampled waveform for the datasheet" \
        "let diff_out = v(outp) - v(outn)" \
        "let diff_in = v(inp) - v(inn)" \
        "set tranplot = \$curplot" \
        "setplot new" \
        "let time = vector($points) * $step" \
        "settype time time" \
        "setscale time" \
        "let diff_out = interpolate({\$tranplot}.diff_out)" \
        "let diff_in = interpolate({\$tranplot}.diff_in)" \
        "set wr_singlescale" \
        "wrdata waveform.txt diff_out diff_in"]
    set result {}
    set inside 0
    set done 0
    foreach line [split $deck \n] {
        set word [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        if {$word eq ".control"} {
            set inside 1
        } elseif {$word eq ".endc" && $inside && !$done} {
            lappend result {*}$lines
            set done 1
        }
        lappend result $line
    }
    if {!$done} {
        error "the deck has no control block to add the waveform to"
    }
    return [join $result \n]
}

# ngspice on the edited copy of FOLDER in COPY; returns the log
proc droop_waveform::rerun {folder copy userinit} {
    variable errors
    file delete -force $copy
    file mkdir $copy
    file copy [file join $folder cells.spice] $copy
    set channel [open [file join $folder run.sp]]
    set deck [read $channel]
    close $channel
    set channel [open [file join $copy run.sp] w]
    puts -nonewline $channel [edit $deck]
    close $channel

    set settings [list OMP_NUM_THREADS=1]
    if {$userinit ne ""} {
        lappend settings SPICE_USERINIT_DIR=$userinit
    }
    set was [pwd]
    cd $copy
    try {
        set code [catch {exec env {*}$settings ngspice -b run.sp > run.log 2>@1} message]
    } finally {
        cd $was
    }
    set channel [open [file join $copy run.log]]
    set log [read $channel]
    close $channel
    if {$code} {
        error "ngspice in $copy: $message"
    }
    foreach line [split $log \n] {
        if {[regexp $errors $line]} {
            error "ngspice in $copy: [string trim $line]"
        }
    }
    return $log
}

# Rows {time_s held_v input_v} of the file wrdata wrote
proc droop_waveform::rows {path} {
    variable points
    if {![file readable $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split [string trim $text] \n] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 3} {
            error "$path: not three columns in '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
        }
        lappend result $values
    }
    if {[llength $result] != $points} {
        error "$path holds [llength $result] rows, not $points"
    }
    return $result
}

proc droop_waveform::write {path rows command droop} {
    set channel [open $path w]
    puts $channel "# generated by doc/droop_waveform.tcl (tclsh doc/droop_waveform.tcl); do not edit"
    puts $channel "# deck and extracted netlist of: OMP_NUM_THREADS=1 $command"
    puts $channel "# droop_mv = $droop, printed by the same deck"
    puts $channel "# time_us held_v input_v"
    foreach row $rows {
        lassign $row time held input
        puts $channel [format "%.2f %.9f %.9f" [expr {$time * 1e6}] $held $input]
    }
    close $channel
}

# ---- command -------------------------------------------------------------------

# A folder under the project's root as the path from it
proc droop_waveform::relative {path} {
    global root
    set parts [file split $path]
    set base [file split $root]
    if {[llength $parts] > [llength $base] && [lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $path
}

proc droop_waveform::main {arguments} {
    global root
    variable out
    variable data
    if {[llength $arguments] % 2} {
        puts stderr "usage: tclsh doc/droop_waveform.tcl ?-out FOLDER? ?-data FILE?"
        return 2
    }
    set folder [file join $root $out]
    set path [file join $root $data]
    foreach {option value} $arguments {
        switch -- $option {
            -out    { set folder [file normalize $value] }
            -data   { set path [file normalize $value] }
            default {
                puts stderr "error: unknown option $option"
                return 2
            }
        }
    }

    if {[catch {
        set output [simulate $folder]
        if {[catch {run_folder $folder} run]} {
            error "$run; signoff sim printed:\n[string trim $output]"
        }
        set userinit [file join $folder spice]
        if {![file readable [file join $userinit .spiceinit]]} {
            set userinit ""
        }
        set log [rerun $run [file join $folder waveform] $userinit]
        if {![regexp -line {^droop_mv\s*=\s*(\S+)} $log -> droop] || ![string is double -strict $droop]} {
            error "ngspice printed no droop_mv in [file join $folder waveform run.log]"
        }
        set rows [rows [file join $folder waveform waveform.txt]]
        write $path $rows [signoff_command [relative $folder]] [format %.4f $droop]
    } message]} {
        puts stderr "error: $message"
        return 1
    }
    puts "[llength $rows] points written into $path, droop_mv = [format %.4f $droop]"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [droop_waveform::main $::argv]
}
