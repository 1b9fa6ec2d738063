# ------------------------------------------------------------------------------
# coupling.test               gate-net coupling check on extracted netlists
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

set ::check [file join $::root checks coupling.tcl]
set ::cases [file join $::root tests cases coupling]

proc case {name} {
    return [file join $::cases $name.spice]
}

# Run the check; returns its exit code and whole output, which must end in
# its one verdict line
proc run_check {args} {
    set code [catch {exec [info nameofexecutable] $::check {*}$args 2>@1} output]
    if {$code} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set verdicts [regexp -all -inline -line {^coupling: .*$} $output]
    set last [lindex [split [string trimright $output \n] \n] end]
    if {[llength $verdicts] != 1 || $last ne [lindex $verdicts 0]} {
        return [list $code "no single verdict at the end: $output"]
    }
    return [list $code $output]
}

# Exit code and verdict line
proc verdict {args} {
    lassign [run_check {*}$args] code output
    return [list $code [lindex [split [string trimright $output \n] \n] end]]
}

# Figures of each net and the total as {onto-first onto-second difference}
proc figures {output} {
    set found {}
    foreach {- net first second difference} [regexp -all -inline -line \
            {^\s+(\S+)\s+([0-9.]+)\s+([0-9.]+)\s+([-+][0-9.]+)$} $output] {
        dict set found $net [list $first $second $difference]
    }
    return $found
}

# ---- passing netlist -----------------------------------------------------------

test coupling-1.1 {symmetric routes pass, naming the worst net} -body {
    verdict [case pass]
} -result {0 {coupling: PASS total difference -0.01500 fF, worst net gate_dummy -0.03000 fF, limit 0.25 fF}}

test coupling-1.2 {capacitors between the same two nets are summed in either order} -body {
    lassign [run_check [case pass]] code output
    figures $output
} -result {gate {0.40500 0.38000 +0.02500} gate_dummy {0.30000 0.33000 -0.03000} phi {0.05000 0.05000 +0.00000} phid {0.02000 0.03000 -0.01000} total {0.77500 0.79000 -0.01500}}

# ---- limits --------------------------------------------------------------------

test coupling-2.1 {total 0.249 fF larger on outp passes} -body {
    verdict [case total_inside_p]
} -result {0 {coupling: PASS total difference +0.24900 fF, worst net gate +0.15000 fF, limit 0.25 fF}}

test coupling-2.2 {total 0.251 fF larger on outp fails though each net is inside} -body {
    verdict [case total_past_p]
} -result {1 {coupling: FAIL total difference +0.25100 fF, worst net gate +0.15000 fF, limit 0.25 fF (past the limit: total)}}

test coupling-2.3 {total 0.249 fF larger on outn passes} -body {
    verdict [case total_inside_n]
} -result {0 {coupling: PASS total difference -0.24900 fF, worst net gate -0.15000 fF, limit 0.25 fF}}

test coupling-2.4 {total 0.251 fF larger on outn fails though each net is inside} -body {
    verdict [case total_past_n]
} -result {1 {coupling: FAIL total difference -0.25100 fF, worst net gate -0.15000 fF, limit 0.25 fF (past the limit: total)}}

test coupling-2.5 {gate 0.249 fF larger on outp passes} -body {
    verdict [case net_inside_p]
} -result {0 {coupling: PASS total difference +0.04900 fF, worst net gate +0.24900 fF, limit 0.25 fF}}

test coupling-2.6 {gate 0.251 fF larger on outp fails though the total is inside} -body {
    verdict [case net_past_p]
} -result {1 {coupling: FAIL total difference +0.05100 fF, worst net gate +0.25100 fF, limit 0.25 fF (past the limit: gate)}}

test coupling-2.7 {gate 0.249 fF larger on outn passes} -body {
    verdict [case net_inside_n]
} -result {0 {coupling: PASS total difference -0.04900 fF, worst net gate -0.24900 fF, limit 0.25 fF}}

test coupling-2.8 {gate 0.251 fF larger on outn fails though the total is inside} -body {
    verdict [case net_past_n]
} -result {1 {coupling: FAIL total difference -0.05100 fF, worst net gate -0.25100 fF, limit 0.25 fF (past the limit: gate)}}

