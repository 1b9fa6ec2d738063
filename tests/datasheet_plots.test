# ------------------------------------------------------------------------------
# datasheet_plots.test        the datasheet's layout picture and droop plot
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root doc droop_waveform.tcl]

set gds [file join $::root build gds gh_th_diff.gds]

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set: it names the Python that has the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# Runs doc/layout.py with ARGUMENTS; returns {exit-status output}
proc layout {args} {
    set python [python]
    if {[catch {exec $python [file join $::root doc layout.py] {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            return [list [lindex $status 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

# Runs doc/droop.gp on DATA into a PNG under the test folder; returns
# {exit-code output png}. A warning counts as a failure, as in plots.test.
proc droop_plot {data name} {
    set png [file join [makeDirectory datasheet_plots] $name.png]
    file delete $png
    set code [catch {
        exec gnuplot -e "data='$data'; out='$png'" [file join $::root doc droop.gp] 2>@1
    } output]
    if {$code == 0 && [string match -nocase *warning* $output]} {
        set code 1
    }
    return [list $code $output $png]
}

# PNG signature and a size above BYTES
proc png_file {path bytes} {
    if {![file exists $path]} {
        return 0
    }
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    return [expr {$head eq "\x89PNG\r\n\x1a\n" && [file size $path] > $bytes}]
}

proc refused {script} {
    list [catch {uplevel 1 $script} message] $message
}

# ---- layout picture ------------------------------------------------------------

test datasheet_plots-1.1 {the layout of gh_th_diff is drawn from its built GDS} -body {
    if {![file exists $gds]} {
        error "no $gds: run make layouts first"
    }
    set png [file join [makeDirectory datasheet_layout] gh_th_diff.png]
    file delete $png
    lassign [layout $gds $png] code output
    list $code [png_file $png 10000]
} -result {0 1}

test datasheet_plots-1.2 {a missing GDS and a text file named .gds both fail and draw nothing} -body {
    set folder [makeDirectory datasheet_layout_bad]
    set garbled [makeFile "not a stream file\n" garbled.gds $folder]
    set results {}
    foreach source [list [file join $folder missing.gds] $garbled] {
        set png [file join $folder [file rootname [file tail $source]].png]
        lassign [layout $source $png] code output
        lappend results $code [string match "layout.py: *" $output] [file exists $png]
    }
    set results
} -result {1 1 0 1 1 0}

test datasheet_plots-1.3 {a GDS without a top cell fails} -body {
    set folder [makeDirectory datasheet_layout_empty]
    set empty [file join $folder empty.gds]
    exec [python] -c "import klayout.db as db, sys; db.Layout().write(sys.argv\[1\])" $empty
    lassign [layout $empty [file join $folder empty.png]] code output
    list $code [string match "*no top cell*" $output] [file exists [file join $folder empty.png]]
} -result {1 1 0}

test datasheet_plots-1.4 {one or three arguments are refused} -body {
    list [lindex [layout $gds] 0] [lindex [layout $gds a.png b.png] 0]
} -result {2 2}

# ---- droop plot ----------------------------------------------------------------

test datasheet_plots-2.1 {the droop plot draws from the committed waveform} -body {
    lassign [droop_plot [file join $::root doc plots droop_waveform.dat] droop_waveform] code output png
    list $code [png_file $png 10000]
} -result {0 1}

test datasheet_plots-2.2 {a missing or garbled waveform fails the droop plot} -body {
    set garbled [makeFile "# time_us held_v input_v\nnot a number\n" garbled_waveform.dat]
    set results {}
    foreach {data name} [list [file join [temporaryDirectory] missing.dat] missing $garbled garbled] {
        lassign [droop_plot $data $name] code output png
        lappend results [expr {$code != 0}] [file exists $png]
    }
    set results
} -result {1 0 1 0}

test datasheet_plots-2.3 {a waveform without the sample at 27 us fails the droop plot} -body {
    set rows {}
    foreach line [split [read_file [file join $::root doc plots droop_waveform.dat]] \n] {
        if {![string match 27.00* $line]} {
            lappend rows $line
        }
    }
    set data [makeFile [join $rows \n] no_reference.dat]
    lassign [droop_plot $data no_reference] code output png
    list [expr {$code != 0}] [string match "*no single sample at 27 us*" $output]
} -result {1 1}

# ---- droop waveform ------------------------------------------------------------

test datasheet_plots-3.1 {the resampling goes before the end of the control block only} -body {
    set deck [droop_waveform::edit "title\n.control\ntran 1n 1u\n.endc\n.control\n.endc\n.end"]
    set lines [split $deck \n]
    list [lsearch -exact $lines ".endc"] [lsearch -glob $lines "wrdata *"] \
        [llength [lsearch -all -glob $lines "wrdata *"]]
} -result {15 14 1}

test datasheet_plots-3.2 {a deck without a control block is refused} -body {
    refused {droop_waveform::edit "title\nr1 a 0 1k\n.end"}
} -result {1 {the deck has no control block to add the waveform to}}

test datasheet_plots-3.3 {a missing run folder, or one without its netlist, is refused} -body {
    set out [makeDirectory droop_out_[clock microseconds]]
    lassign [refused {droop_waveform::run_folder $out}] one
    file mkdir [file join $out spec droop tt_27]
    makeFile "title\n.end\n" run.sp [file join $out spec droop tt_27]
    lassign [refused {droop_waveform::run_folder $out}] two message
    list $one $two [string match "no cells.spice *" $message]
} -result {1 1 1}

test datasheet_plots-3.4 {an ngspice error fails the run} -body {
    set folder [makeDirectory droop_bad_[clock microseconds]]
    makeFile "bad deck\n.include missing_models.spice\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n" run.sp $folder
    makeFile "* nothing\n" cells.spice $folder
    lassign [refused {droop_waveform::rerun $folder [file join $folder copy] ""}] code message
    list $code [string match "ngspice in *" $message]
} -result {1 1}

test datasheet_plots-3.5 {a resampled file of the wrong length or with a word in it is refused} -body {
    set short [makeFile "0 0.4 0.4\n1e-7 0.4 0.4\n" short.txt]
    set rows {}
    for {set k 0} {$k < $droop_waveform::points} {incr k} {
        lappend rows "$k 0.4 0.4"
    }
    lset rows 10 "10 0.4 high"
    set worded [makeFile [join $rows \n] worded.txt]
    list [lindex [refused {droop_waveform::rows $short}] 0] [lindex [refused {droop_waveform::rows $worded}] 0] \
        [lindex [refused {droop_waveform::rows [file join [temporaryDirectory] none.txt]}] 0]
} -result {1 1 1}

test datasheet_plots-3.6 {the droop bench at tt_27 gives 491 rows that hold +0.4 V through the input step} -body {
    set out [makeDirectory droop_full]
    set data [file join $out droop_waveform.dat]
    set code [catch {exec [info nameofexecutable] [file join $::root doc droop_waveform.tcl] -out $out -data $data 2>@1} output]
    if {$code} {
        error $output
    }
    set samples [dict create]
    set count 0
    foreach line [split [read_file $data] \n] {
        if {[regexp {^(\S+) (\S+) (\S+)$} $line -> time held input]} {
            dict set samples $time [list $held $input]
            incr count
        }
    }
    lassign [dict get $samples 27.00] held_early input_early
    lassign [dict get $samples 48.00] held_late input_late
    list $count [expr {abs($held_early - 0.4) < 0.005}] [expr {abs($held_late - 0.4) < 0.005}] \
        [format %.1f $input_early] [format %.1f $input_late]
} -result {491 1 1 0.4 -0.4}

cleanupTests
