# ------------------------------------------------------------------------------
# compare.tcl                 a harmonic of ngspice against the model's
# ------------------------------------------------------------------------------

# The rules that studies/model_agreement.tcl and studies/tau_point.tcl share
# (grainhold Distortion Model, Section 6): a figure agrees within a factor of
# 2, and a harmonic that lies below its record's floor is undecided, never a
# pass. The floor is the record's largest bin other than DC, the fundamental
# and harmonics 2 to 5, where they fold.

namespace eval compare {
    variable factor    2.0
    variable harmonics {2 3 4 5}
}

# HD2, HD3 and the floor of a 128-point record, each in dB to the fundamental,
# and the floor's bin
proc compare::spectrum {values fin_bin} {
    variable harmonics
    set fin_bin [fft::check_bin $fin_bin]
    set powers [fft::powers $values]
    set fundamental [lindex $powers $fin_bin]
    if {$fundamental <= 0} {
        error "the record has no fundamental at bin $fin_bin"
    }
    set skip [list 0 $fin_bin]
    foreach order $harmonics {
        lappend skip [fft::alias $fin_bin $order]
    }
    set floor 0.0
    set floor_bin -1
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin ni $skip && [lindex $powers $bin] > $floor} {
            set floor [lindex $powers $bin]
            set floor_bin $bin
        }
    }
    set result [dict create floor_bin $floor_bin \
        floor_db [fft::decibels $floor $fundamental "every bin but DC, the fundamental and harmonics 2 to 5"]]
    foreach order {2 3} {
        set bin [fft::alias $fin_bin $order]
        dict set result hd${order}_db [fft::decibels [lindex $powers $bin] $fundamental "harmonic $order at bin $bin"]
    }
    return $result
}

proc compare::finite {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what '$value' is not a finite number"
    }
    return $value
}

# agree, miss or undecided for one harmonic, every figure in dB
proc compare::harmonic {model ngspice floor} {
    variable factor
    foreach {name value} [list model $model ngspice $ngspice floor $floor] {
        finite "the $name figure" $value
    }
    if {$ngspice < $floor} {
        return undecided
    }
    return [expr {abs($ngspice - $model) <= 20 * log10($factor) ? "agree" : "miss"}]
}

# agree or miss for a ratio of ngspice to the model; a wrong sign never agrees
proc compare::ratio {ratio} {
    variable factor
    finite ratio $ratio
    return [expr {$ratio >= 1.0 / $factor && $ratio <= $factor ? "agree" : "miss"}]
}

# Least-squares slope of Y against X
proc compare::slope {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a slope needs two or more points with one value each, not [llength $xs] and [llength $ys]"
    }
    foreach x $xs y $ys {
        finite abscissa $x
        finite ordinate $y
    }
    set n [llength $xs]
    set xmean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set product 0.0
    set square 0.0
    foreach x $xs y $ys {
        set product [expr {$product + ($x - $xmean) * ($y - $ymean)}]
        set square [expr {$square + ($x - $xmean) ** 2}]
    }
    if {$square == 0} {
        error "a slope needs two or more distinct inputs"
    }
    return [expr {$product / $square}]
}