test coupling-2.9 {a difference of exactly 0.25 fF passes} -body {
    verdict [case at_limit]
} -result {0 {coupling: PASS total difference +0.25000 fF, worst net gate +0.25000 fF, limit 0.25 fF}}

# ---- worst net -----------------------------------------------------------------

test coupling-3.1 {the worst net is gate when its difference is the larger} -body {
    verdict [case worst_gate]
} -result {0 {coupling: PASS total difference +0.10000 fF, worst net gate +0.20000 fF, limit 0.25 fF}}

test coupling-3.2 {the worst net is gate_dummy when its difference is the larger} -body {
    verdict [case worst_dummy]
} -result {0 {coupling: PASS total difference -0.10000 fF, worst net gate_dummy -0.20000 fF, limit 0.25 fF}}

test coupling-3.3 {two nets past the limit are listed worst first, phid then gate} -body {
    verdict [case past_two_phid]
} -result {1 {coupling: FAIL total difference -0.10000 fF, worst net phid -0.40000 fF, limit 0.25 fF (past the limit: phid, gate)}}

test coupling-3.4 {two nets past the limit are listed worst first, gate then phid} -body {
    verdict [case past_two_gate]
} -result {1 {coupling: FAIL total difference -0.10000 fF, worst net gate -0.40000 fF, limit 0.25 fF (past the limit: gate, phid)}}

# ---- values and cards ----------------------------------------------------------

test coupling-4.1 {every accepted way of writing 0.1 fF reads as 0.1 fF} -body {
    lassign [run_check [case suffixes]] code output
    list $code [dict get [figures $output] gate]
} -result {1 {1.00000 0.00000 +1.00000}}

test coupling-4.2 {a capacitor continued on a second line is read whole} -body {
    lassign [run_check [case continuation]] code output
    list $code [dict get [figures $output] gate]
} -result {1 {0.40000 0.10000 +0.30000}}

# Hand sums: gate 0.62 + 0.15 onto outp and 0.41 onto outn, gate_dummy 0.21
# and 0.50, phi 0.08 and 0.20, phid 0.30 and 0.12. A comment misread as a
# card or a value adds 1 fF somewhere.
test coupling-4.3 {end-of-line comments are cut where ngspice cuts them} -body {
    lassign [run_check [case inline_comment]] code output
    regexp {(\d+) capacitors} $output -> count
    list $code $count [figures $output]
} -result {1 12 {gate {0.77000 0.41000 +0.36000} gate_dummy {0.21000 0.50000 -0.29000} phi {0.08000 0.20000 -0.12000} phid {0.30000 0.12000 +0.18000} total {1.36000 1.23000 +0.13000}}}

test coupling-4.4 {a continuation line joins the card before blank and comment lines} -body {
    lassign [run_check [case continuation_comment]] code output
    list $code [figures $output]
} -result {1 {gate {0.77000 0.41000 +0.36000} gate_dummy {0.21000 0.50000 -0.29000} phi {0.08000 0.20000 -0.12000} phid {0.30000 0.12000 +0.18000} total {1.36000 1.23000 +0.13000}}}

test coupling-4.5 {gh_th_diff is read and other subcircuits ignored, before it or after it} -body {
    lassign [run_check [case subckt_between]] code output
    list [verdict [case two_subckt]] $code [figures $output]
} -result {{0 {coupling: PASS total difference +0.00000 fF, worst net gate +0.00000 fF, limit 0.25 fF}} 1 {gate {0.77000 0.41000 +0.36000} gate_dummy {0.21000 0.50000 -0.29000} phi {0.08000 0.20000 -0.12000} phid {0.30000 0.12000 +0.18000} total {1.36000 1.23000 +0.13000}}}

