# ------------------------------------------------------------------------------
# card.test                   reader of the kit's binned FET cards
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root model card.tcl]

set ::kit     [file join $::env(PDK_ROOT) sky130A]
set ::garbled [file join $::root tests cases card_garbled]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---- expressions ---------------------------------------------------------------

test card-1.1 {nested parentheses, exponent and unary minus} -body {
    list [card::evaluate {{-2**2 + 3*(1+(2-(0.5*2)))}} {}] \
        [card::evaluate {{2^3^2}} {}] [card::evaluate {{2**-1}} {}] \
        [card::evaluate {'-(1.5e-9 - -0.5e-9)/2'} {}]
} -result {2.0 512.0 0.5 -1e-9}

test card-1.2 {agauss and gauss give their mean, functions and names work} -body {
    set params {corner_factor 1 MC_PR_SWITCH 0 process_mc_factor 1}
    list [card::evaluate {{0.0+corner_factor*5.5e-09} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)} $params] \
        [card::evaluate {{agauss(0.7, 0.1, 3) + gauss(1, 2, 1)}} {}] \
        [card::evaluate {{min(3, max(1, 2)) + pow(2, 10) + ln(exp(2)) + log(1) + abs(-4) + sqrt(9)}} {}] \
        [card::evaluate {{a*-b}} {A 2 b {{a + 1}}}]
} -result {5.5e-9 1.7 1035.0 -6.0}

test card-1.3 {the kit's one suffix is read and any other refused} -body {
    set code [catch {card::evaluate {{1.0n}} {}} message]
    list [card::evaluate {1.0u} {}] $code [regexp {'1.0n'.*suffix the kit never uses} $message]
} -result {1e-6 1 1}

test card-1.4 {an unknown name fails and names it} -body {
    list [catch {card::evaluate {{a + missing_name}} {a 1}} message] $message
} -result {1 {unknown name 'missing_name' in '{a + missing_name}'}}

test card-1.5 {an unknown function fails and names it} -body {
    list [catch {card::evaluate {{2*erfc(1)}} {}} message] $message
} -result {1 {unknown function 'erfc' in '{2*erfc(1)}'}}

test card-1.6 {unparsable expressions and bad values fail} -body {
    set texts {{{2 + }} {{(2 + 3}} {{2 3}} {{2 $ 3}} {{sqrt(-1)}} {{1/0}} {{min(1)}}}
    set found {}
    foreach text $texts {
        lappend found [catch {card::evaluate $text {}} message]
    }
    lappend found [catch {card::evaluate {a} {a {b} b {a}}} message] [regexp {refers to itself} $message]
} -result {1 1 1 1 1 1 1 1 1}

# ---- values against hand calculations ------------------------------------------

test card-2.1 {the finger at ss lands in bin 48 with the ngspice leff, weff and delvto} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 ss 27]
    list [dict get $finger bin] [dict get $finger type] \
        [near [dict get $finger leff] 1.37136e-7 1e-5] [near [dict get $finger weff] 4.11282e-7 1e-5] \
        [near [dict get $finger delvto] 0.05405 1e-4]
} -result {nshort_model.48 nmos 1 1 1}

# 27 C is 300.15 K, where BSIM4's ni is 1.45e10 cm^-3 to 1e-7
test card-2.2 {phi_f at 27 C is Vt ln(ndep / 1.45e10)} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 tt 27]
    set hand [expr {8.617087e-5 * 300.15 * log([dict get $finger ndep] / 1.45e10)}]
    list [dict get $finger ndep] [near [dict get $finger phi_f] $hand 1e-6] [near $hand 0.420996 1e-5]
} -result {1.7e+17 1 1}

# ni from 1.45e10 (T / 300.15)^1.5 exp(21.5565981 - Eg / 2Vt), by hand:
# -40 C: ni = 1.3446e7 cm^-3, 85 C: ni = 8.1037e11 cm^-3
test card-2.3 {phi_f follows ni over temperature} -body {
    set cold [dict get [card::device nfet_01v8 0.5e-6 0.15e-6 tt -40] phi_f]
    set hot [dict get [card::device nfet_01v8 0.5e-6 0.15e-6 tt 85] phi_f]
    list [near $cold [expr {8.617087e-5 * 233.15 * log(1.7e17 / 1.3446e7)}] 1e-4] \
        [near $hot [expr {8.617087e-5 * 358.15 * log(1.7e17 / 8.1037e11)}] 1e-4]
} -result {1 1}

