# ------------------------------------------------------------------------------
# spectrum.test               the fft and noise benches of gh_th_diff
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root benches th_diff.tcl]

set ::boltzmann 1.380649e-23
set ::work [file join $::root build tests spectrum]
file mkdir $::work

# Figures of one bench at one corner, as signoff sim prints them
proc bench_figures {bench corner args} {
    in_root {
        set output [exec signoff sim signoff/grainhold.toml $bench --corner $corner {*}$args 2>@1]
    }
    return [clkdrv::figures $output $bench]
}

# The fft deck behind the models and extracted netlist of the noise bench
proc fft_run {name corner parameters} {
    return [deck_run noise $corner fft.sp [file join $::work $name] $parameters]
}

# Values of a samples file written by the fft deck
proc sample_values {path count} {
    set values {}
    foreach line [split [string trim [read_file $path]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "garbled sample line '$line' in $path"
        }
        lappend values [lindex $line 1]
    }
    if {[llength $values] != $count} {
        error "$path holds [llength $values] samples, not $count"
    }
    return $values
}

proc rms_about_mean {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# ---- noise bench ---------------------------------------------------------------

# The kit's nfet_01v8 reads below kT/C in .noise (design review DR8: 84.9 uV
# against 91 uV), so noise_uv is expected a few per cent under ktc_uv.
test spectrum-1.1 {noise at tt_27: .noise reads between 3 % and 12 % below the hold nodes' kT/C} -body {
    set figures [bench_figures noise tt_27]
    set noise [clkdrv::figure $figures tt_27 noise_uv]
    set ktc [clkdrv::figure $figures tt_27 ktc_uv]
    puts [format "noise at tt_27: noise_uv %.2f  ktc_uv %.2f  gap %.1f %%" $noise $ktc \
        [expr {(1 - $noise / $ktc) * 100}]]
    expr {$noise < 0.97 * $ktc && $noise > 0.88 * $ktc}
} -result 1

# The AC reading of each hold node against the MiM pair's nominal capacitance
# plus the extracted wiring of the node; the devices on the node add about
# 2.5 fF more, so the two agree within 1 %.
test spectrum-1.2 {noise at tt_27: the hold-node capacitance agrees with the MiM and wiring by hand within 1 %} -body {
    set figures [bench_figures noise tt_27]
    in_root {
        exec signoff extract signoff/grainhold.toml gh_th_diff 2>@1
    }
    set netlist [file join $::root build extracted gh_th_diff.spice]
    set caps [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
    set mim [th_diff::mim_capacitance [file join $::root cells gh_mimpair.spice] $caps]
    set result {}
    foreach node {outp outn} {
        set hand [expr {$mim + [clkdrv::net_capacitance $netlist $node]}]
        set bench [expr {[clkdrv::figure $figures tt_27 c_${node}_pf] * 1e-12}]
        puts [format "%s: bench %.4f pF  hand %.4f pF" $node [expr {$bench * 1e12}] [expr {$hand * 1e12}]]
        lappend result [expr {abs($bench / $hand - 1) < 0.01}]
    }
    set ktc [expr {sqrt($::boltzmann * 300.15 * (1 / ([clkdrv::figure $figures tt_27 c_outp_pf] * 1e-12)
        + 1 / ([clkdrv::figure $figures tt_27 c_outn_pf] * 1e-12))) * 1e6}]
    lappend result [expr {abs($ktc / [clkdrv::figure $figures tt_27 ktc_uv] - 1) < 1e-4}]
} -result {1 1 1}

# ---- noise sizing of the fft bench ---------------------------------------------

# Design review DR8: 400 periods of a DC input with the trnoise sources alone
# at ff_hot. The held differential samples must spread as the hold nodes' kT/C,
# within 10 %; with 400 samples the estimate itself scatters by about 3.5 %.
test spectrum-2.1 {trnoise at ff_hot: 400 held samples of a DC input spread as sqrt(2 kT / C) within 10 %} -body {
    set folder [fft_run dr8 ff_hot {swing 0 periods 400}]
    set log [read_file [file join $folder run.log]]
    if {![regexp -line {^fft_ktc_uv\s*=\s*(\S+)} $log -> ktc]} {
        error "the fft run printed no fft_ktc_uv"
    }
    set held [rms_about_mean [sample_values [file join $folder fft_samples.txt] 400]]
    puts [format "ff_hot, 400 periods: held rms %.2f uV  kT/C %.2f uV  ratio %.3f" \
        [expr {$held * 1e6}] $ktc [expr {$held * 1e6 / $ktc}]]
    expr {abs($held * 1e6 / $ktc - 1) < 0.10}
} -result 1

# ---- time step -----------------------------------------------------------------

source [file join $::root benches fft.tcl]

# Largest bin other than DC, the fundamental and its second and third
# harmonics, in dB against the fundamental
proc largest_other {values fin_bin} {
    set powers [fft::powers $values]
    set skip [list 0 $fin_bin [fft::alias $fin_bin 2] [fft::alias $fin_bin 3]]
    set largest 0.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin ni $skip} {
            set largest [expr {max($largest, [lindex $powers $bin])}]
        }
    }
    return [expr {10 * log10($largest / [lindex $powers $fin_bin])}]
}

