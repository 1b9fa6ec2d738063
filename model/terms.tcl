# ------------------------------------------------------------------------------
# terms.tcl                   distortion terms of the nMOS sampler
# ------------------------------------------------------------------------------

namespace eval terms {
    variable pi [expr {acos(-1)}]

    # phase grid of the harmonic projections and points of the polynomial fits
    variable grid       512
    variable fit_points 41
    variable iterations 60

    # range each parameter must lie in
    variable ranges {
        vdd    positive      vcm    any           w      positive      l      positive
        cox    positive      u0     positive      vth0   any           k1     nonnegative
        k2     any           phi_f  positive      cgso   nonnegative   c_load positive
        wd     nonnegative   ld     nonnegative   edge   positive
        cj     nonnegative   mj     grading       pb     positive
        cjsw   nonnegative   mjsw   grading       pbsw   positive
        cjswg  nonnegative   mjswg  grading       pbswg  positive
        as     nonnegative   ps     nonnegative   das    nonnegative   dps    nonnegative
        cwg    nonnegative   cwd    nonnegative
    }

    variable threshold_keys {vth0 k1 k2 phi_f}
    variable pedestal_keys  {vdd w l cox u0 vth0 k1 k2 phi_f cgso c_load wd ld edge}
    variable sampling_keys  {vdd vcm vth0 k1 k2 phi_f edge}
    variable tau_keys {
        vdd vcm w l cox u0 vth0 k1 k2 phi_f cgso c_load wd
        cj mj pb cjsw mjsw pbsw cjswg mjswg pbswg as ps
    }
}

# ---- parameters ----------------------------------------------------------------

# Values of KEYS in order, each present, numeric and in range
proc terms::values {caller parameters keys} {
    variable ranges
    if {[catch {dict size $parameters}]} {
        error "$caller: the parameters are not a dictionary"
    }
    set result {}
    foreach key $keys {
        if {![dict exists $parameters $key]} {
            error "$caller: parameter '$key' is missing"
        }
        set value [dict get $parameters $key]
        if {![finite $value]} {
            error "$caller: parameter '$key' = '$value' is not a finite number"
        }
        switch -- [dict get $ranges $key] {
            positive {
                if {$value <= 0} {
                    error "$caller: parameter '$key' = $value must be > 0"
                }
            }
            nonnegative {
                if {$value < 0} {
                    error "$caller: parameter '$key' = $value must be >= 0"
                }
            }
            grading {
                if {$value < 0 || $value >= 1} {
                    error "$caller: parameter '$key' = $value must lie in \[0, 1)"
                }
            }
        }
        lappend result $value
    }
    return $result
}

proc terms::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}]
}

proc terms::number {caller name value {range positive}} {
    if {![finite $value]} {
        error "$caller: $name = '$value' is not a finite number"
    }
    if {$range eq "positive" && $value <= 0} {
        error "$caller: $name = $value must be > 0"
    }
    return $value
}

# ---- device --------------------------------------------------------------------

# Threshold at source voltage V, Eq. 4.3 of the sample-and-hold thesis
proc terms::threshold {v parameters} {
    variable threshold_keys
    lassign [values terms::threshold $parameters $threshold_keys] vth0 k1 k2 phi_f
    number terms::threshold input $v any
    return [vth $v $vth0 $k1 $k2 $phi_f]
}

proc terms::vth {v vth0 k1 k2 phi_f} {
    set surface [expr {2 * $phi_f + $v}]
    if {$surface <= 0} {
        error "2 phi_f + v = $surface V at v = $v V: the body-effect root is undefined"
    }
    return [expr {$vth0 + $k1 * (sqrt($surface) - sqrt(2 * $phi_f)) + $k2 * $v}]
}

# Slope and second-order coefficient of Vth around V
proc terms::vth_slope {v k1 k2 phi_f} {
    set surface [expr {2 * $phi_f + $v}]
    set s1 [expr {$k1 / (2 * sqrt($surface)) + $k2}]
    set s2 [expr {-$k1 / (8 * $surface * sqrt($surface))}]
    return [list $s1 $s2]
}