# Bin 48 of the tt card by hand: lint 1.1932e-8 m and wint 2.1859e-8 m, no
# corner shift, vth0 and kt1 with their L, W and P terms
test card-2.4 {vth0 and vth_t at 85 C follow the card's binning and kt1 law} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 tt 85]
    set leff [expr {0.15e-6 - 2 * 1.1932e-8}]
    set weff [expr {0.5e-6 - 2 * 2.1859e-8}]
    set vth0 [expr {0.624388294635715 - 9.469892261755594e-9 / $leff \
        - 5.599904570804793e-9 / $weff - 6.119141438378658e-15 / ($leff * $weff)}]
    set kt1 [expr {-0.743513718991346 + 6.339002255805236e-8 / $leff \
        + 2.282690842754882e-7 / $weff - 2.879294921417297e-14 / ($leff * $weff)}]
    set hand [expr {$vth0 + $kt1 * (358.15 / 303.15 - 1)}]
    list [dict get $finger delvto] [near [dict get $finger vth0] $vth0 1e-9] \
        [near [dict get $finger kt1] $kt1 1e-9] [near [dict get $finger vth_t] $hand 1e-9] \
        [expr {[dict get $finger vth_t] < [dict get $finger vth0]}]
} -result {0.0 1 1 1 1}

test card-2.5 {vth at VSB = 0.6 V follows the body-effect formula} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 ss 27]
    set phi2 [expr {2 * [dict get $finger phi_f]}]
    set hand [expr {[dict get $finger vth_t] + [dict get $finger k1] * (sqrt($phi2 + 0.6) - sqrt($phi2)) \
        + [dict get $finger k2] * 0.6}]
    list [near [card::vth $finger 0.6] $hand 1e-12] [expr {[card::vth $finger 0] == [dict get $finger vth_t]}] \
        [expr {[card::vth $finger 0.6] > [card::vth $finger 0]}]
} -result {1 1 1}

test card-2.6 {a pfet's vth is the magnitude and its corner shifts have the pfet's sign} -body {
    set ff [card::device pfet_01v8 1e-6 0.15e-6 ff 27]
    set ss [card::device pfet_01v8 1e-6 0.15e-6 ss 27]
    list [dict get $ff type] [expr {[dict get $ff vth0] < 0}] \
        [expr {[card::vth $ff 0] == -[dict get $ff vth_t]}] \
        [expr {[dict get $ff delvto] > 0 && [dict get $ss delvto] < 0}] \
        [expr {[card::vth $ss 0.3] > [card::vth $ff 0.3]}]
} -result {pmos 1 1 1 1}

test card-2.7 {a pfet's threshold moves by -kt1 (T / tnom - 1) in the card's sign} -body {
    set warm [card::device pfet_01v8 1e-6 0.15e-6 tt 85]
    set hand [expr {[dict get $warm vth0] - [dict get $warm kt1] * (358.15 / 303.15 - 1)}]
    set cool [card::device pfet_01v8 1e-6 0.15e-6 tt 27]
    list [expr {[dict get $warm kt1] < 0}] [near [dict get $warm vth_t] $hand 1e-12] \
        [expr {[card::vth $warm 0] < [card::vth $cool 0]}]
} -result {1 1 1}

test card-2.8 {oxide capacitance, overlap and junctions of the finger at ss} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 ss 27]
    list [near [dict get $finger cox] [expr {3.9 * 8.85418e-12 / 4.148e-9}] 1e-12] \
        [near [dict get $finger cgso] [expr {2.449068e-10 * 4.148e-9 / 4.3e-9}] 1e-9] \
        [expr {[dict get $finger cgdo] == [dict get $finger cgso]}] \
        [near [dict get $finger cjs] 1.55e-3 1e-9] \
        [near [dict get $finger cjswgs] [expr {2.38232788e-10 * 1.55e-3 / 1.35e-3}] 1e-9] \
        [dict get $finger tnom]
} -result {1 1 1 1 1 30.0}

test card-2.9 {VSB past 2 phi_f forward and garbled settings fail} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 ss 27]
    list [catch {card::vth $finger -1} message] [regexp {forward-biases} $message] \
        [catch {card::vth {vth_t 0.4} 0.6} message] [regexp {settings hold no} $message] \
        [catch {card::vth $finger high} message] [regexp {not a number} $message]
} -result {1 1 1 1 1 1}

# ---- bins ----------------------------------------------------------------------

