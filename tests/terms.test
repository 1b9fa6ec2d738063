# ------------------------------------------------------------------------------
# terms.test                  distortion terms of the nMOS sampler
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root model terms.tcl]

set ::pi [expr {acos(-1)}]

# product switch at tt, 27 C (approximations until the card reader exists)
proc product {args} {
    set parameters [dict create \
        vdd    1.8        vcm    0.6        w      1e-6       l      0.15e-6 \
        cox    8.32e-3    u0     0.0319     vth0   0.47       k1     0.54 \
        k2     -0.027     phi_f  0.6        cgso   2.45e-10   c_load 1.02e-12 \
        wd     0.5e-6     ld     0.15e-6    edge   1e-7 \
        cj     1.35e-3    mj     0.44       pb     0.729 \
        cjsw   3.67e-11   mjsw   9e-4       pbsw   0.2 \
        cjswg  2.38e-10   mjswg  0.8        pbswg  0.956 \
        as     0.29e-12   ps     2.16e-6    das    0.145e-12  dps    1.58e-6]
    return [dict merge $parameters $args]
}

# The thesis's own example (Table 5.1). K1, K2 and NCH are the BSIM3v3
# defaults, since Appendix C lists only the capacitance defaults; CGSO is the
# BSIM3 value computed when the card gives none (0.6 XJ Cox with XJ = 0.15 um),
# and AS, PS follow Eq. 2.46 and 2.47.
proc thesis_example {} {
    set cox   [expr {3.453133e-11 / 4.08e-9}]
    set width 352.33e-9
    set phi_f [expr {1.380649e-23 * 300.15 / 1.602176634e-19 * log(1.7e17 / 1.45e10)}]
    return [dict create \
        vdd    1.8        vcm    0.5        w      $width     l      0.18e-6 \
        cox    $cox       u0     [expr {350.222e-6 / $cox}] \
        vth0   0.4651     k1     0.53       k2     -0.0186    phi_f  $phi_f \
        cgso   [expr {0.6 * 0.15e-6 * $cox}]  c_load 5e-12 \
        wd     0          ld     0          edge   75e-9 \
        cj     5e-4       mj     0.5        pb     1.0 \
        cjsw   5e-10      mjsw   0.33       pbsw   1.0 \
        cjswg  5e-10      mjswg  0.33       pbswg  1.0 \
        as     [expr {$width * 2.5 * 0.18e-6}]  ps  [expr {$width + 5 * 0.18e-6}]]
}