# Refuse an input range over which the switch cuts off
proc terms::conducts {caller low high vdd vth0 k1 k2 phi_f} {
    variable fit_points
    for {set n 0} {$n < $fit_points} {incr n} {
        set v [expr {$low + ($high - $low) * $n / ($fit_points - 1.0)}]
        if {2 * $phi_f + $v <= 0} {
            error "$caller: 2 phi_f + v = [expr {2 * $phi_f + $v}] V at v = $v V: the body-effect root is undefined"
        }
        set overdrive [expr {$vdd - $v - [vth $v $vth0 $k1 $k2 $phi_f]}]
        if {$overdrive <= 0} {
            error "$caller: the switch cuts off at v = [format %.4g $v] V\
                (vdd - v - Vth = [format %.4g $overdrive] V)"
        }
    }
}

# Channel conductance at input V, Eq. 4.64
proc terms::conductance {v parameters} {
    lassign [values terms::conductance $parameters {vdd w l cox u0 vth0 k1 k2 phi_f}] \
        vdd w l cox u0 vth0 k1 k2 phi_f
    number terms::conductance input $v any
    return [expr {$u0 * $cox * $w / $l * ($vdd - $v - [vth $v $vth0 $k1 $k2 $phi_f])}]
}

# Hold-node capacitance at input V, after Eq. 4.63 with the card's junction form
proc terms::capacitance {v parameters} {
    variable tau_keys
    lassign [values terms::capacitance $parameters $tau_keys] \
        vdd vcm w l cox u0 vth0 k1 k2 phi_f cgso c_load wd \
        cj mj pb cjsw mjsw pbsw cjswg mjswg pbswg as ps
    number terms::capacitance input $v any
    if {$ps < $w} {
        error "terms::capacitance: perimeter ps = $ps m is shorter than the gate edge w = $w m"
    }
    set junction [junction $v $cj $mj $pb $cjsw $mjsw $pbsw $cjswg $mjswg $pbswg $as [expr {$ps - $w}] $w]

    set half [expr {0.5 * $w * $l * $cox}]
    set body [expr {$k2 + $k1 / (2 * sqrt(2 * $phi_f + $v))}]
    set total [expr {$c_load + $half + $w * $cgso + $body * $half + $junction}]

    # the dummy sits off during track, so only its overlaps and junctions load the node
    if {$wd > 0} {
        lassign [values terms::capacitance $parameters {das dps}] das dps
        if {$dps < $wd} {
            error "terms::capacitance: perimeter dps = $dps m is shorter than the gate edge wd = $wd m"
        }
        set dummy [junction $v $cj $mj $pb $cjsw $mjsw $pbsw $cjswg $mjswg $pbswg $das [expr {$dps - $wd}] $wd]
        set total [expr {$total + 2 * $wd * $cgso + 2 * $dummy}]
    }
    return $total
}

proc terms::junction {v cj mj pb cjsw mjsw pbsw cjswg mjswg pbswg area side gate} {
    foreach potential [list $pb $pbsw $pbswg] {
        if {1 + $v / $potential <= 0} {
            error "junction forward-biased beyond its built-in potential at v = $v V"
        }
    }
    return [expr {$cj * $area / pow(1 + $v / $pb, $mj) \
        + $cjsw * $side / pow(1 + $v / $pbsw, $mjsw) \
        + $cjswg * $gate / pow(1 + $v / $pbswg, $mjswg)}]
}

# ---- harmonics -----------------------------------------------------------------

# Fourier coefficients {s c} of harmonics 1 to 3 of one period sampled on the grid
proc terms::project {samples} {
    variable pi
    set count [llength $samples]
    set result {}
    foreach k {1 2 3} {
        set s 0.0
        set c 0.0
        set n 0
        foreach value $samples {
            set angle [expr {2 * $pi * $k * $n / $count}]
            set s [expr {$s + $value * sin($angle)}]
            set c [expr {$c + $value * cos($angle)}]
            incr n
        }
        lappend result [list [expr {2 * $s / $count}] [expr {2 * $c / $count}]]
    }
    return $result
}