# Bins that ngspice-45 picks for these sizes; card-6.3 asks ngspice again
set ::edges {
    {1e-6      0.15e-6  nshort_model.40}
    {1.01e-6   0.15e-6  nshort_model.32}
    {0.99e-6   0.15e-6  nshort_model.40}
    {0.5e-6    0.18e-6  nshort_model.48}
    {0.5e-6    0.19e-6  nshort_model.47}
    {0.4195e-6 0.15e-6  nshort_model.48}
    {0.42e-6   0.1495e-6 nshort_model.48}
}

test card-3.1 {W and L at and just past a bin edge land where ngspice puts them} -body {
    lmap edge $::edges {
        lassign $edge width length expected
        expr {[dict get [card::device nfet_01v8 $width $length tt 27] bin] eq $expected}
    }
} -result {1 1 1 1 1 1 1}

test card-3.2 {W and L just outside the kit's range fail} -body {
    set sizes {{0.3e-6 0.15e-6} {0.415e-6 0.15e-6} {0.5e-6 0.145e-6} {1.02e-3 1e-6} {1e-6 20.3e-6}}
    lmap size $sizes {
        lassign $size width length
        list [catch {card::device nfet_01v8 $width $length tt 27} message] \
            [regexp {fall in no bin of sky130_fd_pr__nfet_01v8} $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

# A kit of two cards whose overlapping bins come in either order
proc order_kit {} {
    set folder [makeDirectory card_order]
    set combined [file join $folder libs.tech combined]
    write_file [file join $combined sky130.lib.spice] [join {
        ".lib tt"
        ".param corner_factor=1"
        ".include continuous/models_global.spice"
        ".include continuous/models_fet.spice"
        ".endl tt"
    } \n]\n
    write_file [file join $combined continuous models_global.spice] ".option scale=1.0u\n.param sw_zero = 0\n"
    set body {
        + level = 54 lmin = 1E-7 lmax = 1E-5 wmin = WMIN wmax = WMAX binunit = 2
        + epsrox = 3.9 toxe = 4.148E-9 ndep = 1.7E17 vth0 = VTH0 k1 = 0.5 k2 = 0 u0 = 0.03
        + wint = 0 lint = 0 dlc = 0 dwc = 0 cgso = 1E-10 cgdo = 1E-10 cf = 1E-12
        + cjs = 1E-3 mjs = 0.4 pbs = 0.7 cjsws = 1E-11 mjsws = 0.1 pbsws = 0.2
        + cjswgs = 1E-10 mjswgs = 0.8 pbswgs = 0.9
        + tnom = 30 ute = -1 kt1 = -0.3 kt1l = 0 kt2 = 0
    }
    set text ""
    foreach {name order} {rise {1E-6 2E-6 0.1 5E-7 1E-6 0.2} fall {5E-7 1E-6 0.2 1E-6 2E-6 0.1}} {
        append text ".subckt sky130_fd_pr__nfet_$name d g s b\n.param l = 1 w = 1\n"
        append text "M1 d g s b model_$name l = {l} w = {w} delvto = {sw_zero}\n"
        set number 0
        foreach {wmin wmax vth0} $order {
            append text ".model model_$name.[incr number] nmos\n"
            append text [string map [list WMIN $wmin WMAX $wmax VTH0 $vth0] $body]
        }
        append text ".ends\n"
    }
    write_file [file join $combined continuous models_fet.spice] $text
    return $folder
}

test card-3.3 {of two bins that hold W, the one written last wins in either order} -body {
    set order [order_kit]
    lmap name {rise fall} {
        set values [card::device nfet_$name 1e-6 1e-6 tt 27 $order]
        list [dict get $values bin] [dict get $values vth0]
    }
} -result {{model_rise.2 0.2} {model_fall.2 0.1}}

test card-3.4 {a W inside one bin takes that bin} -body {
    set order [order_kit]
    lmap width {0.7e-6 1.5e-6} {dict get [card::device nfet_rise $width 1e-6 tt 27 $order] bin}
} -result {model_rise.2 model_rise.1}

# ---- garbled inputs ------------------------------------------------------------

test card-4.1 {an unparsable expression in a card fails and names the parameter} -body {
    list [catch {card::device nfet_01v8 0.5e-6 0.15e-6 tt 27 $::garbled} message] \
        [regexp {cannot evaluate cgso of bin nshort_model.1 .*unparsable expression} $message]
} -result {1 1}

test card-4.2 {a .model cut short fails} -body {
    list [catch {card::device pfet_01v8 0.5e-6 0.15e-6 tt 27 $::garbled} message] \
        [regexp {unparsed text 'wmax =' in .model pshort_model.1} $message]
} -result {1 1}

test card-4.3 {a card cut short before .ends fails} -body {
    list [catch {card::device nfet_01v8_lvt 0.5e-6 0.15e-6 tt 27 $::garbled} message] \
        [regexp {subckt sky130_fd_pr__nfet_01v8_lvt in .* ends without .ends} $message]
} -result {1 1}

test card-4.4 {a missing parameter file or card fails} -body {
    list [catch {card::device nfet_01v8 0.5e-6 0.15e-6 ff 27 $::garbled} message] \
        [regexp {parameter file .*parameters_fet_ff.spice cannot be read} $message] \
        [catch {card::device nfet_01v8 0.5e-6 0.15e-6 ss 27 $::garbled} message] \
        [regexp {model card .*missing/models_fet.spice cannot be read} $message]
} -result {1 1 1 1}

test card-4.5 {a missing kit folder fails} -body {
    list [catch {card::device nfet_01v8 0.5e-6 0.15e-6 tt 27 [file join $::root tests cases nokit]} message] \
        [regexp {kit folder .*/nokit does not exist} $message]
} -result {1 1}

test card-4.6 {a device not in the card fails} -body {
    list [catch {card::device nfet_99v9 0.5e-6 0.15e-6 tt 27} message] \
        [regexp {device sky130_fd_pr__nfet_99v9 is not in the model card} $message]
} -result {1 1}

test card-4.7 {an unknown corner fails} -body {
    list [catch {card::device nfet_01v8 0.5e-6 0.15e-6 tf 27} message] $message
} -result {1 {corner 'tf' is not one of tt ss ff sf fs}}

test card-4.8 {non-numeric W, L or TEMP fails} -body {
    list [catch {card::device nfet_01v8 0.5u 0.15e-6 tt 27} message] $message \
        [catch {card::device nfet_01v8 0.5e-6 {} tt 27} message] $message \
        [catch {card::device nfet_01v8 0.5e-6 0.15e-6 tt hot} message] $message \
        [catch {card::device nfet_01v8 -0.5e-6 0.15e-6 tt 27} message] $message
} -result {1 {W '0.5u' is not a number} 1 {L '' is not a number} 1 {TEMP 'hot' is not a number} 1 {W -0.5e-6 must be positive}}

# ---- cache ---------------------------------------------------------------------

test card-5.1 {the card is read once however many devices are asked for} -body {
    card::device nfet_01v8 0.5e-6 0.15e-6 tt 27
    set path [file join $::kit libs.tech combined continuous models_fet.spice]
    set before $::card::reads($path)
    card::device nfet_01v8 1e-6 0.15e-6 ff 85
    card::device pfet_01v8 1e-6 0.15e-6 sf -40
    list $before $::card::reads($path)
} -result {1 1}

# ---- ngspice -------------------------------------------------------------------

# Deck of one corner: the compared device XM1 and, at ss, the bin edges
proc deck {device width length corner edges} {
    set lib [file join $::kit libs.tech combined sky130.lib.spice]
    set model msky130_fd_pr__$device
    set lines [list "card reader comparison, $device at $corner" ".lib $lib $corner" ".temp 27" \
        "vg g 0 0" "XM1 0 g 0 0 sky130_fd_pr__$device W=$width L=$length"]
    set shows [list "show m.xm1.$model : delvto leff weff" \
        "showmod m.xm1.$model : vth0 lvth0 wvth0 pvth0 k1 lk1 wk1 pk1 k2 lk2 wk2 pk2 toxe"]
    set number 0
    foreach edge $edges {
        lassign $edge edge_width edge_length
        incr number
        lappend lines "XE$number 0 g 0 0 sky130_fd_pr__$device W=[format %.6g [expr {$edge_width * 1e6}]] L=[format %.6g [expr {$edge_length * 1e6}]]"
        lappend shows "show m.xe$number.$model : m"
    }
    lappend shows "print @m.xm1.$model\[vth\]" "option temp=85" "op" "print @m.xm1.$model\[vth\]"
    lappend lines ".control" "set num_threads=1" "op" {*}$shows ".endc" ".end"
    return "[join $lines \n]\n"
}

# Corners of the threshold and conductance comparison, and the inputs
set ::corners {tt 27 ss -40 ff 85 fs -40}
set ::inputs  {0.4 0.6 0.8}

# Deck of one corner: nfet fingers XN1 to XN3 at VDS = 1 mV, gate at 1.8 V,
# source at each input and body at 0. At tt also the pfet XP1 (VSG 1.2 V,
# VSB 0.6 V, VSD 1 mV) and XD1 and XQ1, the first nfet and the pfet at 1 V
# drain bias for DIBL.
proc channel_deck {corner temp} {
    set lib [file join $::kit libs.tech combined sky130.lib.spice]
    set lines [list "card channel comparison at $corner, $temp C" ".lib $lib $corner" ".temp $temp" "vg g 0 1.8"]
    set names {}
    set number 0
    foreach input $::inputs {
        incr number
        lappend lines "vs$number s$number 0 $input" "vd$number d$number 0 [expr {$input + 0.001}]" \
            "XN$number d$number g s$number 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15"
        lappend names xn$number nfet
    }
    if {$corner eq "tt"} {
        lappend lines "vb b 0 1.8" "vp p 0 0" "vsp sp 0 1.2" "vdp dp 0 1.199" "vdd dd 0 1.4" "vdq dq 0 0.2" \
            "XP1 dp p sp b sky130_fd_pr__pfet_01v8 W=1 L=0.15" \
            "XD1 dd g s1 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15" \
            "XQ1 dq p sp b sky130_fd_pr__pfet_01v8 W=1 L=0.15"
        lappend names xp1 pfet xd1 nfet xq1 pfet
    }
    set prints {}
    foreach {name type} $names {
        lappend prints "print [join [lmap quantity {vth gds vbs vds} {
            string cat "@m.$name.msky130_fd_pr__${type}_01v8\[$quantity\]"
        }]]"
    }
    lappend lines ".control" "set num_threads=1" "op" {*}$prints ".endc" ".end"
    return "[join $lines \n]\n"
}