test coupling-4.6 {-subckt names the subcircuit read, first, last or the only one, in any case} -body {
    set readings {}
    foreach {name aggressors netlist} {
        gh_before  gate        subckt_between
        gh_after   gate_dummy  subckt_between
        gh_other   gate        two_subckt
    } {
        lassign [run_check -subckt $name -aggressors $aggressors [case $netlist]] code output
        lappend readings $code [figures $output]
    }
    list {*}$readings [verdict -subckt GH_TH_DIFF [case two_subckt]] [verdict -subckt gh_th_diff [case pass]]
} -result {1 {gate {1.00000 0.00000 +1.00000} total {1.00000 0.00000 +1.00000}} 1 {gate_dummy {0.00000 2.00000 -2.00000} total {0.00000 2.00000 -2.00000}} 1 {gate {1.00000 0.00000 +1.00000} total {1.00000 0.00000 +1.00000}} {0 {coupling: PASS total difference +0.00000 fF, worst net gate +0.00000 fF, limit 0.25 fF}} {0 {coupling: PASS total difference -0.01500 fF, worst net gate_dummy -0.03000 fF, limit 0.25 fF}}}

# ---- inputs that cannot be judged ----------------------------------------------

test coupling-5.1 {a missing netlist fails} -body {
    verdict [file join $::cases no_such_netlist.spice]
} -match regexp -result {^2 \{coupling: ERROR cannot read the netlist .*no_such_netlist\.spice\}$}

test coupling-5.2 {a folder in place of the netlist fails} -body {
    verdict $::cases
} -match regexp -result {^2 \{coupling: ERROR cannot read the netlist .*cases/coupling\}$}

test coupling-5.3 {a value that is not a number fails} -body {
    verdict [case garbled_value]
} -match regexp -result {^2 \{coupling: ERROR .*garbled_value\.spice line 4: value of 'C2 outn gate 0\.4x': '0\.4x' is not a number\}$}

test coupling-5.4 {a meg suffix is refused, not read as milli} -body {
    verdict [case garbled_meg]
} -match regexp -result {^2 \{coupling: ERROR .*garbled_meg\.spice line 4: value of 'C2 outn gate 4e-22meg': '4e-22meg' is not a number\}$}

test coupling-5.5 {a capacitor with three or five fields fails} -body {
    list [verdict [case garbled_fields]] [verdict [case garbled_extra]]
} -match regexp -result {^\{2 \{coupling: ERROR .*line 4: capacitor with 3 fields, not 4: 'C2 outn gate'\}\} \{2 \{coupling: ERROR .*line 4: capacitor with 5 fields, not 4: 'C2 outn gate 0\.40f m=2'\}\}$}

test coupling-5.6 {a negative capacitance fails} -body {
    verdict [case negative]
} -match regexp -result {^2 \{coupling: ERROR .*negative\.spice line 4: negative capacitance 'C2 outn gate -0\.40f'\}$}

test coupling-5.7 {a victim net that appears nowhere fails} -body {
    verdict [case no_victim]
} -match regexp -result {^2 \{coupling: ERROR net outn appears nowhere in subcircuit gh_th_diff of .*no_victim\.spice\}$}

test coupling-5.8 {an aggressor net that appears nowhere fails} -body {
    verdict -aggressors {gate gate_b} [case pass]
} -match regexp -result {^2 \{coupling: ERROR net gate_b appears nowhere in subcircuit gh_th_diff of .*pass\.spice\}$}

test coupling-5.9 {a netlist without .subckt fails} -body {
    verdict [case no_subckt]
} -match regexp -result {^2 \{coupling: ERROR .*no_subckt\.spice holds no \.subckt\}$}

test coupling-5.10 {a subcircuit cut off before its .ends fails} -body {
    verdict [case no_ends]
} -match regexp -result {^2 \{coupling: ERROR .*no_ends\.spice: subcircuit gh_th_diff has no \.ends\}$}

test coupling-5.11 {two subcircuits of the same name fail, whatever their case} -body {
    verdict [case two_same_name]
} -match regexp -result {^2 \{coupling: ERROR .*two_same_name\.spice line 8: a second subcircuit named GH_TH_DIFF, the first being at line 2\}$}

test coupling-5.12 {an include inside the subcircuit fails} -body {
    verdict [case include]
} -match regexp -result {^2 \{coupling: ERROR .*include\.spice line 4: \.include cannot be followed by this check\}$}

# ngspice joins the value to C2 across the comment and keeps the last value
test coupling-5.13 {a continuation line after a comment joins the card before it, and a fifth field fails} -body {
    verdict [case stray_continuation]
} -match regexp -result {^2 \{coupling: ERROR .*stray_continuation\.spice line 4: capacitor with 5 fields, not 4: 'C2 outn gate 0\.40f 0\.10f'\}$}