# Harmonics 2 and 3 relative to the fundamental, rotated to its phase
proc terms::relative {coefficients} {
    lassign [lindex $coefficients 0] s1 c1
    set magnitude [expr {hypot($s1, $c1)}]
    if {$magnitude == 0} {
        error "the output has no fundamental"
    }
    set phase [expr {atan2($c1, $s1)}]
    set result {}
    foreach k {2 3} {
        lassign [lindex $coefficients [expr {$k - 1}]] s c
        set turn [expr {$k * $phase}]
        lappend result [list [expr {($s * cos($turn) + $c * sin($turn)) / $magnitude}] \
            [expr {($c * cos($turn) - $s * sin($turn)) / $magnitude}]]
    }
    return $result
}

proc terms::magnitude {pair} {
    lassign $pair s c
    return [expr {hypot($s, $c)}]
}

# Keys h2 h3 hd2 hd3 and their _diff forms from two sampled outputs
proc terms::spectrum {single differential} {
    set result [dict create]
    foreach {suffix samples} [list "" $single _diff $differential] {
        lassign [relative [project $samples]] h2 h3
        dict set result h2$suffix  $h2
        dict set result h3$suffix  $h3
        dict set result hd2$suffix [magnitude $h2]
        dict set result hd3$suffix [magnitude $h3]
    }
    return $result
}

proc terms::phases {} {
    variable grid
    variable pi
    set result {}
    for {set n 0} {$n < $grid} {incr n} {
        lappend result [expr {2 * $pi * $n / $grid}]
    }
    return $result
}

# Least-squares polynomial of DEGREE through {x y} pairs, in x scaled by SPAN
proc terms::fit {points degree span} {
    set rows {}
    foreach {x y} $points {
        set t [expr {$x / $span}]
        set row [list $y]
        for {set i 0} {$i <= $degree} {incr i} {
            lappend row [expr {pow($t, $i)}]
        }
        lappend rows $row
    }
    set result {}
    set i 0
    foreach coefficient [least_squares $rows] {
        lappend result [expr {$coefficient / pow($span, $i)}]
        incr i
    }
    return $result
}

# Least-squares coefficients of rows {y b0 b1 ...}, y = sum of c_i b_i
proc terms::least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    if {$size < 1 || [llength $rows] < $size} {
        error "least-squares fit needs at least as many points as coefficients"
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach row $rows {
        set y [lindex $row 0]
        set basis [lrange $row 1 end]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + $y * [lindex $basis $i]}]
        }
    }

    # Gauss-Jordan elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "least-squares fit is singular"
        }
        set saved [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $saved
        set lead [lindex $matrix $column $column]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $result
}

proc terms::polynomial {coefficients x} {
    set sum 0.0
    set power 0
    foreach coefficient $coefficients {
        set sum [expr {$sum + $coefficient * pow($x, $power)}]
        incr power
    }
    return $sum
}

# ---- charge injection, thesis form ---------------------------------------------

# Eq. 4.7 to 4.9 exactly as printed, expanded around 0 V
proc terms::charge_thesis {amplitude parameters} {
    set amplitude [number terms::charge_thesis amplitude $amplitude]
    lassign [values terms::charge_thesis $parameters {w l cox c_load k1 phi_f}] w l cox c_load k1 phi_f

    set a     [expr {$w * $l * $cox / (2 * $c_load)}]
    set root  [expr {sqrt(2 * $phi_f)}]
    set ratio [expr {$amplitude / (2 * $phi_f)}]
    set hd2_v [expr {$a * $k1 * $root / 16 * $ratio ** 2}]
    set hd3_v [expr {$a * $k1 * $root / 64 * $ratio ** 3}]
    set hd2   [expr {$hd2_v / $amplitude}]
    set hd3   [expr {$hd3_v / $amplitude}]

    # Eq. 4.6 signs: +cos 2wt and -sin 3wt; the differential keeps only Eq. 4.9
    return [dict create \
        label      "thesis form" \
        a          $a \
        hd2_v      $hd2_v \
        hd3_v      $hd3_v \
        hd2        $hd2 \
        hd3        $hd3 \
        h2         [list 0.0 $hd2] \
        h3         [list [expr {-$hd3}] 0.0] \
        hd3_diff_v $hd3_v \
        hd2_diff   0.0 \
        hd3_diff   $hd3 \
        h2_diff    {0.0 0.0} \
        h3_diff    [list [expr {-$hd3}] 0.0]]
}