proc omega {bin} {
    return [expr {2 * $::pi * $bin / 128.0 * 20e3}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc refused {script pattern} {
    set code [catch {uplevel 1 $script} message]
    return [list $code [regexp -- $pattern $message]]
}

# ---- charge injection, thesis form ---------------------------------------------

# a = 1e-6 * 0.15e-6 * 8.32e-3 / (2 * 1.02e-12) = 6.11765e-4
# HD2 = a * 0.54 * sqrt(1.2) / 16 * (0.2 / 1.2)^2 = 6.28270e-7 V
# HD3 = a * 0.54 * sqrt(1.2) / 64 * (0.2 / 1.2)^3 = 2.61779e-8 V
test terms-1.1 {Eq. 4.8 and 4.9 amplitudes by hand} -body {
    set term [terms::charge_thesis 0.2 [product]]
    list [near [dict get $term a] 6.11765e-4 1e-5] [near [dict get $term hd2_v] 6.28270e-7 1e-5] \
        [near [dict get $term hd3_v] 2.61779e-8 1e-5] [dict get $term label]
} -result {1 1 1 {thesis form}}

test terms-1.2 {ratio form is the amplitude over A} -body {
    set term [terms::charge_thesis 0.2 [product]]
    list [near [dict get $term hd2] [expr {6.28270e-7 / 0.2}] 1e-5] \
        [near [dict get $term hd3] [expr {2.61779e-8 / 0.2}] 1e-5] \
        [near [dict get $term hd2] [expr {[dict get $term hd2_v] / 0.2}] 1e-12]
} -result {1 1 1}

test terms-1.3 {Eq. 4.6 phases and the differential form} -body {
    set term [terms::charge_thesis 0.2 [product]]
    lassign [dict get $term h2] s2 c2
    lassign [dict get $term h3] s3 c3
    list [expr {$s2 == 0 && $c2 > 0}] [expr {$s3 < 0 && $c3 == 0}] [dict get $term hd2_diff] \
        [expr {[dict get $term hd3_diff] == [dict get $term hd3]}]
} -result {1 1 0.0 1}

# ---- pedestal ------------------------------------------------------------------

# Slow edge at 0.6 V: Vth = 0.586746, V_HT = 0.613254, beta = 1.769387e-3,
# f = 0.5 sqrt(pi 1.8e7 1.02e-12 / (2 beta)) / V_HT = 0.104091
test terms-2.1 {slow edge shares by hand} -body {
    set step [terms::pedestal 0.6 [product]]
    list [dict get $step regime] [near [dict get $step fraction] 0.104091 1e-5] \
        [near [dict get $step switch_channel] -7.81033e-5 1e-5] \
        [near [dict get $step switch_overlap] -2.85052e-4 1e-5] \
        [near [dict get $step dummy_channel] 3.75167e-4 1e-5] \
        [near [dict get $step dummy_overlap] 4.32353e-4 1e-5] \
        [near [dict get $step total] 4.44365e-4 1e-5]
} -result {slow 1 1 1 1 1 1}

# Fast edge: half the channel and the whole swing, both met by the half-size dummy
test terms-2.2 {fast edge shares by hand} -body {
    set step [terms::pedestal 0.6 [product edge 1e-9]]
    list [dict get $step regime] [dict get $step fraction] \
        [near [dict get $step switch_channel] -3.75167e-4 1e-5] \
        [near [dict get $step switch_overlap] -4.32353e-4 1e-5] \
        [near [dict get $step dummy_channel] 3.75167e-4 1e-5] \
        [near [dict get $step dummy_overlap] 4.32353e-4 1e-5] \
        [expr {abs([dict get $step total]) < 1e-15}]
} -result {fast 0.5 1 1 1 1 1}

# The boundary edge is vdd pi C_L / (2 beta V_HT^2) = 4.33400 ns at 0.6 V
test terms-2.3 {regime changes just past the boundary edge} -body {
    set slow [terms::pedestal 0.6 [product edge [expr {4.33400e-9 * 1.01}]]]
    set fast [terms::pedestal 0.6 [product edge [expr {4.33400e-9 * 0.99}]]]
    list [dict get $slow regime] [expr {[dict get $slow fraction] < 0.5}] \
        [near [dict get $slow fraction] [expr {0.5 / sqrt(1.01)}] 1e-4] \
        [dict get $fast regime] [dict get $fast fraction]
} -result {slow 1 1 fast 0.5}

test terms-2.4 {the switch pushes the node down and the dummy pulls it up} -body {
    set result {}
    foreach edge {1e-7 1e-9} {
        set step [terms::pedestal 0.4 [product edge $edge]]
        lappend result [expr {[dict get $step switch_channel] < 0}] [expr {[dict get $step switch_overlap] < 0}] \
            [expr {[dict get $step dummy_channel] > 0}] [expr {[dict get $step dummy_overlap] > 0}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test terms-2.5 {no dummy leaves only the switch's shares} -body {
    set step [terms::pedestal 0.6 [product wd 0]]
    list [dict get $step dummy_channel] [dict get $step dummy_overlap] \
        [near [dict get $step total] [expr {-7.81033e-5 - 2.85052e-4}] 1e-5]
} -result {0.0 0.0 1}

# Wiring of 0.2 fF from the gate net and 0.3 fF from the dummy's gate net:
# -0.2 fF x 1.186746 V / 1.02 pF = -2.32695e-4 V on the switch's overlap
# share, +0.3 fF x 1.8 V / 1.02 pF = +5.29412e-4 V on the dummy's
test terms-2.6 {extracted wiring adds to the overlap shares by hand, and a negative one fails} -body {
    set bare [terms::pedestal 0.6 [product]]
    set wired [terms::pedestal 0.6 [product cwg 0.2e-15 cwd 0.3e-15]]
    list [near [expr {[dict get $wired switch_overlap] - [dict get $bare switch_overlap]}] -2.32695e-4 1e-5] \
        [near [expr {[dict get $wired dummy_overlap] - [dict get $bare dummy_overlap]}] 5.29412e-4 1e-5] \
        [expr {[dict get $wired switch_channel] == [dict get $bare switch_channel]}] \
        [catch {terms::pedestal 0.6 [product cwg -1e-16]} message] [string match "*'cwg' = -1e-16 must be >= 0*" $message]
} -result {1 1 1 1 1}

# ---- pedestal harmonics ----------------------------------------------------------

# Fast edge, no dummy: p = -a (vdd - v - Vth) - cgso W vdd / C_L. With
# k2 = -1 - k1 / (2 sqrt(S)) the slope cancels at vcm, and a large phi_f
# leaves the quadratic p2 = a Vth'' / 2 = -a k1 / (8 S^1.5), S = 2 phi_f + vcm.
test terms-3.1 {a quadratic pedestal gives HD2 = p2 A / 2} -body {
    set surface 20.6
    set k2 [expr {-1 - 2.0 / (2 * sqrt($surface))}]
    set parameters [product edge 1e-12 wd 0 k1 2.0 k2 $k2 phi_f 10.0]
    set a [expr {1e-6 * 0.15e-6 * 8.32e-3 / (2 * 1.02e-12)}]
    set p2 [expr {-$a * 2.0 / (8 * $surface ** 1.5)}]
    set term [terms::charge 0.2 $parameters]
    lassign [dict get $term h2] s c
    list [dict get $term regime] [near [dict get $term p2] $p2 1e-3] \
        [near [dict get $term hd2] [expr {abs($p2) * 0.2 / 2}] 2e-3] \
        [expr {abs([dict get $term p1]) < 1e-9}] [expr {$c > 0 && abs($s) < 1e-6 * $c}]
} -result {fast 1 1 1 1}

test terms-3.2 {the fit holds the pedestal at vcm and the differential drops HD2} -body {
    set term [terms::charge 0.2 [product]]
    list [near [dict get $term p0] 4.44365e-4 1e-3] [dict get $term regime] \
        [expr {[dict get $term hd2_diff] < 1e-12}] \
        [near [dict get $term hd3_diff] [dict get $term hd3] 1e-6]
} -result {1 slow 1 1}

# ---- sampling-time error -------------------------------------------------------

# e = 0.2 * 2 pi 9531.25 * 100e-9 / 1.8 = 6.65407e-4, so HD2 = e / 2 is -69.559 dBc
test terms-4.1 {thesis HD2 at 100 ns is -69.6 dBc} -body {
    set term [terms::sampling 0.2 [omega 61] [product]]
    list [near [dict get $term e] 6.65407e-4 1e-5] \
        [expr {abs([terms::dbc [dict get $term hd2_thesis]] + 69.6) < 0.05}] \
        [near [dict get $term hd3_thesis] [expr {6.65407e-4 ** 2 / 8}] 1e-4] \
        [near [dict get $term dt_peak_thesis] [expr {100e-9 * 0.2 / 1.8}] 1e-12]
} -result {1 1 1 1}

test terms-4.2 {implicit solve with a fixed threshold gives e/2 and 3e^2/8} -body {
    set term [terms::sampling 0.2 [omega 61] [product k1 0 k2 0]]
    set e [dict get $term e]
    list [near [dict get $term hd2] [expr {$e / 2}] 0.02] \
        [near [dict get $term hd3] [expr {3 * $e * $e / 8}] 0.02]
} -result {1 1}

# The design review, SR1: -71.5 dBc at a 4 us edge
test terms-4.3 {implicit HD3 at a 4 us edge sits 9.54 dB above the explicit form} -body {
    set term [terms::sampling 0.2 [omega 61] [product k1 0 k2 0 edge 4e-6]]
    list [expr {abs([terms::dbc [dict get $term hd3]] + 71.5) < 0.05}] \
        [expr {abs([terms::dbc [dict get $term hd3]] - [terms::dbc [dict get $term hd3_thesis]] - 9.54) < 0.05}]
} -result {1 1}

# Eq. 4.27: -(A^2 w tTr / (2 VDD)) sin 2wt beside A sin wt, and +3e^2/8 sin 3wt
test terms-4.4 {implicit coefficients carry the signs of Eq. 4.27} -body {
    set term [terms::sampling 0.2 [omega 61] [product k1 0 k2 0]]
    set e [dict get $term e]
    lassign [dict get $term h2] s2 c2
    lassign [dict get $term h3] s3 c3
    list [near $s2 [expr {-$e / 2}] 0.02] [expr {abs($c2) < 1e-3 * abs($s2)}] \
        [near $s3 [expr {3 * $e * $e / 8}] 0.02]
} -result {1 1 1}

# s1 = 0.54 / (2 sqrt(1.8)) - 0.027 = 0.174246, so HD2 rises by 1.3952 dB
test terms-4.5 {body-effect slope raises HD2 by 20 log10(1 + s1)} -body {
    set term [terms::sampling 0.2 [omega 61] [product]]
    set rise [expr {[terms::dbc [dict get $term hd2_body]] - [terms::dbc [dict get $term hd2_thesis]]}]
    list [near [dict get $term s1] 0.174246 1e-5] [expr {abs($rise - 1.3952) < 1e-3}] \
        [near [dict get $term hd2] [dict get $term hd2_body] 0.01]
} -result {1 1 1}

# At the input's peak and trough delta = -(tTr / VDD)((1 + s1) x + s2 x^2),
# x = +-A: -12.985 ns and +13.109 ns, so the trough sets the peak deviation
test terms-4.6 {opening delays follow the input with the sign of Eq. 4.23} -body {
    set parameters [product]
    set term [terms::sampling 0.2 [omega 61] $parameters]
    lassign [terms::sampling_series 0.2 [omega 61] $parameters [list 0.0 [expr {$::pi / 2}] [expr {3 * $::pi / 2}]]] \
        zero top bottom
    set mean [dict get $term delay_mean_s]
    list [expr {abs($zero + $mean) < 1e-15}] [near [expr {$top + $mean}] -12.985e-9 1e-3] \
        [near [expr {$bottom + $mean}] 13.109e-9 1e-3] [near [dict get $term dt_peak_s] [expr {abs($bottom)}] 1e-6]
} -result {1 1 1 1}

test terms-4.7 {differential sampling keeps HD3 and drops HD2} -body {
    set term [terms::sampling 0.2 [omega 61] [product]]
    list [expr {[dict get $term hd2_diff] < 1e-12}] [near [dict get $term hd3_diff] [dict get $term hd3] 1e-6]
} -result {1 1}

# ---- time constant -------------------------------------------------------------

# At 0.6 V: C_Tot = 1.022268e-12 F, g_ds = 1.085084e-3 S, tau = 0.942109 ns.
# Central difference at 0.6 +- 0.01 V: tau1 = 1.80421e-9 s/V.
test terms-5.1 {tau0 and HD2 from hand values at a small amplitude} -body {
    set term [terms::tau 0.05 [omega 61] [product]]
    list [near [dict get $term ctot0] 1.022268e-12 1e-6] [near [dict get $term gds0] 1.085084e-3 1e-6] \
        [near [dict get $term tau0] 0.942109e-9 1e-3] [near [dict get $term tau1] 1.80421e-9 0.02] \
        [near [dict get $term hd2] [expr {0.05 * [omega 61] * 1.80421e-9 / 2}] 0.02]
} -result {1 1 1 1 1}

# vout = vin - tau dvin/dt with a quadratic tau: -(A^2 w tau1 / 2) sin 2wt and
# +(A^3 w tau2 / 4) cos 3wt. The term projects tau(v) itself, which over
# +-0.05 V follows its quadratic fit to within 0.2 % in these harmonics.
test terms-5.2 {time-constant coefficients carry their signs} -body {
    set term [terms::tau 0.05 [omega 61] [product]]
    set tau1 [dict get $term tau1]
    set tau2 [dict get $term tau2]
    lassign [dict get $term h2] s2 c2
    lassign [dict get $term h3] s3 c3
    list [expr {$tau1 > 0 && $tau2 > 0}] \
        [near $s2 [expr {-0.05 * [omega 61] * $tau1 / 2}] 2e-3] [expr {abs($c2) < 1e-3 * abs($s2)}] \
        [near $c3 [expr {0.0025 * [omega 61] * $tau2 / 4}] 2e-3] [expr {abs($s3) < 1e-3 * abs($c3)}]
} -result {1 1 1 1 1}

test terms-5.3 {thesis forms beside, and the differential drops HD2} -body {
    set term [terms::tau 0.2 [omega 61] [product]]
    set ratio [expr {[dict get $term tau1] / [dict get $term tau0]}]
    list [near [dict get $term hd2_thesis] [expr {0.1 * $ratio}] 1e-12] \
        [near [dict get $term hd3_thesis] [expr {0.01 * $ratio ** 2}] 1e-12] \
        [expr {[dict get $term hd2_diff] < 1e-12}] [near [dict get $term hd3_diff] [dict get $term hd3] 1e-6]
} -result {1 1 1 1}

# ---- combination ---------------------------------------------------------------

proc synthetic {h2 h3} {
    return [dict create h2 $h2 h3 $h3 h2_diff {0 0} h3_diff $h3]
}

test terms-6.1 {terms in phase add and in antiphase subtract} -body {
    set together [terms::combine [dict create a [synthetic {1e-3 0} {0 0}] b [synthetic {2e-3 0} {0 0}]]]
    set against  [terms::combine [dict create a [synthetic {1e-3 0} {0 0}] b [synthetic {-2e-3 0} {0 0}]]]
    set square   [terms::combine [dict create a [synthetic {3e-3 0} {0 0}] b [synthetic {0 4e-3} {0 0}]]]
    list [near [dict get $together hd2] 3e-3 1e-12] [near [dict get $against hd2] 1e-3 1e-12] \
        [near [dict get $square hd2] 5e-3 1e-12] [near [dict get $together hd2_dbc] [expr {20 * log10(3e-3)}] 1e-12]
} -result {1 1 1 1}

test terms-6.2 {the largest term is picked in both orders} -body {
    set first  [terms::combine [dict create a [synthetic {2e-3 0} {0 1e-5}] b [synthetic {1e-3 0} {0 3e-5}]]]
    set second [terms::combine [dict create a [synthetic {1e-3 0} {0 3e-5}] b [synthetic {2e-3 0} {0 1e-5}]]]
    list [dict get $first largest_hd2] [dict get $first largest_hd3] \
        [dict get $second largest_hd2] [dict get $second largest_hd3]
} -result {a b b a}

test terms-6.3 {the larger harmonic sets SFDR in both orders} -body {
    set second [terms::combine [dict create a [synthetic {1e-3 0} {0 1e-4}]]]
    set third  [terms::combine [dict create a [synthetic {1e-4 0} {0 1e-3}]]]
    list [dict get $second dominant] [near [dict get $second sfdr_db] 60 1e-12] \
        [dict get $third dominant] [near [dict get $third sfdr_db] 60 1e-12]
} -result {hd2 1 hd3 1}

test terms-6.4 {the differential combination cancels HD2} -body {
    set omega [omega 61]
    set parameters [product]
    set terms [dict create charge [terms::charge 0.2 $parameters] \
        sampling [terms::sampling 0.2 $omega $parameters] tau [terms::tau 0.2 $omega $parameters]]
    set single [terms::combine $terms]
    set differential [terms::combine $terms -differential]
    set zero [terms::combine [dict create a [synthetic {1e-3 0} {0 1e-4}]] -differential]
    list [dict get $single dominant] [expr {[dict get $differential hd2] < 1e-12}] \
        [dict get $differential dominant] [dict get $zero hd2_dbc] [dict get $zero dominant]
} -result {hd2 1 hd3 -inf hd3}

test terms-6.5 {dBc of zero is -inf and a garbled ratio is refused} -body {
    list [terms::dbc 0] [terms::dbc 0.001] {*}[refused {terms::dbc abc} {not a number}] \
        {*}[refused {terms::dbc -1e-3} {not a number >= 0}]
} -result {-inf -60.0 1 1 1 1}

test terms-6.6 {a term without coefficients or with garbled ones is refused} -body {
    list {*}[refused {terms::combine [dict create a {h2 {1 0}}]} {term 'a' has no h3}] \
        {*}[refused {terms::combine [dict create a {h2 {1 0} h3 {x 0}}]} {not two numbers}] \
        {*}[refused {terms::combine [dict create a [synthetic {1 0} {0 0}]] -single} {usage}] \
        {*}[refused {terms::combine {}} {no terms}]
} -result {1 1 1 1 1 1 1 1}

# ---- the thesis's example ------------------------------------------------------

# Table 5.1: g_ds = 915.08 uS at 0 V is printed in Section 5.3.1. The
# sampling-time GD of Eq. 4.30 as printed sits 20 log10(pi) - 4 = 5.94 dB
# above the inverse of Eq. 4.29 (e / 2 = -25.654 dBc, so 25.654 dB).
test terms-7.1 {the thesis's 0.18 um example} -body {
    set parameters [thesis_example]
    set omega [expr {2 * $::pi * 17 / 256.0 * 12e6}]
    set amplitude 0.5
    set gds [terms::conductance 0 $parameters]
    set thesis [terms::charge_thesis $amplitude $parameters]
    set sampling [terms::sampling $amplitude $omega $parameters]
    set tau [terms::tau $amplitude $omega $parameters]
    set charge [terms::charge $amplitude $parameters]
    puts [format "thesis example: g_ds(0) %.2f uS, fin %.1f Hz, e %.5f" \
        [expr {$gds * 1e6}] [expr {$omega / 2 / $::pi}] [dict get $sampling e]]
    puts [format "  charge, thesis form  HD2 %.2f dBc  HD3 %.2f dBc" \
        [terms::dbc [dict get $thesis hd2]] [terms::dbc [dict get $thesis hd3]]]
    puts [format "  pedestal, as drawn   HD2 %.2f dBc  HD3 %.2f dBc (%s edge)" \
        [terms::dbc [dict get $charge hd2]] [terms::dbc [dict get $charge hd3]] [dict get $charge regime]]
    puts [format "  sampling, thesis     HD2 %.2f dBc  HD3 %.2f dBc  GD Eq. 4.30 %.2f dB" \
        [terms::dbc [dict get $sampling hd2_thesis]] [terms::dbc [dict get $sampling hd3_thesis]] \
        [dict get $sampling gd_thesis_db]]
    puts [format "  sampling, implicit   HD2 %.2f dBc  HD3 %.2f dBc  HD3 diff %.2f dBc  dt' %.3f ns" \
        [terms::dbc [dict get $sampling hd2]] [terms::dbc [dict get $sampling hd3]] \
        [terms::dbc [dict get $sampling hd3_diff]] [expr {[dict get $sampling dt_peak_s] * 1e9}]]
    puts [format "  time constant        tau0 %.4g s  tau1 %.4g s/V  HD2 %.2f dBc  HD3 %.2f dBc  Eq. 4.54 %.2f dB" \
        [dict get $tau tau0] [dict get $tau tau1] [terms::dbc [dict get $tau hd2]] \
        [terms::dbc [dict get $tau hd3]] [terms::dbc [dict get $tau hd2_thesis]]]
    list [near $gds 915.08e-6 1e-4] [expr {abs([terms::dbc [dict get $sampling hd2_thesis]] + 25.654) < 0.005}] \
        [expr {abs([dict get $sampling gd_thesis_db] + [terms::dbc [dict get $sampling hd2_thesis]] \
            - (20 * log10($::pi) - 4)) < 1e-9}]
} -result {1 1 1}

# ---- refusals ------------------------------------------------------------------

test terms-8.1 {a missing key is refused by every term} -body {
    set parameters [dict remove [product] cgso]
    set result {}
    foreach script {
        {terms::pedestal 0.6 $parameters} {terms::charge 0.2 $parameters}
        {terms::tau 0.2 [omega 61] $parameters}
    } {
        lappend result {*}[refused $script {parameter 'cgso' is missing}]
    }
    lappend result {*}[refused {terms::sampling 0.2 [omega 61] [dict remove [product] edge]} {'edge' is missing}]
    lappend result {*}[refused {terms::charge_thesis 0.2 [dict remove [product] k1]} {'k1' is missing}]
    lappend result {*}[refused {terms::tau 0.2 [omega 61] [dict remove [product] das]} {'das' is missing}]
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test terms-8.2 {a garbled value is refused} -body {
    list {*}[refused {terms::pedestal 0.6 [product vth0 0.4x]} {'vth0' = '0.4x' is not a finite number}] \
        {*}[refused {terms::sampling 0.2 [omega 61] [product edge NaN]} {'edge' = 'NaN' is not a finite}] \
        {*}[refused {terms::tau 0.2 [omega 61] [product mj 1.2]} {'mj' = 1.2 must lie in}] \
        {*}[refused {terms::charge abc [product]} {amplitude = 'abc'}] \
        {*}[refused {terms::pedestal 0.6 {vdd}} {not a dictionary}]
} -result {1 1 1 1 1 1 1 1 1 1}

test terms-8.3 {zero or negative sizes, load and edge are refused} -body {
    list {*}[refused {terms::pedestal 0.6 [product w 0]} {'w' = 0 must be > 0}] \
        {*}[refused {terms::tau 0.2 [omega 61] [product w -1e-6]} {'w' = -1e-6 must be > 0}] \
        {*}[refused {terms::charge_thesis 0.2 [product c_load 0]} {'c_load' = 0 must be > 0}] \
        {*}[refused {terms::sampling 0.2 [omega 61] [product edge 0]} {'edge' = 0 must be > 0}] \
        {*}[refused {terms::tau 0.2 [omega 61] [product ps 0.5e-6]} {shorter than the gate edge}]
} -result {1 1 1 1 1 1 1 1 1 1}

# The switch cuts off where v + Vth(v) reaches vdd; found by bisection
test terms-8.4 {an input range just past cut-off is refused} -body {
    set parameters [product]
    set low 0.6
    set high 1.8
    for {set n 0} {$n < 60} {incr n} {
        set middle [expr {($low + $high) / 2}]
        if {$middle + [terms::threshold $middle $parameters] < 1.8} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set inside  [expr {0.99 * ($low - 0.6)}]
    set outside [expr {1.01 * ($low - 0.6)}]
    list [string is double [dict get [terms::tau $inside [omega 61] $parameters] hd2]] \
        {*}[refused {terms::tau $outside [omega 61] $parameters} {switch cuts off at v}] \
        {*}[refused {terms::charge $outside $parameters} {switch cuts off at v}] \
        {*}[refused {terms::sampling $outside [omega 61] $parameters} {switch cuts off at v}] \
        {*}[refused {terms::pedestal 1.2 $parameters} {switch cuts off at v}]
} -result {1 1 1 1 1 1 1 1 1}

# With a fixed threshold the ramp outruns the input only while e < 1
test terms-8.5 {an opening instant that cannot converge is refused} -body {
    set parameters [product k1 0 k2 0 vth0 0.5]
    set limit [expr {1.8 / (0.2 * [omega 61])}]
    set below [terms::sampling 0.2 [omega 61] [dict replace $parameters edge [expr {0.99 * $limit}]]]
    list [near [dict get $below e] 0.99 1e-9] \
        {*}[refused {terms::sampling 0.2 [omega 61] [dict replace $parameters edge [expr {1.01 * $limit}]]} \
            {did not converge: the input slews faster}] \
        {*}[refused {terms::sampling_series 0.2 [omega 61] [dict replace $parameters edge 1e-3] {1.0}} \
            {did not converge}]
} -result {1 1 1 1 1}

# ---- product figures -----------------------------------------------------------

test terms-9.1 {product switch at tt, 27 C} -body {
    set parameters [product]
    set omega [omega 61]
    foreach v {0.4 0.6 0.8} {
        set step [terms::pedestal $v $parameters]
        puts [format "pedestal %.1f V: %+.4f mV (switch %+.4f %+.4f, dummy %+.4f %+.4f mV, f %.4f, %s)" $v \
            [expr {[dict get $step total] * 1e3}] \
            [expr {[dict get $step switch_channel] * 1e3}] [expr {[dict get $step switch_overlap] * 1e3}] \
            [expr {[dict get $step dummy_channel] * 1e3}] [expr {[dict get $step dummy_overlap] * 1e3}] \
            [dict get $step fraction] [dict get $step regime]]
    }
    set terms [dict create \
        charge   [terms::charge 0.2 $parameters] \
        sampling [terms::sampling 0.2 $omega $parameters] \
        tau      [terms::tau 0.2 $omega $parameters]]
    dict for {name term} $terms {
        puts [format "%-9s HD2 %8.2f dBc  HD3 %8.2f dBc  differential HD3 %8.2f dBc" $name \
            [terms::dbc [dict get $term hd2]] [terms::dbc [dict get $term hd3]] \
            [terms::dbc [dict get $term hd3_diff]]]
    }
    set sampling [dict get $terms sampling]
    puts [format "sampling  thesis HD2 %.2f HD3 %.2f dBc, dt' %.3f ns (thesis %.3f ns)" \
        [terms::dbc [dict get $sampling hd2_thesis]] [terms::dbc [dict get $sampling hd3_thesis]] \
        [expr {[dict get $sampling dt_peak_s] * 1e9}] [expr {[dict get $sampling dt_peak_thesis] * 1e9}]]
    set thesis [terms::charge_thesis 0.2 $parameters]
    puts [format "charge    thesis form HD2 %.2f HD3 %.2f dBc" \
        [terms::dbc [dict get $thesis hd2]] [terms::dbc [dict get $thesis hd3]]]
    set single [terms::combine $terms]
    set differential [terms::combine $terms -differential]
    foreach {label combined} [list single $single differential $differential] {
        set hd2_dbc [dict get $combined hd2_dbc]
        if {$hd2_dbc ne "-inf"} {
            set hd2_dbc [format %.2f $hd2_dbc]
        }
        puts [format "combined %-12s HD2 %s HD3 %.2f dBc, SFDR %.2f dB (%s; largest %s, %s)" $label $hd2_dbc \
            [dict get $combined hd3_dbc] [dict get $combined sfdr_db] [dict get $combined dominant] \
            [dict get $combined largest_hd2] [dict get $combined largest_hd3]]
    }
    list [dict get $single largest_hd2] [expr {[dict get $single sfdr_db] > 60}] \
        [expr {[dict get $differential sfdr_db] > [dict get $single sfdr_db]}]
} -result {sampling 1 1}

cleanupTests