test coupling-5.14 {an empty netlist fails} -body {
    verdict [makeFile "" coupling_empty.spice]
} -match regexp -result {^2 \{coupling: ERROR .*coupling_empty\.spice holds no \.subckt\}$}

test coupling-5.15 {a continuation line before any card fails} -body {
    verdict [case continuation_first]
} -match regexp -result {^2 \{coupling: ERROR .*continuation_first\.spice line 2: continuation line follows no card\}$}

# ngspice takes the value into the comment and drops C2 with a warning
test coupling-5.16 {a continuation line after a ; comment line fails} -body {
    verdict [case semicolon_continuation]
} -match regexp -result {^2 \{coupling: ERROR .*semicolon_continuation\.spice line 6: continuation line after a ; comment line, which ngspice joins to the comment\}$}

test coupling-5.17 {a dollar sign inside a value is no comment, and the value fails} -body {
    verdict [case dollar_glued]
} -match regexp -result {^2 \{coupling: ERROR .*dollar_glued\.spice line 4: value of 'C2 outn gate 0\.40f\$0\.10f': '0\.40f\$0\.10f' is not a number\}$}

test coupling-5.18 {a subcircuit defined inside another fails} -body {
    verdict [case nested_subckt]
} -match regexp -result {^2 \{coupling: ERROR .*nested_subckt\.spice line 5: \.subckt inside subcircuit gh_th_diff; nested definitions are not read\}$}

test coupling-5.19 {a call into another subcircuit of the netlist fails} -body {
    verdict [case calls_subckt]
} -match regexp -result {^2 \{coupling: ERROR .*calls_subckt\.spice line 10: X1 calls subcircuit gh_part of this netlist, whose capacitors the check does not add in\}$}

test coupling-5.20 {several subcircuits without gh_th_diff fail until one is named} -body {
    list [verdict [case no_default]] [verdict -subckt gh_right [case no_default]] [verdict -subckt gh_left [case no_default]]
} -match regexp -result {^\{2 \{coupling: ERROR .*no_default\.spice holds 2 subcircuits and none named gh_th_diff; name the one to judge with -subckt\}\} \{1 \{coupling: FAIL total difference \+0\.30000 fF, worst net gate \+0\.30000 fF, limit 0\.25 fF \(past the limit: total, gate\)\}\} \{0 \{coupling: PASS total difference \+0\.00000 fF, worst net gate \+0\.00000 fF, limit 0\.25 fF\}\}$}

test coupling-5.21 {a subcircuit named with -subckt that the netlist lacks fails} -body {
    verdict -subckt gh_none [case pass]
} -match regexp -result {^2 \{coupling: ERROR .*pass\.spice holds no subcircuit gh_none\}$}

# ---- command line --------------------------------------------------------------

test coupling-6.1 {a wider limit passes the total that fails at 0.25 fF} -body {
    list [verdict -limit 0.3 [case total_past_p]] [verdict -limit 0.2 [case total_inside_p]]
} -result {{0 {coupling: PASS total difference +0.25100 fF, worst net gate +0.15000 fF, limit 0.3 fF}} {1 {coupling: FAIL total difference +0.24900 fF, worst net gate +0.15000 fF, limit 0.2 fF (past the limit: total)}}}

test coupling-6.2 {the aggressor list and the order of the victims are taken from the options} -body {
    lassign [run_check -aggressors {gate phid} -victims {outn outp} [case pass]] code output
    list $code [figures $output] [lindex [split [string trimright $output \n] \n] end]
} -result {0 {gate {0.38000 0.40500 -0.02500} phid {0.03000 0.02000 +0.01000} total {0.41000 0.42500 -0.01500}} {coupling: PASS total difference -0.01500 fF, worst net gate -0.02500 fF, limit 0.25 fF}}