# ---- pedestal of the circuit as drawn ------------------------------------------

proc terms::pedestal {vin parameters} {
    variable pedestal_keys
    variable pi
    set vin [number terms::pedestal input $vin any]
    lassign [values terms::pedestal $parameters $pedestal_keys] \
        vdd w l cox u0 vth0 k1 k2 phi_f cgso c_load wd ld edge
    if {$wd > 0 && $ld <= 0} {
        error "terms::pedestal: parameter 'ld' = $ld must be > 0 when the dummy has width wd = $wd"
    }
    conducts terms::pedestal $vin $vin $vdd $vth0 $k1 $k2 $phi_f

    # wiring from the switch's and the dummy's gate nets onto the hold node,
    # where the extraction gives it; none in the schematic
    set wiring {}
    foreach key {cwg cwd} {
        lappend wiring [expr {[dict exists $parameters $key] \
            ? [lindex [values terms::pedestal $parameters $key] 0] : 0.0}]
    }
    lassign $wiring cwg cwd
    set vth [vth $vin $vth0 $k1 $k2 $phi_f]
    set overdrive [expr {$vdd - $vin - $vth}]
    set charge [expr {$w * $l * $cox * $overdrive}]

    # Share of the channel charge left on the hold node: the usual slow-edge
    # charge-partition result for a switch fed from a low-impedance source and
    # turned off by a gate ramp of slope U, f = sqrt(pi U C_L / (2 beta)) / (2 V_HT).
    # Most of the charge returns to the source while the channel still conducts;
    # once the share reaches one half the edge counts as fast and the charge
    # splits evenly.
    set slope [expr {$vdd / $edge}]
    set beta  [expr {$u0 * $cox * $w / $l}]
    set share [expr {0.5 * sqrt($pi / 2 * $slope * $c_load / $beta) / $overdrive}]
    if {$share >= 0.5} {
        set regime fast
        set share 0.5
        set swing $vdd
    } else {
        set regime slow
        set swing [expr {$vin + $vth}]
    }

    # slow edge: only the gate's fall below vin + Vth couples through the
    # overlap and the gate net's wiring
    set switch_channel [expr {-$share * $charge / $c_load}]
    set switch_overlap [expr {-($cgso * $w + $cwg) * $swing / $c_load}]

    # the dummy turns on after the switch is off and takes its channel from
    # the node; its gate net rises the full swing
    set dummy_channel [expr {$wd * $ld * $cox * $overdrive / $c_load}]
    set dummy_overlap [expr {(2 * $cgso * $wd + $cwd) * $vdd / $c_load}]

    return [dict create \
        vin            $vin \
        vth            $vth \
        switch_channel $switch_channel \
        switch_overlap $switch_overlap \
        dummy_channel  $dummy_channel \
        dummy_overlap  $dummy_overlap \
        total          [expr {$switch_channel + $switch_overlap + $dummy_channel + $dummy_overlap}] \
        fraction       $share \
        regime         $regime]
}