# ngspice's vth, gds, vbs and vds by corner and instance
proc channel_figures {} {
    set found {}
    foreach {corner temp} $::corners {
        set output [dict get [spice_runs] channel_$corner]
        foreach line [split $output \n] {
            if {[regexp {^@m\.(\w+)\.\S+\[(\w+)\] = (\S+)$} $line -> name quantity value]} {
                dict set found $corner $name $quantity $value
            }
        }
        set names [expr {$corner eq "tt" ? {xn1 xn2 xn3 xp1 xd1 xq1} : {xn1 xn2 xn3}}]
        foreach name $names {
            foreach quantity {vth gds vbs vds} {
                if {![dict exists $found $corner $name $quantity]} {
                    error "ngspice run channel_$corner printed no $quantity of $name:\n$output"
                }
            }
        }
    }
    return $found
}

# Every deck of this file runs side by side, one thread each, about 5 s in
# all; returns the output of each run by name
proc spice_runs {} {
    if {[info exists ::outputs]} {
        return $::outputs
    }
    set folder [makeDirectory card_ngspice]
    set ::env(OMP_NUM_THREADS) 1
    set runs [dict create \
        nfet [deck nfet_01v8 0.5 0.15 ss $::edges] \
        pfet [deck pfet_01v8 1 0.15 ff {}]]
    foreach {corner temp} $::corners {
        dict set runs channel_$corner [channel_deck $corner $temp]
    }
    set here [pwd]
    cd $folder
    set channels {}
    set code [catch {
        dict for {name text} $runs {
            write_file [file join $folder $name.sp] $text
            dict set channels $name [open |[list ngspice -b [file join $folder $name.sp] 2>@1]]
        }
    } message]
    cd $here
    if {$code} {
        error "ngspice could not be started: $message"
    }
    set outputs {}
    set failures {}
    dict for {name channel} $channels {
        dict set outputs $name [read $channel]
        if {[catch {close $channel} message]} {
            lappend failures "ngspice run $name failed: $message\n[dict get $outputs $name]"
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set ::outputs $outputs
    return $outputs
}

# Bin values and operating-point vth of the bin decks
proc spice_figures {} {
    if {[info exists ::spice]} {
        return $::spice
    }
    set outputs [dict filter [spice_runs] key nfet pfet]
    set found {}
    dict for {name output} $outputs {
        set figures {}
        foreach line [split $output \n] {
            if {[regexp {^@m\.xm1\.\S+\[vth\] = (\S+)$} $line -> value]} {
                dict lappend figures vth $value
            } elseif {[regexp {^\s*model\s+(\w+):(\S+)\s*$} $line -> instance bin]} {
                dict set figures bin_$instance $bin
            } elseif {[regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
                dict set figures $key $value
            }
        }
        foreach key {delvto leff weff vth0 k1 k2 toxe} {
            if {![dict exists $figures $key]} {
                error "ngspice run $name printed no $key:\n$output"
            }
        }
        if {![dict exists $figures vth] || [llength [dict get $figures vth]] != 2} {
            error "ngspice run $name printed no vth at 27 C and 85 C:\n$output"
        }
        dict set found $name $figures
    }
    set ::spice $found
    return $found
}

# Values of ours that differ from ngspice's by more than 1 %, as {name ours ngspice}
proc spice_misses {values figures} {
    set inverseL [expr {1.0 / [dict get $figures leff]}]
    set inverseW [expr {1.0 / [dict get $figures weff]}]
    foreach key {vth0 k1 k2} {
        set size($key) [expr {[dict get $figures $key] + [dict get $figures l$key] * $inverseL
            + [dict get $figures w$key] * $inverseW + [dict get $figures p$key] * $inverseL * $inverseW}]
    }
    set delvto [dict get $figures delvto]
    set pairs [list \
        card_vth0   [expr {[dict get $values card vth0] + [dict get $values delvto]}] [expr {[dict get $figures vth0] + $delvto}] \
        card_k1     [dict get $values card k1]  [dict get $figures k1] \
        card_k2     [dict get $values card k2]  [dict get $figures k2] \
        toxe        [dict get $values toxe]     [dict get $figures toxe] \
        delvto      [dict get $values delvto]   $delvto \
        leff        [dict get $values leff]     [dict get $figures leff] \
        weff        [dict get $values weff]     [dict get $figures weff] \
        vth0        [dict get $values vth0]     [expr {$size(vth0) + $delvto}] \
        k1          [dict get $values k1]       $size(k1) \
        k2          [dict get $values k2]       $size(k2)]
    set misses {}
    foreach {name ours theirs} $pairs {
        if {![near $ours $theirs 0.01]} {
            lappend misses [list $name $ours $theirs]
        }
    }
    return $misses
}

test card-6.1 {nfet_01v8 0.5/0.15 um at ss agrees with ngspice within 1 %} -body {
    set figures [dict get [spice_figures] nfet]
    set values [card::device nfet_01v8 0.5e-6 0.15e-6 ss 27]
    list [dict get $figures bin_xm1] [dict get $values bin] [spice_misses $values $figures]
} -result {nshort_model.48 nshort_model.48 {}}

test card-6.2 {pfet_01v8 1/0.15 um at ff agrees with ngspice within 1 %} -body {
    set figures [dict get [spice_figures] pfet]
    set values [card::device pfet_01v8 1e-6 0.15e-6 ff 27]
    list [dict get $figures bin_xm1] [dict get $values bin] [spice_misses $values $figures]
} -result {pshort_model.40 pshort_model.40 {}}

test card-6.3 {ngspice puts the edge sizes in the bins the reader picks} -body {
    set figures [dict get [spice_figures] nfet]
    set number 0
    lmap edge $::edges {
        lassign $edge width length
        set ours [dict get [card::device nfet_01v8 $width $length ss 27] bin]
        expr {[dict get $figures bin_xe[incr number]] eq $ours}
    }
} -result {1 1 1 1 1 1 1}

# ngspice's vth holds the short-channel terms that the reader leaves out, so
# only its change with temperature, where those terms barely move, is compared.
test card-6.4 {vth_t moves from 27 C to 85 C as ngspice's vth does, within 1 %} -body {
    lmap {name device width corner} {nfet nfet_01v8 0.5e-6 ss pfet pfet_01v8 1e-6 ff} {
        lassign [dict get [spice_figures] $name vth] cool warm
        set ours [expr {[card::vth [card::device $device $width 0.15e-6 $corner 85] 0]
            - [card::vth [card::device $device $width 0.15e-6 $corner 27] 0]}]
        near $ours [expr {$warm - $cool}] 0.01
    }
} -result {1 1}

# ---- BSIM4 threshold and channel -----------------------------------------------

# BSIM4's intrinsic density at KELVINS, by the formula of card-2.3
proc density {kelvins} {
    set gap [expr {1.16 - 7.02e-4 * $kelvins * $kelvins / ($kelvins + 1108.0)}]
    expr {1.45e10 * pow($kelvins / 300.15, 1.5) * exp(21.5565981 - $gap / (2 * 8.617087e-5 * $kelvins))}
}

# Bin 48 at ss, 27 C by hand from the card: k3 = 2, k3b = 0.54, w0 = 0,
# lpe0 = 1.0325e-7, lpeb = -7.082e-8, dvt0 = 0, dvt0w = -3.58, dvt1w = 1.6706e6,
# dvt2w = 0.068, nsd = 1e20, toxm = toxe, kt2 by its L, W and P terms. Phi_s
# and Vbi are taken at tnom = 30 C. Vbseff is taken as -VSB, which its
# smoothing misses by 0.3 mV at VSB = 0.6 V.
test card-7.1 {the threshold at VSB = 0 and 0.6 V follows BSIM4's terms by hand} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 ss 27]
    foreach key {leff weff vth0 k1 k2 kt1} {
        set $key [dict get $finger $key]
    }
    set vt0 [expr {8.617087e-5 * 303.15}]
    set ni0 [density 303.15]
    set phi [expr {$vt0 * log(1.7e17 / $ni0) + 0.4}]
    set vbi [expr {$vt0 * log(1e20 * 1.7e17 / ($ni0 * $ni0))}]
    set depth [expr {sqrt(2 * 1.03594e-10 / (1.60219e-19 * 1.7e23))}]
    set factor [expr {sqrt(1.03594e-10 / (3.9 * 8.85418e-12) * 4.148e-9)}]
    set ratio [expr {300.15 / 303.15 - 1}]
    set kt2 [expr {-0.070413477856473 + 5.239000593200037e-9 / $leff
        + 1.562869934999126e-8 / $weff - 1.971341621210496e-15 / ($leff * $weff)}]
    set lateral [expr {$k1 * (sqrt(1 + 1.0325e-7 / $leff) - 1) * sqrt($phi)}]
    set found {}
    foreach vsb {0 0.6} {
        set vbs [expr {-$vsb}]
        set ltw [expr {$factor * sqrt($depth * sqrt($phi + $vsb)) * (1 + 0.068 * $vbs)}]
        set x [expr {1.6706e6 * $weff * $leff / $ltw}]
        set narrow [expr {-3.58 * exp($x) / (exp($x) - 1) ** 2 * ($vbi - $phi)}]
        set width [expr {(2 + 0.54 * $vbs) * 4.148e-9 * $phi / $weff}]
        set body [expr {$k1 * (sqrt($phi + $vsb) - sqrt($phi)) * sqrt(1 - 7.082e-8 / $leff) - $k2 * $vbs}]
        set hand [expr {$vth0 + $body - $narrow + $width + $lateral + ($kt1 + $kt2 * $vbs) * $ratio}]
        lappend found [expr {abs([card::threshold $finger $vsb] - $hand) < 2e-4}]
    }
    lappend found [expr {$lateral > 0.2 && $lateral < 0.3}]
} -result {1 1 1}

# Operating-point vth at ngspice's own intrinsic vbs and vds. The diffusion
# resistance of the subcircuit moves them by 17 mV and 34 mV for the nfet at
# 1 V drain bias, and by under 0.1 mV at 1 mV.
test card-7.2 {the threshold agrees with ngspice within 5 mV at every corner and input} -body {
    set figures [channel_figures]
    set misses {}
    foreach {corner temp} $::corners {
        set nfet [card::device nfet_01v8 0.5e-6 0.15e-6 $corner $temp]
        set names {xn1 xn2 xn3}
        if {$corner eq "tt"} {
            set pfet [card::device pfet_01v8 1e-6 0.15e-6 tt 27]
            lappend names xp1 xd1 xq1
        }
        foreach name $names {
            set values [dict get $figures $corner $name]
            set settings [expr {$name in {xp1 xq1} ? $pfet : $nfet}]
            set ours [card::threshold $settings [expr {-[dict get $values vbs]}] [dict get $values vds]]
            if {abs($ours - [dict get $values vth]) > 5e-3} {
                lappend misses [list $corner $name $ours [dict get $values vth]]
            }
        }
    }
    set misses
} -result {}

test card-7.3 {the conductance agrees with ngspice's gds at 1 mV within 10 %} -body {
    set figures [channel_figures]
    set misses {}
    foreach {corner temp} $::corners {
        set nfet [card::device nfet_01v8 0.5e-6 0.15e-6 $corner $temp]
        foreach input $::inputs name {xn1 xn2 xn3} {
            set ours [card::conductance $nfet [expr {1.8 - $input}] $input]
            if {![near $ours [dict get $figures $corner $name gds] 0.1]} {
                lappend misses [list $corner $input $ours [dict get $figures $corner $name gds]]
            }
        }
    }
    set ours [card::conductance [card::device pfet_01v8 1e-6 0.15e-6 tt 27] 1.2 0.6]
    if {![near $ours [dict get $figures tt xp1 gds] 0.1]} {
        lappend misses [list tt pfet $ours [dict get $figures tt xp1 gds]]
    }
    set misses
} -result {}

test card-7.4 {DIBL lowers the threshold at 1 V drain bias and by under 0.1 mV at 1 mV} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 tt 27]
    set flat [card::threshold $finger 0.4]
    list [expr {[card::threshold $finger 0.4 1.0] < $flat}] \
        [expr {$flat - [card::threshold $finger 0.4 1e-3] < 1e-4}]
} -result {1 1}

# Vgsteff is VGS - Vth within 0.2 mV at this overdrive; u0, ua, ub, uc and
# their temperature terms are the bin's sized values
test card-7.5 {the mobility at tt, 27 C and VSB = 0.4 V follows mobmod 0 by hand and falls with VGS} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 tt 27]
    set bsim [dict get $finger bsim]
    set ratio [expr {300.15 / 303.15 - 1}]
    set vth [card::threshold $finger 0.4]
    set field [expr {(1.4 - $vth + 2 * $vth) / 4.148e-9}]
    set ua [expr {[dict get $bsim ua] + [dict get $bsim ua1] * $ratio}]
    set ub [expr {[dict get $bsim ub] + [dict get $bsim ub1] * $ratio}]
    set uc [expr {[dict get $bsim uc] + [dict get $bsim uc1] * $ratio}]
    set u0 [expr {[dict get $finger u0] * pow(300.15 / 303.15, [dict get $finger ute])}]
    set hand [expr {$u0 / (1 + ($ua - $uc * 0.4) * $field + $ub * $field * $field)}]
    set mobility [card::mobility $finger 1.4 0.4]
    list [near $mobility $hand 1e-3] [expr {$mobility < [dict get $finger u0]}] \
        [expr {[card::mobility $finger 1.6 0.4] < $mobility}]
} -result {1 1 1}