test coupling-6.3 {garbled options and argument counts are refused} -body {
    set runs [list {} [list [case pass] [case pass]]]
    foreach options {
        {-width 1} -limit {-limit abc} {-limit 0.25f} {-limit -0.1}
        {-victims outp} {-victims {outp OUTP}}
        {-aggressors {}} {-aggressors {gate outn}} {-aggressors {gate gate}}
    } {
        lappend runs [list {*}$options [case pass]]
    }
    lmap arguments $runs {
        lassign [verdict {*}$arguments] code line
        list $code [lindex [regexp -inline {^coupling: ERROR (\S+)} $line] 1]
    }
} -result {{2 usage:} {2 usage:} {2 usage:} {2 usage:} {2 -limit} {2 -limit} {2 -limit} {2 -victims} {2 -victims} {2 -aggressors} {2 -aggressors} {2 -aggressors}}

test coupling-6.4 {-subckt without a name, with an empty one or with two is refused} -body {
    lmap arguments [list -subckt [list -subckt {} [case pass]] [list -subckt {gh_th_diff gh_other} [case pass]]] {
        lassign [verdict {*}$arguments] code line
        list $code [lindex [regexp -inline {^coupling: ERROR (\S+)} $line] 1]
    }
} -result {{2 usage:} {2 -subckt} {2 -subckt}}

# ---- extracted gh_th_diff ------------------------------------------------------

# The command line of make coupling-check, run from the top of the worktree
test coupling-7.1 {the extracted gh_th_diff passes} -body {
    set netlist [file join $::root build extracted gh_th_diff.spice]
    set here [pwd]
    cd $::root
    try {
        if {![file exists $netlist]} {
            if {[auto_execok signoff] eq ""} {
                error "signoff is not on the PATH, so gh_th_diff cannot be extracted"
            }
            exec signoff extract signoff/grainhold.toml gh_th_diff 2>@1
        }
        set code [catch {exec tclsh checks/coupling.tcl build/extracted/gh_th_diff.spice 2>@1} output]
    } finally {
        cd $here
    }
    puts $output
    list $code [regexp {^coupling: PASS } [lindex [split [string trimright $output \n] \n] end]] \
        [lsort [dict keys [figures $output]]]
} -result {0 1 {gate gate_dummy phi phid total}}

# ---- second calculation --------------------------------------------------------