# Pedestal expanded around vcm, with the harmonics it adds to vin
proc terms::charge {amplitude parameters} {
    variable fit_points
    variable pedestal_keys
    set amplitude [number terms::charge amplitude $amplitude]
    lassign [values terms::charge $parameters [concat $pedestal_keys vcm]] \
        vdd w l cox u0 vth0 k1 k2 phi_f cgso c_load wd ld edge vcm
    conducts terms::charge [expr {$vcm - $amplitude}] [expr {$vcm + $amplitude}] $vdd $vth0 $k1 $k2 $phi_f

    # cubic in x = v - vcm, least squares over the whole input range
    set points {}
    set regimes {}
    for {set n 0} {$n < $fit_points} {incr n} {
        set x [expr {$amplitude * (2.0 * $n / ($fit_points - 1) - 1)}]
        set step [pedestal [expr {$vcm + $x}] $parameters]
        lappend points $x [dict get $step total]
        lappend regimes [dict get $step regime]
    }
    set regimes [lsort -unique $regimes]
    set regime [expr {[llength $regimes] == 1 ? [lindex $regimes 0] : "mixed"}]
    set coefficients [fit $points 3 $amplitude]

    # held output vin + p per side, vcm removed
    set single {}
    set differential {}
    foreach theta [phases] {
        set x [expr {$amplitude * sin($theta)}]
        set positive [expr {$x + [polynomial $coefficients $x]}]
        set negative [expr {-$x + [polynomial $coefficients [expr {-$x}]]}]
        lappend single $positive
        lappend differential [expr {$positive - $negative}]
    }

    set result [dict create label "circuit as drawn" regime $regime]
    foreach name {p0 p1 p2 p3} value $coefficients {
        dict set result $name $value
    }
    return [dict merge $result [spectrum $single $differential]]
}

# ---- sampling-time error -------------------------------------------------------

# Conditions of the opening-instant solve, shared by the term and its series
proc terms::sampling_conditions {caller amplitude omega parameters} {
    variable sampling_keys
    set amplitude [number $caller amplitude $amplitude]
    set omega [number $caller omega $omega]
    lassign [values $caller $parameters $sampling_keys] vdd vcm vth0 k1 k2 phi_f edge
    set low  [expr {$vcm - $amplitude}]
    set high [expr {$vcm + $amplitude}]
    conducts $caller $low $high $vdd $vth0 $k1 $k2 $phi_f

    # the gate must also fall below v + Vth, or the switch never opens
    foreach v [list $low $vcm $high] {
        if {$v + [vth $v $vth0 $k1 $k2 $phi_f] <= 0} {
            error "$caller: the switch never opens at v = $v V (v + Vth <= 0)"
        }
    }
    lassign [vth_slope $vcm $k1 $k2 $phi_f] s1 s2
    set crossing [expr {$vcm + [vth $vcm $vth0 $k1 $k2 $phi_f]}]

    # ramp in volts per radian of input phase, and the phase span of the ramp
    # around the nominal instant
    return [dict create amplitude $amplitude omega $omega vdd $vdd edge $edge s1 $s1 s2 $s2 \
        ramp  [expr {$vdd / ($omega * $edge)}] \
        early [expr {-$omega * $edge * ($vdd - $crossing) / $vdd}] \
        late  [expr {$omega * $edge * $crossing / $vdd}]]
}

# Phase shift u = w delta of one opening: -ramp u = (1 + s1) x + s2 x^2,
# x = amplitude sin(theta + u)
proc terms::opening {theta amplitude conditions} {
    variable iterations
    foreach name {ramp s1 s2 early late} {
        set $name [dict get $conditions $name]
    }
    set gain [expr {1 + $s1}]
    set x [expr {$amplitude * sin($theta)}]
    set u [expr {-($gain * $x + $s2 * $x * $x) / $ramp}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set x [expr {$amplitude * sin($theta + $u)}]
        set residual [expr {$ramp * $u + $gain * $x + $s2 * $x * $x}]
        set slope [expr {$ramp + ($gain + 2 * $s2 * $x) * $amplitude * cos($theta + $u)}]
        if {$slope <= 0} {
            error "the input slews faster than the gate ramp"
        }
        set step [expr {$residual / $slope}]
        set u [expr {$u - $step}]
        if {abs($step) <= 1e-15 + 1e-12 * abs($u)} {
            if {$u < $early || $u > $late} {
                error "the ramp never meets the input"
            }
            return $u
        }
    }
    error "no convergence in $iterations iterations"
}

proc terms::solve {caller theta amplitude conditions} {
    if {[catch {opening $theta $amplitude $conditions} u]} {
        set e [expr {[dict get $conditions amplitude] / [dict get $conditions ramp]}]
        error "$caller: opening instant at phase [format %.4f $theta] did not converge:\
            $u (e = [format %.4g $e])"
    }
    return $u
}