# The reference record was made by the fft deck at tt_27 with fin_bin = 61,
# noise_on = 0 and tmax = 2n, without breakpoints and with its reltol of 1e-4,
# on the extracted gh_th_diff with the reordered driver stage (598 s,
# 2026-12-25). The deck's own step must read sfdr_db, and hd2_db and
# hd3_db wherever they stand above the reference's largest other bin, within
# 1 dB of it.
test spectrum-3.1 {time step: the fft deck's step reads SFDR and the harmonics above the floor within 1 dB of a 2 ns step} -body {
    set reference [sample_values [file join $::root tests cases fft step_reference_tt_27_bin61.txt] 128]
    set start [clock milliseconds]
    set folder [fft_run step tt_27 {noise_on 0 fin_bin 61}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set record [sample_values [file join $folder fft_clean.txt] 128]
    set floor [largest_other $reference 61]
    set want [fft::figures $reference 61]
    set have [fft::figures $record 61]
    set compared {}
    set misses {}
    foreach name {sfdr_db hd2_db hd3_db} {
        if {$name ne "sfdr_db" && [dict get $want $name] <= $floor} {
            continue
        }
        lappend compared $name
        set gap [expr {[dict get $have $name] - [dict get $want $name]}]
        puts [format "%-8s step %8.2f  2 ns %8.2f  gap %+.2f dB" $name [dict get $have $name] [dict get $want $name] $gap]
        if {abs($gap) > 1.0} {
            lappend misses $name
        }
    }
    puts [format "largest other bin of the 2 ns run %.2f dBc; run with signoff's noise run %.1f s" $floor $seconds]
    list $compared $misses
} -result {{sfdr_db hd3_db} {}}

# ---- breakpoints ---------------------------------------------------------------

source [file join $::root benches breakpoints.tcl]

test spectrum-4.1 {a window of 10 ns at a 2 ns step has six corners, and a step that does not divide it ends at its end} -body {
    lmap times [list [breakpoints::corners 2e-9 {25e-6 25.01e-6}] [breakpoints::corners 4e-9 {25e-6 25.01e-6}]] {
        lmap time $times {format %.6g $time}
    }
} -result {{2.5e-05 2.5002e-05 2.5004e-05 2.5006e-05 2.5008e-05 2.501e-05} {2.5e-05 2.5004e-05 2.5008e-05 2.501e-05}}

test spectrum-4.2 {a garbled or zero step, an odd window list, overlapping windows and a window outside the period fail} -body {
    list [catch {breakpoints::corners fine {25e-6 25.1e-6}}] [catch {breakpoints::corners 0 {25e-6 25.1e-6}}] \
        [catch {breakpoints::corners 2e-9 {25e-6}}] [catch {breakpoints::corners 2e-9 {25e-6 25.2e-6 25.1e-6 25.3e-6}}] \
        [catch {breakpoints::corners 2e-9 {25.1e-6 25e-6}}] [catch {breakpoints::corners 2e-9 {49.9e-6 50.1e-6}}] \
        [catch {breakpoints::corners 2e-9 {}}]
} -result {1 1 1 1 1 1 1}

test spectrum-4.3 {the committed breakpoint include is what its generator writes for the command in its first line} -body {
    set text [read_file [file join $::root benches fft_breakpoints.sp]]
    if {![regexp {^\* generated by benches/breakpoints.tcl -step (\S+) -windows \{([^\}]*)\}} $text -> step windows]} {
        error "the include names no generator command"
    }
    expr {[breakpoints::deck $step $windows] eq $text}
} -result 1

test spectrum-4.4 {the generator command refuses a missing option and writes nothing} -body {
    set out [file join $::work none.sp]
    file delete $out
    set code [catch {exec [info nameofexecutable] [file join $::root benches breakpoints.tcl] -step 2e-9 -out $out 2>@1} message]
    list $code [file exists $out] [string match *usage:* $message]
} -result {1 0 1}

cleanupTests
