# ------------------------------------------------------------------------------
# fft.tcl                     spectrum figures of the fft bench
# ------------------------------------------------------------------------------

package require math::fourier

namespace eval fft {
    variable points  128
    variable samples fft_samples.txt
    variable clean   fft_clean.txt
    variable floor   1e-9
    variable largest 1.7976931348623157e308
}

proc fft::usage {} {
    return "usage: tclsh benches/fft.tcl ?-samples FILE? ?-fin_bin N? ?-clean FILE?"
}

# ---- samples -------------------------------------------------------------------

# Lines "index value" written by wrdata, indices 0 to 127 in order; returns
# the values
proc fft::read_samples {path} {
    variable points
    variable largest

    if {![file isfile $path] || ![file readable $path]} {
        error "samples file $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set values {}
    set line_number 0
    foreach line [split [string trimright $text] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "$path line $line_number: wanted 'index value', not '$line'"
        }
        foreach word $words {
            if {![regexp $number $word] || abs(double($word)) > $largest} {
                error "$path line $line_number: '$word' is not a finite number"
            }
        }
        lassign $words index value
        if {$index != [llength $values]} {
            error "$path line $line_number: index $index where [llength $values] was due"
        }
        lappend values [expr {double($value)}]
    }
    if {[llength $values] != $points} {
        error "$path holds [llength $values] samples, not $points"
    }
    return $values
}

# ---- spectrum ------------------------------------------------------------------

# Bin that a harmonic of fin_bin folds onto in the first Nyquist zone
proc fft::alias {fin_bin order} {
    variable points
    set bin [expr {($order * $fin_bin) % $points}]
    if {$bin > $points / 2} {
        set bin [expr {$points - $bin}]
    }
    return $bin
}

proc fft::check_bin {fin_bin} {
    variable points
    set last [expr {$points / 2 - 1}]
    # signoff sim passes a bin given by --at as a number such as 61.0
    if {[regexp {^([0-9]+)\.0*$} $fin_bin -> whole]} {
        set fin_bin $whole
    }
    if {![regexp {^[0-9]+$} $fin_bin] || [scan $fin_bin %d] < 1 || [scan $fin_bin %d] > $last} {
        error "fin_bin '$fin_bin' must be a whole bin from 1 to $last"
    }
    foreach order {2 3} {
        if {[alias [scan $fin_bin %d] $order] == [scan $fin_bin %d]} {
            error "harmonic $order of fin_bin $fin_bin folds onto the fundamental"
        }
    }
    return [scan $fin_bin %d]
}