proc terms::mean_delay {caller conditions} {
    set sum 0.0
    set count 0
    foreach theta [phases] {
        set sum [expr {$sum + [solve $caller $theta [dict get $conditions amplitude] $conditions]}]
        incr count
    }
    return [expr {$sum / $count / [dict get $conditions omega]}]
}

proc terms::sampling {amplitude omega parameters} {
    variable pi
    set conditions [sampling_conditions terms::sampling $amplitude $omega $parameters]
    foreach name {amplitude omega vdd edge s1 s2} {
        set $name [dict get $conditions $name]
    }

    # thesis form, Eq. 4.23 to 4.30, and the same with the body-effect slope
    set e [expr {$amplitude * $omega * $edge / $vdd}]
    set body [expr {$e * (1 + $s1)}]
    set frequency [expr {$omega / (2 * $pi)}]
    set result [dict create \
        e              $e \
        s1             $s1 \
        s2             $s2 \
        hd2_thesis     [expr {$e / 2}] \
        hd3_thesis     [expr {$e * $e / 8}] \
        hd2_body       [expr {$body / 2}] \
        hd3_body       [expr {$body * $body / 8}] \
        dt_peak_thesis [expr {$edge * $amplitude / $vdd}] \
        gd_thesis_db   [expr {20 * log10(2 * $vdd / (2 * $amplitude * $frequency * $edge)) - 4}]]

    # implicit opening instants, each side with its own input
    set single {}
    set differential {}
    set delays {}
    foreach theta [phases] {
        set u [solve terms::sampling $theta $amplitude $conditions]
        set v [solve terms::sampling $theta [expr {-$amplitude}] $conditions]
        set positive [expr {$amplitude * sin($theta + $u)}]
        set negative [expr {-$amplitude * sin($theta + $v)}]
        lappend single $positive
        lappend differential [expr {$positive - $negative}]
        lappend delays [expr {$u / $omega}]
    }
    set mean [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set peak 0.0
    foreach delay $delays {
        set peak [expr {max($peak, abs($delay - $mean))}]
    }
    dict set result dt_peak_s    $peak
    dict set result delay_mean_s $mean
    return [dict merge $result [spectrum $single $differential]]
}

# Signed opening delay minus its mean over a period, at nominal PHASES
proc terms::sampling_series {amplitude omega parameters phases} {
    set conditions [sampling_conditions terms::sampling_series $amplitude $omega $parameters]
    if {![llength $phases]} {
        error "terms::sampling_series: no phase given"
    }
    set mean [mean_delay terms::sampling_series $conditions]
    set result {}
    foreach theta $phases {
        number terms::sampling_series phase $theta any
        set u [solve terms::sampling_series $theta [dict get $conditions amplitude] $conditions]
        lappend result [expr {$u / [dict get $conditions omega] - $mean}]
    }
    return $result
}

# ---- time constant -------------------------------------------------------------

proc terms::time_constant {v parameters} {
    return [expr {[capacitance $v $parameters] / [conductance $v $parameters]}]
}

# Quasi-static tracking, vout = vin - tau(vin) dvin/dt, with tau = C_Tot / g_ds
proc terms::tau {amplitude omega parameters} {
    variable fit_points
    variable tau_keys
    set amplitude [number terms::tau amplitude $amplitude]
    set omega [number terms::tau omega $omega]
    lassign [values terms::tau $parameters $tau_keys] vdd vcm w l cox u0 vth0 k1 k2 phi_f
    conducts terms::tau [expr {$vcm - $amplitude}] [expr {$vcm + $amplitude}] $vdd $vth0 $k1 $k2 $phi_f

    # the quadratic fit gives the reported tau0, tau1 and tau2 and the thesis
    # forms; the harmonics are projected from tau(v) itself, because near
    # the switch's threshold tau rises far faster than a quadratic follows
    set points {}
    for {set n 0} {$n < $fit_points} {incr n} {
        set x [expr {$amplitude * (2.0 * $n / ($fit_points - 1) - 1)}]
        lappend points $x [time_constant [expr {$vcm + $x}] $parameters]
    }
    lassign [fit $points 2 $amplitude] tau0 tau1 tau2

    set single {}
    set differential {}
    foreach theta [phases] {
        set x [expr {$amplitude * sin($theta)}]
        set slew [expr {$amplitude * $omega * cos($theta)}]
        set positive [expr {$x - [time_constant [expr {$vcm + $x}] $parameters] * $slew}]
        set negative [expr {-$x + [time_constant [expr {$vcm - $x}] $parameters] * $slew}]
        lappend single $positive
        lappend differential [expr {$positive - $negative}]
    }

    # Eq. 4.54 and 4.55 as printed, and from C2/C1 and C3/C1 (Eq. 4.51 to 4.53)
    # before the thesis drops the frequency
    set c1 [expr {1 - 0.5 * ($omega * $tau0) ** 2}]
    set c2 [expr {-$omega ** 2 * $tau0 * $tau1}]
    set c3 [expr {-0.5 * $omega ** 2 * $tau1 ** 2}]
    set result [dict create \
        tau0          $tau0 \
        tau1          $tau1 \
        tau2          $tau2 \
        ctot0         [capacitance $vcm $parameters] \
        gds0          [conductance $vcm $parameters] \
        hd2_thesis    [expr {$amplitude / 2 * abs($tau1 / $tau0)}] \
        hd3_thesis    [expr {$amplitude ** 2 / 4 * ($tau1 / $tau0) ** 2}] \
        hd2_thesis_c  [expr {$amplitude / 2 * abs($c2 / $c1)}] \
        hd3_thesis_c  [expr {$amplitude ** 2 / 4 * abs($c3 / $c1)}]]
    return [dict merge $result [spectrum $single $differential]]
}

# ---- combination ---------------------------------------------------------------

proc terms::dbc {ratio} {
    if {![finite $ratio] || $ratio < 0} {
        error "terms::dbc: ratio '$ratio' is not a number >= 0"
    }
    if {$ratio == 0} {
        return -inf
    }
    return [expr {20 * log10($ratio)}]
}

# Sum of the terms' complex harmonics; TERMS maps a name to a term's dictionary
proc terms::combine {terms args} {
    if {$args ni {{} -differential}} {
        error "usage: terms::combine TERMS ?-differential?"
    }
    set suffix [expr {$args eq "-differential" ? "_diff" : ""}]
    if {[catch {dict size $terms} count] || $count == 0} {
        error "terms::combine: no terms given"
    }

    set result [dict create]
    foreach k {2 3} {
        set s 0.0
        set c 0.0
        set largest none
        set most 0.0
        dict for {name term} $terms {
            if {[catch {dict exists $term h$k$suffix} present] || !$present} {
                error "terms::combine: term '$name' has no h$k$suffix"
            }
            set pair [dict get $term h$k$suffix]
            if {[llength $pair] != 2 || ![finite [lindex $pair 0]] || ![finite [lindex $pair 1]]} {
                error "terms::combine: term '$name' has h$k$suffix = '$pair', not two numbers"
            }
            set s [expr {$s + [lindex $pair 0]}]
            set c [expr {$c + [lindex $pair 1]}]
            if {[magnitude $pair] > $most} {
                set most [magnitude $pair]
                set largest $name
            }
        }
        dict set result h$k [list $s $c]
        dict set result hd$k [expr {hypot($s, $c)}]
        dict set result hd${k}_dbc [dbc [dict get $result hd$k]]
        dict set result largest_hd$k $largest
    }

    set hd2 [dict get $result hd2]
    set hd3 [dict get $result hd3]
    if {$hd2 == 0 && $hd3 == 0} {
        dict set result dominant none
        dict set result sfdr_db inf
    } else {
        set dominant [expr {$hd2 >= $hd3 ? "hd2" : "hd3"}]
        dict set result dominant $dominant
        dict set result sfdr_db [expr {-[dbc [dict get $result $dominant]]}]
    }
    return $result
}
