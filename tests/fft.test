# ------------------------------------------------------------------------------
# fft.test                    spectrum figures of the fft post script
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

set ::script [file join $::root benches fft.tcl]
set ::deck   [file join $::root tests cases fft noise_deck.sp]
set ::pi     [expr {acos(-1)}]
source $::script

# ---- records -------------------------------------------------------------------

# 128 readings of a DC level and tones {bin amplitude ?phase?}
proc record {dc tones} {
    set values {}
    for {set n 0} {$n < 128} {incr n} {
        set value $dc
        foreach tone $tones {
            lassign $tone bin amplitude phase
            if {$phase eq ""} {
                set phase 0.3
            }
            set value [expr {$value + $amplitude * sin(2 * $::pi * $bin * $n / 128 + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# Amplitude of a tone at a level below the 0.4 V sine
proc level {dbc} {
    return [expr {0.4 * pow(10, $dbc / 20.0)}]
}

proc sine {bin args} {
    set tones [list [list $bin 0.4]]
    foreach {spur dbc} $args {
        lappend tones [list $spur [level $dbc]]
    }
    return [record 0.0 $tones]
}

# Lines of wrdata, first index 0
proc wrdata {values {first 0}} {
    set lines {}
    set index $first
    foreach value $values {
        lappend lines [format " %.8e %s%.8e " $index [expr {$value < 0 ? "" : " "}] $value]
        incr index
    }
    return [join $lines \n]
}

set ::files 0
proc samples_file {values} {
    return [makeFile [wrdata $values] samples_[incr ::files].txt]
}

# ---- runs ----------------------------------------------------------------------

# Runs the post script with SIGNOFF_DIR, _CORNER and _FIN_BIN as given (the
# others unset); returns {exit-status figures stdout stderr}
proc post {settings args} {
    set errors [file join [temporaryDirectory] fft_stderr.txt]
    set environment [dict merge {SIGNOFF_DIR {} SIGNOFF_CORNER {} SIGNOFF_FIN_BIN {}} $settings]
    with_environment $environment {
        set code [catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output options]
    } ignored
    set status 0
    if {$code} {
        set status -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set status [lindex $error_code 2]
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set stderr [read_file $errors]
    file delete $errors
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output $stderr]
}

proc figure {values fin_bin name} {
    lassign [post {} -samples [samples_file $values] -fin_bin $fin_bin] status figures output stderr
    if {$status || ![dict exists $figures $name]} {
        error "post script printed no $name (exit $status): $output $stderr"
    }
    return [dict get $figures $name]
}

proc near {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# A refused run: non-zero exit, nothing on stdout, the message on stderr
proc refused {result pattern} {
    lassign $result status figures output stderr
    return [list [expr {$status != 0}] [expr {$output eq ""}] [regexp -- $pattern $stderr]]
}

proc refused_samples {text pattern {fin_bin 61}} {
    return [refused [post {} -samples [makeFile $text samples_[incr ::files].txt] -fin_bin $fin_bin] $pattern]
}

# ---- reading -------------------------------------------------------------------

test fft-1.1 {a wrdata record of 128 lines is read back in order} -body {
    set values [sine 61]
    set read [fft::read_samples [samples_file $values]]
    list [llength $read] [near [lindex $read 0] [lindex $values 0] 1e-9] \
        [near [lindex $read 127] [lindex $values 127] 1e-9]
} -result {128 1 1}

test fft-1.2 {a record of 127 samples is refused} -body {
    refused_samples [wrdata [lrange [sine 61] 0 126]] {holds 127 samples, not 128}
} -result {1 1 1}

test fft-1.3 {a record of 129 samples is refused} -body {
    refused_samples [wrdata [concat [sine 61] 0.1]] {holds 129 samples, not 128}
} -result {1 1 1}

test fft-1.4 {a NaN or infinite value is refused} -body {
    set lines [split [wrdata [sine 61]] \n]
    set results {}
    foreach word {nan -nan NaN inf -Inf 1e400} {
        set text [join [lreplace $lines 7 7 " 7.00000000e+00  $word "] \n]
        lappend results [refused_samples $text "line 8: '[string map {+ \\+} $word]' is not a finite number"]
    }
    set results
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test fft-1.5 {a garbled, short, long or blank line is refused} -body {
    set lines [split [wrdata [sine 61]] \n]
    list [refused_samples [join [lreplace $lines 9 9 " 9.00000000e+00  3.9x-01 "] \n] {line 10: '3.9x-01' is not}] \
        [refused_samples [join [lreplace $lines 9 9 " 9.00000000e+00"] \n] {line 10: wanted 'index value'}] \
        [refused_samples [join [lreplace $lines 9 9 " 9.00000000e+00  0.1  0.2"] \n] {line 10: wanted 'index value'}] \
        [refused_samples [join [linsert $lines 9 ""] \n] {line 10: wanted 'index value'}]
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test fft-1.6 {a missing samples file is refused, named or in SIGNOFF_DIR} -body {
    set folder [makeDirectory empty_run]
    list [refused [post {} -samples [file join $folder none.txt] -fin_bin 61] {samples file .*none\.txt cannot be read}] \
        [refused [post [dict create SIGNOFF_DIR $folder SIGNOFF_FIN_BIN 61]] {samples file .*fft_samples\.txt cannot be read}]
} -result {{1 1 1} {1 1 1}}

test fft-1.7 {indices out of order, starting at 1 or not whole are refused} -body {
    set lines [split [wrdata [sine 61]] \n]
    set swapped [lreplace $lines 5 6 [lindex $lines 6] [lindex $lines 5]]
    list [refused_samples [join $swapped \n] {line 6: index 6\.00000000e\+00 where 5 was due}] \
        [refused_samples [wrdata [sine 61] 1] {line 1: index 1\.00000000e\+00 where 0 was due}] \
        [refused_samples [join [lreplace $lines 3 3 " 3.5  0.1"] \n] {line 4: index 3\.5 where 3 was due}]
} -result {{1 1 1} {1 1 1} {1 1 1}}

# ---- figures -------------------------------------------------------------------

test fft-2.1 {a -65 dBc spur reads sfdr 65 dB, one at -59.9 dBc under 60 and one at -60.1 dBc over} -body {
    set at_65 [figure [sine 61 20 -65] 61 sfdr_db]
    set past [figure [sine 61 20 -59.9] 61 sfdr_db]
    set inside [figure [sine 61 20 -60.1] 61 sfdr_db]
    list [near $at_65 65 0.1] [expr {$past < 60}] [near $past 59.9 0.05] [expr {$inside > 60}]
} -result {1 1 1 1}

test fft-2.2 {of two unequal spurs the larger sets sfdr, in both orders of bins} -body {
    set larger_high [fft::figures [sine 61 20 -72 40 -66] 61]
    set larger_low  [fft::figures [sine 61 20 -66 40 -72] 61]
    list [near [figure [sine 61 20 -72 40 -66] 61 sfdr_db] 66 0.1] \
        [near [figure [sine 61 20 -66 40 -72] 61 sfdr_db] 66 0.1] \
        [dict get $larger_high spur_bin] [dict get $larger_low spur_bin]
} -result {1 1 40 20}

# A tone at Nyquist, a (-1)^n, has the power a^2 against a^2 / 2 for a sine of
# the same peak, so it reads 3.01 dB more than a spur of that peak elsewhere.
test fft-2.3 {spurs at the band's edges, bin 1 and Nyquist bin 64, set sfdr; Nyquist is counted once} -body {
    set first [figure [sine 61 1 -65] 61 sfdr_db]
    set nyquist [record 0.0 [list {61 0.4} [list 64 [level -65] [expr {$::pi / 2}]]]]
    set hand [expr {10 * log10(0.4 ** 2 / 2 / [level -65] ** 2)}]
    list [near $first 65 0.1] [near [figure $nyquist 61 sfdr_db] $hand 0.1] \
        [near [figure $nyquist 61 sndr_db] $hand 0.1] [format %.2f $hand]
} -result {1 1 1 61.99}

test fft-2.4 {fin_bin 61: harmonic 2 folds to bin 6 and harmonic 3 to bin 55, in both orders of level} -body {
    set results {}
    foreach {second third} {-72 -68 -68 -72} {
        set values [sine 61 6 $second 55 $third]
        lappend results [near [figure $values 61 hd2_db] $second 0.05] \
            [near [figure $values 61 hd3_db] $third 0.05] [near [figure $values 61 sfdr_db] 68 0.1]
    }
    set results
} -result {1 1 1 1 1 1}

test fft-2.5 {fin_bin 13: harmonics 2 and 3 are read at bins 26 and 39} -body {
    set values [sine 13 26 -75 39 -63]
    list [near [figure $values 13 hd2_db] -75 0.05] [near [figure $values 13 hd3_db] -63 0.05] \
        [list [fft::alias 13 2] [fft::alias 13 3] [fft::alias 61 2] [fft::alias 61 3]]
} -result {1 1 {26 39 6 55}}

test fft-2.6 {out_vpp is twice the amplitude of the fundamental} -body {
    list [near [figure [sine 61 20 -65] 61 out_vpp] 0.8 1e-4] \
        [near [figure [record 0.0 {{13 0.39 1.1}}] 13 out_vpp] 0.78 1e-4]
} -result {1 1}

test fft-2.7 {sndr is the fundamental over the sum of the other bins' powers} -body {
    set hand [expr {-10 * log10(pow(10, -60 / 10.0) + pow(10, -66 / 10.0))}]
    list [near [figure [sine 61 20 -60 40 -66] 61 sndr_db] $hand 0.05] [format %.2f $hand]
} -result {1 59.03}

test fft-2.8 {a DC offset changes no figure} -body {
    set tones [list {61 0.4} [list 20 [level -65]] [list 6 [level -72]] [list 55 [level -68]]]
    set plain  [fft::figures [record 0.0 $tones] 61]
    set offset [fft::figures [record 0.3 $tones] 61]
    set results {}
    foreach name {sfdr_db out_vpp hd2_db hd3_db sndr_db} {
        lappend results [near [dict get $offset $name] [dict get $plain $name] 1e-3]
    }
    list {*}$results [near [dict get $offset sfdr_db] 65 0.1]
} -result {1 1 1 1 1 1}

test fft-2.9 {a record without a fundamental is refused} -body {
    list [refused_samples [wrdata [record 0.0 {}]] {fundamental at bin 61 is .* below 1 nV}] \
        [refused_samples [wrdata [record 0.2 [list [list 20 [level -65]]]]] {fundamental at bin 61 is}]
} -result {{1 1 1} {1 1 1}}

# ---- command line --------------------------------------------------------------

test fft-3.1 {fin_bin 0, 64, 32 or garbled is refused, 1 and 63 are read} -body {
    set path [samples_file [sine 61 20 -65]]
    set results {}
    foreach bin {0 64 13x 1.5 -1} {
        lappend results [refused [post {} -samples $path -fin_bin $bin] "fin_bin '[string map {. \\.} $bin]' must be a whole bin from 1 to 63"]
    }
    lappend results [refused [post [dict create SIGNOFF_FIN_BIN 64] -samples $path] {fin_bin '64' must be}] \
        [refused [post {} -samples $path -fin_bin 32] {harmonic 3 of fin_bin 32 folds onto the fundamental}]
    foreach bin {1 63} {
        lappend results [near [figure [sine $bin 20 -65] $bin sfdr_db] 65 0.1]
    }
    # a whole bin written as signoff sim writes an --at value
    lappend results [near [figure [sine 61 20 -65] 61.0 sfdr_db] 65 0.1]
    set results
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} 1 1 1}

test fft-3.2 {an unknown, valueless or repeated option exits 2 with the usage} -body {
    set path [samples_file [sine 61]]
    set results {}
    foreach arguments [list {-bogus 1} [list -samples $path -fin_bin] [list -samples $path -samples $path -fin_bin 61]] {
        lassign [post {} {*}$arguments] status figures output stderr
        lappend results $status [expr {$output eq ""}] [regexp {usage: tclsh benches/fft.tcl} $stderr]
    }
    set results
} -result {2 1 1 2 1 1 2 1 1}

test fft-3.3 {without SIGNOFF_DIR or -samples, without fin_bin, or at tt_27 without a folder, the usage exits 2} -body {
    set path [samples_file [sine 61]]
    set results {}
    foreach {settings arguments pattern} [list \
            {SIGNOFF_FIN_BIN 61} {} {SIGNOFF_DIR is not set} \
            {} [list -samples $path] {SIGNOFF_FIN_BIN is not set} \
            {SIGNOFF_CORNER tt_27} [list -samples $path -fin_bin 61] {needs SIGNOFF_DIR or -clean}] {
        lassign [post $settings {*}$arguments] status figures output stderr
        lappend results $status [expr {$output eq ""}] [regexp $pattern $stderr]
    }
    set results
} -result {2 1 1 2 1 1 2 1 1}

test fft-3.4 {-samples and -fin_bin override SIGNOFF_DIR and SIGNOFF_FIN_BIN} -body {
    set folder [makeDirectory override_run]
    makeFile [wrdata [record 0.0 {{13 0.4}}]] fft_samples.txt $folder
    set path [samples_file [record 0.0 {{61 0.3} {20 0.001}}]]
    set settings [dict create SIGNOFF_DIR $folder SIGNOFF_FIN_BIN 13]
    lassign [post $settings] status1 figures1
    lassign [post $settings -samples $path -fin_bin 61] status2 figures2
    list $status1 [near [dict get $figures1 out_vpp] 0.8 1e-4] $status2 [near [dict get $figures2 out_vpp] 0.6 1e-4]
} -result {0 1 0 1}

test fft-3.5 {a -clean record at tt_27 prints sfdr_clean_db beside sfdr_db without a rerun} -body {
    set folder [makeDirectory given_clean]
    makeFile [wrdata [sine 61 20 -62]] fft_samples.txt $folder
    set clean [samples_file [sine 61 20 -71]]
    lassign [post [dict create SIGNOFF_DIR $folder SIGNOFF_CORNER tt_27 SIGNOFF_FIN_BIN 61] -clean $clean] \
        status figures output
    list $status [lrange [dict keys $figures] 0 1] [near [dict get $figures sfdr_db] 62 0.1] \
        [near [dict get $figures sfdr_clean_db] 71 0.1] [file exists [file join $folder clean.sp]]
} -result {0 {sfdr_db sfdr_clean_db} 1 1 0}

test fft-3.6 {a garbled -clean record fails the whole run} -body {
    set clean [makeFile [wrdata [lrange [sine 61] 0 99]] short_clean.txt]
    refused [post {} -samples [samples_file [sine 61]] -fin_bin 61 -clean $clean] {holds 100 samples}
} -result {1 1 1}

test fft-3.7 {away from tt_27 or with no corner there is no sfdr_clean_db and no rerun} -body {
    set folder [makeDirectory other_corner]
    makeFile [wrdata [sine 61 20 -65]] fft_samples.txt $folder
    makeFile ".param noise_on = 1\n" run.sp $folder
    set results {}
    foreach corner {ff_hot tt_cold {}} {
        lassign [post [dict create SIGNOFF_DIR $folder SIGNOFF_CORNER $corner SIGNOFF_FIN_BIN 61]] status figures
        lappend results $status [dict keys $figures]
    }
    lappend results [file exists [file join $folder clean.sp]]
} -result {0 {sfdr_db out_vpp hd2_db hd3_db sndr_db} 0 {sfdr_db out_vpp hd2_db hd3_db sndr_db} 0 {sfdr_db out_vpp hd2_db hd3_db sndr_db} 0}

# ---- clean rerun ---------------------------------------------------------------

test fft-4.1 {the clean deck sets the one noise_on line to 0, whatever its spacing} -body {
    list [fft::clean_deck "title\n.param noise_on = 1\nv1 a 0 1\n"] \
        [fft::clean_deck "title\n  .PARAM\tnoise_on=1 \n.param noise_on_extra = 1\n.param noise_on = 10\n"]
} -result [list "title\n.param noise_on = 0\nv1 a 0 1\n" "title\n.param noise_on = 0\n.param noise_on_extra = 1\n.param noise_on = 10\n"]

proc clean_folder {deck} {
    set folder [makeDirectory clean_[incr ::files]]
    makeFile [wrdata [sine 61 20 -65]] fft_samples.txt $folder
    makeFile $deck run.sp $folder
    return [post [dict create SIGNOFF_DIR $folder SIGNOFF_CORNER tt_27 SIGNOFF_FIN_BIN 61]]
}

test fft-4.2 {a run.sp without the noise_on line fails the clean run} -body {
    refused [clean_folder "title\n.param noise_on = 0\n.end\n"] {holds 0 lines '\.param noise_on = 1', not one}
} -result {1 1 1}

test fft-4.3 {a run.sp with two noise_on lines fails the clean run} -body {
    refused [clean_folder "title\n.param noise_on = 1\n.param  noise_on=1\n.end\n"] {holds 2 lines}
} -result {1 1 1}

proc in_folder {folder script} {
    set was [pwd]
    cd $folder
    try {
        uplevel 1 $script
    } finally {
        cd $was
    }
}

# A run folder with the tiny deck as run.sp and the record of its noisy run;
# the map edits the deck's clean branch
proc deck_folder {{map {}}} {
    set text [read_file $::deck]
    if {[llength $map]} {
        set edited [string map $map $text]
        if {$edited eq $text} {
            error "the map '$map' changes nothing in the deck"
        }
        set text $edited
    }
    set folder [makeDirectory deck_[incr ::files]]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    in_folder $folder {
        with_environment {OMP_NUM_THREADS 1} {
            exec ngspice -b run.sp >& run.log </dev/null
        } output
    }
    if {![file exists [file join $folder fft_samples.txt]]} {
        error "the tiny deck wrote no fft_samples.txt: [read_file [file join $folder run.log]]"
    }
    return $folder
}

set ::clean_branch "    wrdata fft_clean.txt held\n"

proc rerun {folder {corner tt_27}} {
    return [post [dict create SIGNOFF_DIR $folder SIGNOFF_CORNER $corner SIGNOFF_FIN_BIN 13]]
}

# The deck holds a -70 dBc spur at bin 20 always and a -50 dBc spur at bin 40
# with noise on.
test fft-4.4 {at tt_27 the tiny deck is rerun without noise: sfdr 50 dB with noise and 70 dB clean} -body {
    set folder [deck_folder]
    set begin [clock milliseconds]
    lassign [rerun $folder] status figures output stderr
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    set hand_sndr [expr {-10 * log10(pow(10, -5.0) + pow(10, -7.0))}]
    list $status [dict keys $figures] [near [dict get $figures sfdr_db] 50 0.1] \
        [near [dict get $figures sfdr_clean_db] 70 0.1] [near [dict get $figures out_vpp] 0.8 1e-3] \
        [near [dict get $figures sndr_db] $hand_sndr 0.05] \
        [regexp -line {^\.param noise_on = 0$} [read_file [file join $folder clean.sp]]] \
        [file exists [file join $folder fft_clean.txt]] [expr {$seconds < 5}]
} -result {0 {sfdr_db sfdr_clean_db out_vpp hd2_db hd3_db sndr_db} 1 1 1 1 1 1 1}

test fft-4.5 {an old fft_clean.txt does not stand in for one the rerun did not write} -body {
    set folder [deck_folder [list $::clean_branch "    wrdata fft_other.txt held\n"]]
    makeFile [wrdata [sine 13 20 -70]] fft_clean.txt $folder
    refused [rerun $folder] {the clean run wrote no .*fft_clean\.txt}
} -result {1 1 1}

test fft-4.6 {an error line in clean.log fails the rerun though the record is written} -body {
    set folder [deck_folder [list $::clean_branch "    let stray = nowhere\n$::clean_branch"]]
    list {*}[refused [rerun $folder] {ngspice reported 'Error: .*nowhere.*' in .*clean\.log}] \
        [file exists [file join $folder fft_clean.txt]]
} -result {1 1 1 1}

# A reading out of the transient fails only in the clean run, and a measure
# after setplot new fails with no error line, only its own "failed!" line.
test fft-4.7 {a failed measure in the clean run fails the rerun} -body {
    set late [deck_folder {"let t = k / 1meg\n" "let t = k / 1meg + 300u * (k = 5) * (noise_on = 0)\n"}]
    set stray [deck_folder [list $::clean_branch "    meas tran stray find v(nowhere) at = 1u\n$::clean_branch"]]
    list [refused [rerun $late] {ngspice reported 'Error: measure +reading +find\(AT\) : out of interval'}] \
        [refused [rerun $stray] {ngspice reported 'meas tran stray find v\(nowhere\) at=1u failed!'}]
} -result {{1 1 1} {1 1 1}}

test fft-4.8 {ngspice exiting non-zero fails the rerun} -body {
    set folder [deck_folder [list $::clean_branch "$::clean_branch    quit 3\n"]]
    refused [rerun $folder] {ngspice failed on .*clean\.sp}
} -result {1 1 1}

test fft-4.9 {a garbled fft_clean.txt fails the rerun} -body {
    set folder [deck_folder [list $::clean_branch "    wrdata fft_clean.txt held held\n"]]
    refused [rerun $folder] {fft_clean\.txt line 1: wanted 'index value'}
} -result {1 1 1}

test fft-4.10 {at ff_hot the tiny deck is not rerun} -body {
    set folder [deck_folder]
    lassign [rerun $folder ff_hot] status figures
    list $status [dict keys $figures] [near [dict get $figures sfdr_db] 50 0.1] \
        [file exists [file join $folder clean.sp]] [file exists [file join $folder fft_clean.txt]]
} -result {0 {sfdr_db out_vpp hd2_db hd3_db sndr_db} 1 0 0}

cleanupTests