# Capacitance from one aggressor onto outp and onto outn in fF: a 1 V, 1 MHz
# AC source on the aggressor, 0 V sources on outp and outn whose currents give
# C = |I| / (2 pi f), every other net grounded
proc by_ngspice {netlist cell aggressor {ports {}}} {
    set folder [makeDirectory coupling_ac_[clock microseconds]]
    set driven [dict create $aggressor drive outp p outn n]
    if {![llength $ports]} {
        set ports [subckt_ports $netlist $cell]
    }
    set nodes [lmap port $ports {
        expr {[dict exists $driven $port] ? [dict get $driven $port] : 0}
    }]
    set deck [makeFile [join [list \
        "* coupling from $aggressor onto outp and outn" \
        ".include \"$netlist\"" \
        "X1 $nodes $cell" "Vdrive drive 0 dc 0 ac 1" "Vp p 0 dc 0" "Vn n 0 dc 0" \
        ".control" "set num_threads=1" "ac lin 1 1e6 1e6" \
        "let c_outp = mag(i(vp))/(2*pi*1e6)" "let c_outn = mag(i(vn))/(2*pi*1e6)" \
        "print c_outp c_outn" ".endc" ".end"] \n] ac.sp $folder]
    set output [exec ngspice -b $deck 2>@1]
    set found {}
    foreach side {outp outn} {
        if {![regexp -line "^c_$side = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
            error "ngspice printed no capacitance onto $side:\n$output"
        }
        lappend found [expr {$value * 1e15}]
    }
    return $found
}

proc within {value reference} {
    expr {abs($value - $reference) <= 0.01 * abs($reference)}
}

# The case carries pairs written in both orders, two capacitors between gate
# and outp, and values written with each of the suffixes f p n u m.
test coupling-8.1 {each net's figures agree with an ngspice AC run within 1 %} -body {
    set netlist [case ac_case]
    lassign [run_check $netlist] code output
    set printed [figures $output]
    set results [list $code]
    foreach aggressor {gate gate_dummy phi phid} {
        lassign [by_ngspice $netlist coupling_ac $aggressor] onto_p onto_n
        lassign [dict get $printed $aggressor] printed_p printed_n printed_difference
        lappend results $aggressor [format "%.3f %.3f %+.3f" $onto_p $onto_n [expr {$onto_p - $onto_n}]] \
            [within $printed_p $onto_p] [within $printed_n $onto_n] \
            [within $printed_difference [expr {$onto_p - $onto_n}]]
    }
    set results
} -result {1 gate {0.770 0.410 +0.360} 1 1 1 gate_dummy {0.210 0.500 -0.290} 1 1 1 phi {0.080 0.200 -0.120} 1 1 1 phid {0.300 0.120 +0.180} 1 1 1}

# The ports of coupling_inline are given here, because its .subckt line
# carries a comment that the port reader of the helpers would take for ports.
test coupling-8.2 {the cases with comments, joined lines and three subcircuits agree with ngspice within 1 %} -body {
    set results {}
    foreach {name cell ports} {
        inline_comment        coupling_inline  {outp outn gate gate_dummy phi phid vss}
        continuation_comment  coupling_joined  {}
        subckt_between        gh_th_diff       {}
    } {
        set netlist [case $name]
        lassign [run_check $netlist] code output
        set printed [figures $output]
        lappend results $name $code
        foreach aggressor {gate gate_dummy phi phid} {
            lassign [by_ngspice $netlist $cell $aggressor $ports] onto_p onto_n
            lassign [dict get $printed $aggressor] printed_p printed_n printed_difference
            lappend results [format "%.3f %.3f" $onto_p $onto_n] [expr {[within $printed_p $onto_p]
                && [within $printed_n $onto_n] && [within $printed_difference [expr {$onto_p - $onto_n}]]}]
        }
    }
    set results
} -result {inline_comment 1 {0.770 0.410} 1 {0.210 0.500} 1 {0.080 0.200} 1 {0.300 0.120} 1 continuation_comment 1 {0.770 0.410} 1 {0.210 0.500} 1 {0.080 0.200} 1 {0.300 0.120} 1 subckt_between 1 {0.770 0.410} 1 {0.210 0.500} 1 {0.080 0.200} 1 {0.300 0.120} 1}

# ---- pedestal at zero input ----------------------------------------------------

source [file join $::root benches th_diff.tcl]

# At 0 V both sides hold the same voltage, so the nominal differential pedestal
# comes from the layout's asymmetry alone. The dummy gate rises by the supply
# after the switch has opened and the gate falls by it, so the pedestal is the
# two nets' differences times 1.8 V, of opposite signs, over the hold node. The
# switch conducts through the first third of the gate's fall, which makes the
# gate's hand share a little large.
test coupling-9.1 {the pedestal at 0 V, tt_27, agrees with the coupling differences within 1.25 and in sign} -body {
    set here [pwd]
    cd $::root
    try {
        exec signoff extract signoff/grainhold.toml gh_th_diff 2>@1
        set output [exec tclsh checks/coupling.tcl build/extracted/gh_th_diff.spice 2>@1]
        set runs [exec signoff sim signoff/grainhold.toml pedestal --samples 0 --corner tt_27 \
            --out build/tests/coupling-pedestal 2>@1]
    } finally {
        cd $here
    }
    set differences [figures $output]
    set gate  [expr {[lindex [dict get $differences gate] 2] * 1e-15}]
    set dummy [expr {[lindex [dict get $differences gate_dummy] 2] * 1e-15}]
    set netlist [file join $::root build extracted gh_th_diff.spice]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
    set wiring [expr {([clkdrv::net_capacitance $netlist outp] + [clkdrv::net_capacitance $netlist outn]) / 2}]
    set hold [expr {[th_diff::mim_capacitance [file join $::root cells gh_mimpair.spice] $kit] + $wiring}]
    set hand [expr {($dummy - $gate) * 1.8 / $hold * 1e3}]
    set measured [clkdrv::figure [clkdrv::figures $runs pedestal] tt_27 ped_zero_mv]
    puts [format "gate %+.4f fF  gate_dummy %+.4f fF  hold %.4f pF  hand %+.4f mV  ped_zero_mv %+.4f mV" \
        [expr {$gate * 1e15}] [expr {$dummy * 1e15}] [expr {$hold * 1e12}] $hand $measured]
    list [expr {$hand * $measured > 0}] [clkdrv::agrees [expr {abs($measured)}] [expr {abs($hand)}] 1.25]
} -result {1 1}

cleanupTests
