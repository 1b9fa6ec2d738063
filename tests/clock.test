# ------------------------------------------------------------------------------
# clock.test                  non-overlap clock and its timing check
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

set ::check [file join $::root clock phases.tcl]
source $::check

# Run the check; returns {exit-code figures output}
proc check {args} {
    set code [catch {exec [info nameofexecutable] $::check {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

# Copy of the product deck with one planted bug of tests/cases applied
proc planted {name} {
    set folder [makeDirectory planted_$name]
    set deck [file join $folder nonoverlap.sp]
    file copy -force [file join $::root clock nonoverlap.sp] $deck
    exec patch -s $deck [file join $::root tests cases clock_$name.patch]
    return $deck
}

# Made-up edges of a correct clock over four periods; returns {phi phid}
proc ideal {t_no} {
    set phi {}
    set phid {}
    for {set n 0} {$n < 4} {incr n} {
        set start [expr {$n * 50e-6}]
        lappend phi [list fall [expr {$start + 25e-6}]] [list rise [expr {$start + 50e-6}]]
        lappend phid [list rise [expr {$start + 25e-6 + $t_no}]] [list fall [expr {$start + 50e-6 - $t_no}]]
    }
    return [list $phi $phid]
}

# Moves edge index of a list by delta seconds
proc shift {edges index delta} {
    lassign [lindex $edges $index] kind time
    return [lreplace $edges $index $index [list $kind [expr {$time + $delta}]]]
}

# Moves every edge at or after time by delta seconds
proc stretch {edges time delta} {
    return [lmap edge $edges {
        lassign $edge kind at
        list $kind [expr {$at >= $time ? $at + $delta : $at}]
    }]
}

proc judged {t_no phi phid} {
    return [phases::judge $t_no $phi $phid]
}

# ---- ngspice -----------------------------------------------------------------

# Each check runs ngspice once, in about 0.2 s.
test clock-1.1 {product clock meets its timing at t_no = 0.5 us} -body {
    lassign [check -t_no 0.5e-6] code figures output
    list $code [regexp {phases ok} $output] \
        [expr {abs([dict get $figures t_rise_after_ns] - 500) <= 5}] \
        [expr {abs([dict get $figures t_fall_before_ns] - 500) <= 5}] \
        [expr {abs([dict get $figures phi_high_us] - 25) <= 0.005}] \
        [expr {abs([dict get $figures period_us] - 50) <= 0.005}] \
        [dict get $figures overlap]
} -result {0 1 1 1 1 1 0}

test clock-1.2 {product clock meets its timing at t_no = 1.5 us} -body {
    lassign [check -t_no 1.5e-6] code figures output
    list $code [regexp {phases ok} $output] \
        [expr {abs([dict get $figures t_rise_after_ns] - 1500) <= 5}] \
        [expr {abs([dict get $figures t_fall_before_ns] - 1500) <= 5}] \
        [expr {abs([dict get $figures first_fall_us] - 25) <= 0.005}] \
        [dict get $figures overlap]
} -result {0 1 1 1 1 0}

# ---- judging on made-up edges --------------------------------------------------

test clock-2.1 {correct edges pass at both t_no} -body {
    lassign [judged 0.5e-6 {*}[ideal 0.5e-6]] figures1 faults1
    lassign [judged 1.5e-6 {*}[ideal 1.5e-6]] figures2 faults2
    list $faults1 [dict get $figures1 t_rise_after_ns] [dict get $figures1 phi_high_us] \
        $faults2 [dict get $figures2 t_fall_before_ns] [dict get $figures2 overlap]
} -result {{} 500.000 25.000000 {} 1500.000 0}

test clock-2.2 {phid rise just past the tolerance fails on each side, just inside passes} -body {
    lassign [ideal 0.5e-6] phi phid
    set results {}
    foreach delta {5.1e-9 4.9e-9 -5.1e-9 -4.9e-9} {
        lassign [judged 0.5e-6 $phi [shift $phid 2 $delta]] figures faults
        lappend results [dict get $figures t_rise_after_ns] [llength $faults]
    }
    set results
} -result {505.100 1 504.900 0 494.900 1 495.100 0}

test clock-2.3 {phid fall just past the tolerance fails on each side, just inside passes} -body {
    lassign [ideal 1.5e-6] phi phid
    set results {}
    foreach delta {-5.1e-9 -4.9e-9 5.1e-9 4.9e-9} {
        lassign [judged 1.5e-6 $phi [shift $phid 5 $delta]] figures faults
        lappend results [dict get $figures t_fall_before_ns] [llength $faults]
    }
    set results
} -result {1505.100 1 1504.900 0 1494.900 1 1495.100 0}

test clock-2.4 {phi pulse and period just past the tolerance fail, just inside pass} -body {
    lassign [ideal 0.5e-6] phi phid
    set results {}
    foreach delta {5.1e-9 4.9e-9} {
        # the phi fall and the phid rise after it move together
        lassign [judged 0.5e-6 [shift $phi 2 $delta] [shift $phid 2 $delta]] figures faults
        lappend results [dict get $figures phi_high_us] \
            [regexp {phi is high for 25.005100 us} $faults] [llength $faults]
    }
    foreach delta {5.1e-9 4.9e-9} {
        lassign [judged 0.5e-6 [stretch $phi 40e-6 $delta] [stretch $phid 40e-6 $delta]] figures faults
        lappend results [dict get $figures period_us] [dict get $figures phi_high_us] [llength $faults]
    }
    set results
} -result {25.005100 1 2 25.004900 0 0 50.005100 25.000000 1 50.004900 25.000000 0}

test clock-2.5 {the worst delay is reported in either order} -body {
    lassign [ideal 0.5e-6] phi phid
    set results {}
    foreach {first last} {2e-9 4e-9 4e-9 2e-9 -3e-9 2e-9 2e-9 -3e-9} {
        lassign [judged 0.5e-6 $phi [shift [shift $phid 0 $first] 6 $last]] figures
        lappend results [dict get $figures t_rise_after_ns]
        lassign [judged 0.5e-6 $phi [shift [shift $phid 1 $first] 7 $last]] figures
        lappend results [dict get $figures t_fall_before_ns]
    }
    set results
} -result {504.000 496.000 504.000 496.000 497.000 503.000 497.000 503.000}

test clock-2.6 {the worst phi pulse and period are reported in either order} -body {
    lassign [ideal 0.5e-6] phi phid
    set results {}
    foreach {first last} {2e-9 -3e-9 -3e-9 2e-9} {
        set moved_phi [shift [shift $phi 2 $first] 4 $last]
        set moved_phid [shift [shift $phid 2 $first] 4 $last]
        lassign [judged 0.5e-6 $moved_phi $moved_phid] figures
        lappend results [dict get $figures phi_high_us]
    }
    foreach {first last} {2e-9 3e-9 3e-9 2e-9} {
        set moved_phi [stretch [stretch $phi 40e-6 $first] 140e-6 $last]
        set moved_phid [stretch [stretch $phid 40e-6 $first] 140e-6 $last]
        lassign [judged 0.5e-6 $moved_phi $moved_phid] figures
        lappend results [dict get $figures period_us]
    }
    set results
} -result {24.997000 24.997000 50.003000 50.003000}

test clock-2.7 {swapped phases fail} -body {
    lassign [ideal 0.5e-6] phi phid
    lassign [judged 0.5e-6 $phid $phi] figures faults
    list [dict get $figures phi_high_us] [regexp {phi is low at t = 0} $faults] [expr {[llength $faults] > 0}]
} -result {24.000000 1 1}

test clock-2.8 {overlapping phases fail} -body {
    lassign [ideal 0.5e-6] phi phid
    # phid rises 0.5 us before phi falls in the second period
    lassign [judged 0.5e-6 $phi [shift $phid 2 -1e-6]] figures faults
    list [dict get $figures overlap] [dict get $figures t_rise_after_ns] \
        [regexp {both high from 74.500000 us} $faults]
} -result {1 -500.000 1}

test clock-2.9 {too few pulses, missing phid pulses or disordered edges fail} -body {
    lassign [ideal 0.5e-6] phi phid
    lassign [judged 0.5e-6 [lrange $phi 0 4] [lrange $phid 0 4]] figures1 faults1
    lassign [judged 0.5e-6 $phi [lrange $phid 0 5]] figures2 faults2
    lassign [judged 0.5e-6 $phi [lreplace $phid 2 3]] figures3 faults3
    lassign [judged 0.5e-6 [lreplace $phi 1 1] $phid] figures4 faults4
    lassign [judged 0.5e-6 $phi [lreverse $phid]] figures5 faults5
    lassign [judged 0.5e-6 {} $phid] figures6 faults6
    list [regexp {2 whole pulses, fewer than 3} $faults1] [regexp {phid has 3 rises} $faults2] \
        [regexp {phid has 3 rises} $faults3] [regexp {two falls in a row} $faults4] \
        [regexp {not in time order} $faults5] [regexp {phi has no edges} $faults6]
} -result {1 1 1 1 1 1}

# ---- planted bugs on the real deck ---------------------------------------------

test clock-3.1 {deck with swapped phases fails the check} -body {
    lassign [check -t_no 0.5e-6 -deck [planted swapped]] code figures output
    list $code [regexp {phases wrong} $output] [regexp {phi is low at t = 0} $output]
} -result {1 1 1}

test clock-3.2 {deck with overlapping phases fails the check} -body {
    lassign [check -t_no 0.5e-6 -deck [planted overlap]] code figures output
    list $code [regexp {phases wrong} $output] [expr {[dict get $figures overlap] > 0}]
} -result {1 1 1}

# ---- missing or garbled inputs -------------------------------------------------

test clock-4.1 {missing deck fails the check} -body {
    lassign [check -t_no 0.5e-6 -deck [file join [makeDirectory nodeck] nonoverlap.sp]] code figures output
    list $code [regexp {deck .* is missing} $output] [dict size $figures]
} -result {1 1 0}

test clock-4.2 {unparsed line in the ngspice data fails the reading} -body {
    set path [makeFile " 0.0  1.8  0.0\n 1.0e-6  oops  0.0\n" garbled.dat]
    list [catch {phases::crossings $path} message] [regexp {unparsed line} $message]
} -result {1 1}

test clock-4.3 {short ngspice data fails the reading} -body {
    set path [makeFile " 0.0  1.8  0.0\n" short.dat]
    list [catch {phases::crossings $path} message] [regexp {holds 1 rows} $message]
} -result {1 1}

test clock-4.4 {deck that ngspice cannot run fails the check} -body {
    set deck [makeFile ".subckt gh_nonoverlap phi phid params: t_no=0.5u\naclock 0 clk none\n.ends\n" broken.sp]
    lassign [check -t_no 0.5e-6 -deck $deck] code figures output
    list $code [regexp {ngspice failed} $output] [dict size $figures]
} -result {1 1 0}

test clock-4.5 {missing ngspice fails the check} -body {
    set code [catch {exec env PATH=[makeDirectory nopath] [info nameofexecutable] $::check -t_no 0.5e-6 2>@1} output]
    list $code [regexp {ngspice is not on the PATH} $output]
} -result {1 1}

test clock-4.6 {crossings are read between rows} -body {
    set path [makeFile " 0.0  1.8  0.0\n 1.0e-6  0.0  0.0\n 2.0e-6  0.0  0.45\n 3.0e-6  0.0  1.35\n" ramps.dat]
    lmap edges [phases::crossings $path] {
        lmap edge $edges {list [lindex $edge 0] [format %.4f [expr {[lindex $edge 1] * 1e6}]]}
    }
} -result {{{fall 0.5000}} {{rise 2.5000}}}

# ---- command line --------------------------------------------------------------

test clock-5.1 {missing, garbled, unknown or valueless options are refused} -body {
    lassign [check] code1 figures1 output1
    lassign [check -t_no half] code2 figures2 output2
    lassign [check -t_no 0.5e-6 -dek x] code3 figures3 output3
    lassign [check -t_no] code4 figures4 output4
    list $code1 [regexp {option '-t_no' is missing} $output1] [regexp {usage:} $output1] \
        $code2 [regexp {is not a number} $output2] $code3 [regexp {unknown option '-dek'} $output3] \
        $code4 [regexp {has no value} $output4]
} -result {1 1 1 1 1 1 1 1 1}

test clock-5.2 {t_no outside the clock's range is refused} -body {
    lassign [check -t_no 0] code1 figures1 output1
    lassign [check -t_no 12.5e-6] code2 figures2 output2
    list $code1 $code2 [regexp {must lie between 1e-9 and 12.5e-6 s} $output2] [dict size $figures2]
} -result {1 1 1 0}

cleanupTests
