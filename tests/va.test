# ------------------------------------------------------------------------------
# va.test                     the Verilog-A model against the extracted block
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root va run.tcl]
source [file join $::root benches fft.tcl]


# Defaults of the .va as a dict of name and value
proc va_defaults {} {
    set defaults [dict create]
    foreach line [split [read_file [file join $::root va gh_th_diff.va]] \n] {
        if {[regexp {^\s*parameter real (\w+)\s*=\s*(\S+)\s+from} $line -> name value]} {
            dict set defaults $name $value
        }
    }
    return $defaults
}

# One header a corner, and each deck run once on the block and once on the model
proc header {corner} {
    if {![info exists ::headers($corner)]} {
        set ::headers($corner) [bench::header $corner [makeDirectory va_header_$corner]]
    }
    return $::headers($corner)
}

proc figures {corner deck cell {parameters {}}} {
    set key [list $corner $deck $cell $parameters]
    if {![info exists ::runs($key)]} {
        set header [header $corner]
        set target [expr {$cell eq "model" ? "model" : [lindex $header 1]}]
        if {$cell eq "model" && $corner ne "tt_27"} {
            dict set parameters card [va::card [va::parameters $corner]]
        }
        set folder [makeDirectory va_[string map {. _} $deck]_${cell}_${corner}_[llength [array names ::runs]]]
        set folder [lindex [va::run $deck $folder $header $target $parameters] 0]
        set result [bench::figures $folder]
        if {[file exists [file join $folder fft_clean.txt]]} {
            dict set result sfdr_db [dict get [fft::figures [fft::read_samples [file join $folder fft_clean.txt]] \
                [dict get $parameters fin_bin]] sfdr_db]
        }
        set ::runs($key) $result
        puts "$corner $deck $cell $parameters: $result"
    }
    return $::runs($key)
}

proc pair {corner deck name {parameters {}}} {
    list [dict get [figures $corner $deck block $parameters] $name] [dict get [figures $corner $deck model $parameters] $name]
}

proc within {pair limit {kind absolute}} {
    lassign $pair block model
    set gap [expr {$kind eq "relative" ? abs($model / $block - 1) : abs($model - $block)}]
    return [expr {$gap <= $limit ? "within" : [format "off by %.4g" $gap]}]
}

# ---- parameters ----------------------------------------------------------------

test va-1.1 {the defaults of the .va are the parameters of tt_27 in the digits of the card} -body {
    set defaults [va_defaults]
    set wanted [va::parameters tt_27]
    set off {}
    dict for {name format} $va::order {
        if {[format $format [dict get $wanted $name]] != [dict get $defaults $name]} {
            lappend off $name
        }
    }
    set off
} -result {}

test va-1.2 {at ff_hot the pedestal fit lies within 10 uV of the study's point at 0 V and falls with the input} -body {
    lassign [va::pedestal_points ff_hot [file join $::root doc plots pedestal_points.dat]] edge points
    set parameters [va::parameters ff_hot]
    list [format %.2f [expr {$edge * 1e9}]] [expr {abs([dict get $parameters ped0] - [dict get $points 0.00]) < 10e-6}] \
        [expr {[dict get $parameters ped1] < 0}]
} -result {169.16 1 1}

test va-1.3 {a corner without figures, garbled points or no extraction fails} -body {
    set garbled [makeFile "# gh_th_diff tt_27 edge_ns 164.81\n-0.40 0.3966 x\n" garbled.dat]
    list [catch {va::parameters tt_cold} one] [string match "*no figures*" $one] \
        [catch {va::pedestal_points tt_27 $garbled} two] [string match "*wanted 'input model ngspice'*" $two] \
        [catch {va::parameters tt_27 "" [file join [temporaryDirectory] none.spice]} three] \
        [string match "*make coupling-check*" $three]
} -result {1 1 1 1 1 1}