# At fs, -40 C the switch is below its threshold at 0.8 V and BSIM4's smooth
# overdrive carries it into weak inversion; card-7.3 holds it to ngspice there.
test card-7.6 {the conductance is smooth through the threshold, falls below it and fails at VGS 0} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 ss -40]
    set vth [card::threshold $finger 0.8]
    set above [card::conductance $finger [expr {$vth + 1e-4}] 0.8]
    set below [card::conductance $finger [expr {$vth - 1e-4}] 0.8]
    set far [card::conductance $finger [expr {$vth - 0.1}] 0.8]
    list [expr {$above > $below && $below > 0 && $above / $below < 1.01}] \
        [expr {$far < 0.2 * $below}] \
        [catch {card::conductance $finger 0 0.8} message] [regexp {not above 0 V} $message]
} -result {1 1 1 1}

test card-7.7 {past the forward-bias limit the threshold settles where card::vth fails} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 tt 27]
    list [expr {abs([card::threshold $finger -2] - [card::threshold $finger -3]) < 1e-3}] \
        [expr {[card::threshold $finger -0.3] < [card::threshold $finger 0]}] \
        [catch {card::vth $finger -2}]
} -result {1 1 1}

test card-7.8 {garbled VSB, VDS or VGS and foreign settings fail} -body {
    set finger [card::device nfet_01v8 0.5e-6 0.15e-6 tt 27]
    list [catch {card::threshold $finger high} message] $message \
        [catch {card::threshold $finger {}} message] $message \
        [catch {card::threshold $finger 0.4 1mV} message] $message \
        [catch {card::threshold $finger 0.4 -0.1} message] [regexp {VDS -0.1 V is negative} $message] \
        [catch {card::conductance $finger on 0.4} message] $message \
        [catch {card::threshold {vth_t 0.4} 0.4} message] [regexp {settings hold no} $message] \
        [catch {card::conductance [dict remove $finger bsim] 1.4 0.4} message] [regexp {settings hold no bsim} $message]
} -result {1 {VSB 'high' is not a number} 1 {VSB '' is not a number} 1 {VDS '1mV' is not a number} 1 1 1 {VGS 'on' is not a number} 1 1 1 1}

test card-7.9 {a bin without BSIM4's threshold values fails at the threshold and names one} -body {
    set values [card::device nfet_rise 1e-6 1e-6 tt 27 [order_kit]]
    list [catch {card::threshold $values 0.4} message] \
        [regexp {bin model_rise.2 of .*models_fet.spice has no version} $message] \
        [catch {card::conductance $values 1.4 0.4}]
} -result {1 1 1}

cleanupTests