# Power of bins 0 to 64 as the mean square each adds to the record. dft is
# not normalised, so |X|^2 is divided by N^2. Bins 1 to 63 are doubled for
# their mirror above Nyquist, and bin 64 is not because it has none.
proc fft::powers {values} {
    variable points
    set spectrum [math::fourier::dft $values]
    set powers {}
    for {set bin 0} {$bin <= $points / 2} {incr bin} {
        lassign [lindex $spectrum $bin] real imaginary
        set power [expr {($real * $real + $imaginary * $imaginary) / (double($points) * $points)}]
        if {$bin > 0 && $bin < $points / 2} {
            set power [expr {2 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

proc fft::decibels {power reference what} {
    if {$power <= 0} {
        error "$what holds no power"
    }
    return [expr {10 * log10($power / $reference)}]
}

# Figures of one record; DC is left out of every one
proc fft::figures {values fin_bin} {
    variable points
    variable floor

    set fin_bin [check_bin $fin_bin]
    set powers [powers $values]
    set fundamental [lindex $powers $fin_bin]
    set amplitude [expr {sqrt(2 * $fundamental)}]
    if {$amplitude < $floor} {
        error [format "the fundamental at bin %d is %.3g V, below 1 nV" $fin_bin $amplitude]
    }

    set spur 0.0
    set spur_bin 0
    set rest 0.0
    for {set bin 1} {$bin <= $points / 2} {incr bin} {
        if {$bin == $fin_bin} {
            continue
        }
        set power [lindex $powers $bin]
        set rest [expr {$rest + $power}]
        if {$power > $spur} {
            set spur $power
            set spur_bin $bin
        }
    }

    set figures [dict create]
    dict set figures sfdr_db [expr {-[decibels $spur $fundamental "every bin but the fundamental"]}]
    dict set figures out_vpp [expr {2 * $amplitude}]
    foreach order {2 3} {
        set bin [alias $fin_bin $order]
        dict set figures hd${order}_db [decibels [lindex $powers $bin] $fundamental "harmonic $order at bin $bin"]
    }
    dict set figures sndr_db [expr {-[decibels $rest $fundamental "every bin but the fundamental"]}]
    dict set figures spur_bin $spur_bin
    return $figures
}

# ---- clean rerun ---------------------------------------------------------------

# The deck with its one line ".param noise_on = 1" set to 0
proc fft::clean_deck {text} {
    set pattern {^[ \t]*\.param[ \t]+noise_on[ \t]*=[ \t]*1[ \t\r]*$}
    set count [regexp -all -nocase -line -- $pattern $text]
    if {$count != 1} {
        error "the deck holds $count lines '.param noise_on = 1', not one"
    }
    regsub -nocase -line -- $pattern $text {.param noise_on = 0} text
    return $text
}

proc fft::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the deck of the folder again without noise; returns the clean record
proc fft::rerun {folder} {
    variable clean

    set deck [file join $folder run.sp]
    if {![file isfile $deck] || ![file readable $deck]} {
        error "deck $deck cannot be read"
    }
    set text [clean_deck [read_text $deck]]
    set channel [open [file join $folder clean.sp] w]
    puts -nonewline $channel $text
    close $channel

    # An old record must not stand in for one this run failed to write.
    set record [file join $folder $clean]
    set log [file join $folder clean.log]
    file delete -force $record $log

    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b clean.sp >& clean.log </dev/null} message]
    } finally {
        cd $here
        unset ::env(OMP_NUM_THREADS)
        array set ::env $saved
    }

    set output ""
    if {[file readable $log]} {
        set output [read_text $log]
    }
    set tail [join [lrange [split [string trim $output] \n] end-4 end] { | }]
    if {$failed} {
        error "ngspice failed on [file join $folder clean.sp] ($message): $tail"
    }
    # A measure that fails leaves its vector at the last good reading, so its
    # line fails the run as an error line does.
    set errors {^[ \t]*(?:(?:fatal[ \t]+)?error\M.*|meas\M.*\mfailed!?[ \t]*)$}
    if {[regexp -nocase -line -- $errors $output line]} {
        error "ngspice reported '[string trim $line]' in $log"
    }
    if {![file exists $record]} {
        error "the clean run wrote no $record: $tail"
    }
    return [read_samples $record]
}

# ---- report --------------------------------------------------------------------

proc fft::environment {name} {
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    return ""
}

proc fft::options {arguments} {
    variable samples

    set settings [dict create]
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name ni {-samples -fin_bin -clean}} {
            error "unknown option '$name'"
        }
        if {![llength $arguments]} {
            error "option '$name' has no value"
        }
        set key [string range $name 1 end]
        if {[dict exists $settings $key]} {
            error "option '$name' is given twice"
        }
        set arguments [lassign $arguments value]
        dict set settings $key $value
    }

    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    if {![dict exists $settings samples]} {
        if {$folder eq ""} {
            error "SIGNOFF_DIR is not set and no -samples is given"
        }
        dict set settings samples [file join $folder $samples]
    }
    if {![dict exists $settings fin_bin]} {
        if {[environment SIGNOFF_FIN_BIN] eq ""} {
            error "SIGNOFF_FIN_BIN is not set and no -fin_bin is given"
        }
        dict set settings fin_bin [environment SIGNOFF_FIN_BIN]
    }
    if {$corner eq "tt_27" && $folder eq "" && ![dict exists $settings clean]} {
        error "the clean run at tt_27 needs SIGNOFF_DIR or -clean"
    }
    dict set settings folder $folder
    dict set settings corner $corner
    return $settings
}

# Every figure is worked out before any is printed, so that a failure leaves
# no partial output
proc fft::report {settings} {
    set fin_bin [dict get $settings fin_bin]
    check_bin $fin_bin
    set noisy [figures [read_samples [dict get $settings samples]] $fin_bin]

    set clean {}
    if {[dict exists $settings clean]} {
        set clean [figures [read_samples [dict get $settings clean]] $fin_bin]
    } elseif {[dict get $settings corner] eq "tt_27"} {
        set clean [figures [rerun [dict get $settings folder]] $fin_bin]
    }

    set lines [list [format "sfdr_db = %.4f" [dict get $noisy sfdr_db]]]
    if {[dict size $clean]} {
        lappend lines [format "sfdr_clean_db = %.4f" [dict get $clean sfdr_db]]
    }
    lappend lines \
        [format "out_vpp = %.6f" [dict get $noisy out_vpp]] \
        [format "hd2_db = %.4f"  [dict get $noisy hd2_db]] \
        [format "hd3_db = %.4f"  [dict get $noisy hd3_db]] \
        [format "sndr_db = %.4f" [dict get $noisy sndr_db]]
    return $lines
}

proc fft::main {arguments} {
    if {[catch {options $arguments} settings]} {
        puts stderr "error: $settings"
        puts stderr [usage]
        return 2
    }
    if {[catch {report $settings} lines]} {
        puts stderr "error: $lines"
        return 1
    }
    puts [join $lines \n]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [fft::main $::argv]
}