# 1.5 k T / q at 27 C is 38.80 mV
test va-1.4 {vshift gives the card's conductance of both fingers at 0.8 V by hand, nvt 1.5 kT/q} -body {
    set parameters [va::parameters tt_27]
    set device [card::device nfet_01v8 0.5e-6 0.15e-6 tt 27]
    set wanted [expr {2 * [card::conductance $device 1.0 0.8]}]
    set overdrive [expr {1.8 - 0.8 - [terms::vth 0.8 [dict get $parameters vth0] [dict get $parameters k1] \
        [dict get $parameters k2] [dict get $parameters phif]] + [dict get $parameters vshift]}]
    set nvt [dict get $parameters nvt]
    set g [expr {[dict get $parameters beta] * $nvt * log(1 + exp($overdrive / $nvt))}]
    list [expr {abs($g / $wanted - 1) < 1e-6}] [format %.2f [expr {$nvt * 1e3}]]
} -result {1 38.80}

# ---- runs ----------------------------------------------------------------------

test va-2.1 {a missing .osdi stops the run with a message that names make va} -body {
    set saved $va::osdi
    set va::osdi [file join [temporaryDirectory] none.osdi]
    try {
        list [catch {va::run noise.sp [makeDirectory va_missing] [header tt_27] model} message] \
            [string match "*missing: run make va*" $message]
    } finally {
        set va::osdi $saved
    }
} -result {1 1}

test va-2.2 {a parameter out of its range stops the run with a message that names it} -body {
    set card "[va::card [va::parameters tt_27]]\n+ tedge = -1e-9"
    list [catch {va::run noise.sp [makeDirectory va_range] [header tt_27] model [list card $card]} message] \
        [string match "*parameter tedge lies outside its range*" $message]
} -result {1 1}

test va-2.3 {a deck parameter the deck does not hold fails} -body {
    list [catch {bench::body noise.sp {colour red}} message] [string match "*no parameter colour*" $message]
} -result {1 1}

# sqrt(2 k T / chold) at 27 C on 1.0271 pF is 89.80 uV, all of it from the
# two switches' channel noise in track
test va-2.4 {the model's noise from .noise is differential kT/C on chold by hand} -body {
    set noise [dict get [figures tt_27 noise.sp model] noise_uv]
    expr {abs($noise / (sqrt(2 * 1.380649e-23 * 300.15 / 1.0271e-12) * 1e6) - 1) < 0.01}
} -result 1

# ---- the model against the block at tt_27 ----------------------------------------

test va-3.1 {pedestal at -0.4, 0 and +0.4 V within 0.1 mV of the block} -body {
    lmap name {ped_neg_mv ped_zero_mv ped_pos_mv} {within [pair tt_27 pedestal.sp $name] 0.1}
} -result {within within within}

test va-3.2 {SFDR without noise at fin_bin 13 within 3 dB of the block} -body {
    within [pair tt_27 fft.sp sfdr_db {noise_on 0 fin_bin 13}] 3
} -result within

test va-3.3 {SFDR without noise at fin_bin 61 within 3 dB of the block} -body {
    within [pair tt_27 fft.sp sfdr_db {noise_on 0 fin_bin 61}] 3
} -result within

test va-3.4 {droop on the stepped bench within 20 % of the block} -body {
    within [pair tt_27 droop.sp droop_mv] 0.2 relative
} -result within

test va-3.5 {droop with the input still within 0.1 uV of the block} -body {
    within [pair tt_27 droop.sp droop_mv {step 0}] 1e-4
} -result within

test va-3.6 {noise from .noise within 10 % of the block} -body {
    within [pair tt_27 noise.sp noise_uv] 0.1 relative
} -result within

test va-3.7 {supply current within 10 % of the block} -body {
    within [pair tt_27 supply.sp idd_ua] 0.1 relative
} -result within

# ---- ff_hot ------------------------------------------------------------------------

test va-4.1 {ff_hot: pedestal at -0.4, 0 and +0.4 V within 0.1 mV of the block} -body {
    lmap name {ped_neg_mv ped_zero_mv ped_pos_mv} {within [pair ff_hot pedestal.sp $name] 0.1}
} -result {within within within}

test va-4.2 {ff_hot: droop on the stepped bench within 20 % of the block} -body {
    within [pair ff_hot droop.sp droop_mv] 0.2 relative
} -result within

test va-4.3 {ff_hot: droop with the input still within 0.1 uV of the block} -body {
    within [pair ff_hot droop.sp droop_mv {step 0}] 1e-4
} -result within

cleanupTests
