# ------------------------------------------------------------------------------
# inv.test                    driver inverter stage generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# {name drain gate source body W L} of every transistor in a netlist
proc transistors {path} {
    lmap entry [instances $path] {
        lassign $entry name nets model values
        list $name {*}$nets [dict get $values w] [dict get $values l]
    }
}

# Refusal of one parameter set: {exit-code message-matched files-left}
proc refused {parameters pattern} {
    lassign [generate gh_inv $parameters] code output folder
    list $code [regexp -- $pattern $output] [outputs $folder]
}

test inv-1.1 {default stage writes every view and the ports of the plan} -body {
    lassign [generate gh_inv] code output folder
    list $code [outputs $folder] [subckt_ports $folder/cells/gh_inv.spice gh_inv]
} -result {0 {cells/gh_inv.spice gds/gh_inv.gds lef/gh_inv.lef mag/gh_inv.mag} {in out pbias nbias vdd vss}}

test inv-1.2 {inverter, then the starved stage with its switches at the rails and its starve devices at the output, with their sizes} -body {
    lassign [generate gh_inv {wn 0.5 wp 1.0 l 0.2 bias_w 0.6 bias_l 0.8 bias_fingers 2}] code output folder
    list $code {*}[transistors $folder/cells/gh_inv.spice]
} -result {0 {XPI mid in vdd vdd 1.0 0.2} {XNI mid in vss vss 0.5 0.2}\
    {XPS1 out pbias ptail vdd 0.6 0.8} {XPS2 out pbias ptail vdd 0.6 0.8}\
    {XPW ptail mid vdd vdd 1.0 0.2} {XNW ntail mid vss vss 0.5 0.2}\
    {XNS1 out nbias ntail vss 0.6 0.8} {XNS2 out nbias ntail vss 0.6 0.8}}

test inv-1.3 {models of the two rows} -body {
    lassign [generate gh_inv] code output folder
    lmap entry [instances $folder/cells/gh_inv.spice] {
        list [lindex $entry 0] [lindex $entry 2]
    }
} -result {{XPI sky130_fd_pr__pfet_01v8} {XNI sky130_fd_pr__nfet_01v8}\
    {XPS1 sky130_fd_pr__pfet_01v8} {XPS2 sky130_fd_pr__pfet_01v8}\
    {XPS3 sky130_fd_pr__pfet_01v8} {XPS4 sky130_fd_pr__pfet_01v8}\
    {XPW sky130_fd_pr__pfet_01v8} {XNW sky130_fd_pr__nfet_01v8}\
    {XNS1 sky130_fd_pr__nfet_01v8} {XNS2 sky130_fd_pr__nfet_01v8}\
    {XNS3 sky130_fd_pr__nfet_01v8} {XNS4 sky130_fd_pr__nfet_01v8}}

test inv-1.4 {three starve fingers a side, one instance each and no m=} -body {
    lassign [generate gh_inv {bias_fingers 3}] code output folder
    set path $folder/cells/gh_inv.spice
    list $code [llength [instances $path]] \
        [lsearch -all -inline -regexp [transistors $path] {^X.S}] \
        [regexp -nocase {\sm=} [read_file $path]]
} -result {0 10 {{XPS1 out pbias ptail vdd 0.5 1.0} {XPS2 out pbias ptail vdd 0.5 1.0} {XPS3 out pbias ptail vdd 0.5 1.0} {XNS1 out nbias ntail vss 0.5 1.0} {XNS2 out nbias ntail vss 0.5 1.0} {XNS3 out nbias ntail vss 0.5 1.0}} 0}

test inv-1.5 {one starve finger a side is drawn} -body {
    lassign [generate gh_inv {bias_fingers 1}] code output folder
    list $code [llength [instances $folder/cells/gh_inv.spice]]
} -result {0 6}

test inv-1.6 {every signal pin is on metal 1 in the LEF} -body {
    lassign [generate gh_inv] code output folder
    set lef [read_file $folder/lef/gh_inv.lef]
    lmap pin {in out pbias nbias} {
        regexp "PIN $pin\\M.*?LAYER met1 ;\\s+RECT (\[^;\]+);.*?END $pin" $lef -> rect
        list $pin [llength $rect]
    }
} -result {{in 4} {out 4} {pbias 4} {nbias 4}}

# ---- limits --------------------------------------------------------------------

test inv-2.1 {nfet just below the kit minimum width is refused and leaves nothing} -body {
    refused {wn 0.415} {wn' = 0.415 is below 0.42}
} -result {1 1 {}}

test inv-2.2 {nfet at the kit minimum width is drawn} -body {
    lassign [generate gh_inv {wn 0.42}] code output folder
    list $code [lindex [transistors $folder/cells/gh_inv.spice] 1 5]
} -result {0 0.42}

test inv-2.3 {pfet and starve widths just below the minimum are refused} -body {
    list [refused {wp 0.415} {wp' = 0.415 is below 0.42}] \
        [refused {bias_w 0.415} {bias_w' = 0.415 is below 0.42}]
} -result {{1 1 {}} {1 1 {}}}

test inv-2.4 {lengths just below the minimum are refused} -body {
    list [refused {l 0.145} {'l' = 0.145 is below 0.15}] \
        [refused {bias_l 0.145} {bias_l' = 0.145 is below 0.15}]
} -result {{1 1 {}} {1 1 {}}}

test inv-2.5 {shortest starve fingers at the minimum length are drawn} -body {
    lassign [generate gh_inv {bias_l 0.15 bias_fingers 1 l 0.15}] code output folder
    list $code [lindex [transistors $folder/cells/gh_inv.spice] 2 6]
} -result {0 0.15}

test inv-2.6 {bias_fingers that is not a positive whole number is refused} -body {
    list [refused {bias_fingers 0} {bias_fingers' = 0 is below 1}] \
        [refused {bias_fingers 1.5} {bias_fingers' = '1.5' must be a whole number}] \
        [refused {bias_fingers -2} {bias_fingers' = -2 is below 1}]
} -result {{1 1 {}} {1 1 {}} {1 1 {}}}

test inv-2.7 {off-grid width and length are refused} -body {
    list [refused {wp 0.842} {wp' = 0.842 is off the 0.005 um grid}] \
        [refused {bias_l 1.001} {bias_l' = 1.001 is off the 0.005 um grid}]
} -result {{1 1 {}} {1 1 {}}}

test inv-2.8 {garbled, missing and unknown parameters are refused} -body {
    list [refused {wn wide} {wn' = 'wide' is not a number}] \
        [refused {bias_fingers two} {bias_fingers' = 'two' is not a number}] \
        [refused {bias_w {}} {parameter 'bias_w' is missing}] \
        [refused {w 0.5} {unknown parameter 'w'}]
} -result {{1 1 {}} {1 1 {}} {1 1 {}} {1 1 {}}}

test inv-2.9 {missing kit stops the build} -body {
    set kit [makeDirectory nokit]
    lassign [generate gh_inv {} $kit] code output folder
    list $code [regexp {kit file .*sky130A.magicrc is missing} $output] [outputs $folder]
} -result {1 1 {}}

# ---- edge time -----------------------------------------------------------------

# Edge of the default stage into 10 fF, each starve device mirroring a diode
# of the same fingers that carries 100 nA; returns {rise fall} 10-90 % in s
proc edge_times {netlist} {
    set folder [makeDirectory tran_[clock microseconds]]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [makeFile [join [list \
        "* output edge of gh_inv with mirror-biased starve devices" \
        ".lib \"$lib\" tt" ".include \"$netlist\"" \
        ".param supply = 1.8 ibias = 100n cload = 10f" \
        "Vdd vdd 0 {supply}" "Vin in 0 pulse(0 {supply} 100n 1n 1n 1.5u 4u)" \
        "Ip pbias 0 {ibias}" "In vdd nbias {ibias}" \
        "XDP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1.0" \
        "XDP2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1.0" \
        "XDN1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=1.0" \
        "XDN2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=1.0" \
        "X1 in out pbias nbias vdd 0 gh_inv" "Cload out 0 {cload}" \
        ".control" "set num_threads=1" "tran 0.5n 2.2u" \
        "meas tran rise_time trig v(out) val=0.18 rise=1 targ v(out) val=1.62 rise=1" \
        "meas tran fall_time trig v(out) val=1.62 fall=1 targ v(out) val=0.18 fall=1" \
        ".endc" ".end"] \n] edge.sp $folder]
    set output [exec ngspice -b $deck 2>@1]
    set found {}
    foreach name {rise_time fall_time} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $name:\n$output"
        }
        lappend found $value
    }
    return $found
}

test inv-3.1 {both edges within 1.5x of 0.8 C VDD / I for 10 fF and 100 nA} -body {
    lassign [generate gh_inv {bias_fingers 2}] code output folder
    set ideal [expr {0.8 * 10e-15 * 1.8 / 100e-9}]
    lassign [edge_times $folder/cells/gh_inv.spice] rise fall
    list $code [expr {$rise > $ideal / 1.5 && $rise < $ideal * 1.5}] \
        [expr {$fall > $ideal / 1.5 && $fall < $ideal * 1.5}]
} -result {0 1 1}

# ---- inverting form -------------------------------------------------------------

test inv-4.1 {inverting form writes every view with the stage's ports} -body {
    lassign [generate gh_invb] code output folder
    list $code [outputs $folder] [subckt_ports $folder/cells/gh_invb.spice gh_invb]
} -result {0 {cells/gh_invb.spice gds/gh_invb.gds lef/gh_invb.lef mag/gh_invb.mag} {in out pbias nbias vdd vss}}

test inv-4.2 {a front inverter drives the fixed one, which drives the starved stage's switches} -body {
    lassign [generate gh_invb] code output folder
    list $code {*}[transistors $folder/cells/gh_invb.spice]
} -result {0 {XPF front in vdd vdd 0.84 0.15} {XNF front in vss vss 0.42 0.15}\
    {XPI mid front vdd vdd 0.84 0.15} {XNI mid front vss vss 0.42 0.15}\
    {XPS1 out pbias ptail vdd 0.54 1.0} {XPS2 out pbias ptail vdd 0.54 1.0}\
    {XPW ptail mid vdd vdd 0.84 0.15} {XNW ntail mid vss vss 0.42 0.15}\
    {XNS1 out nbias ntail vss 0.54 1.0} {XNS2 out nbias ntail vss 0.54 1.0}}

# Nets that the devices gated by a net reach besides the rails, as the
# extraction names them
proc driven {devices net} {
    set found {}
    foreach device $devices {
        lassign $device drain gate source
        if {$gate eq $net} {
            foreach terminal [list $drain $source] {
                if {$terminal ni {vdd vss} && $terminal ni $found} {
                    lappend found $terminal
                }
            }
        }
    }
    return $found
}

# The extraction names the stage's inner nets itself, so the chain is
# followed from in: one net for the front pair's drains, one for the fixed
# inverter's, and the two switch tails, each shared with a pair of starve
# devices that reach out.
test inv-4.3 {the drawn inverting stage chains in through two inverters to the starved stage} -body {
    lassign [generate gh_invb] code output folder
    set extracted [extract $folder/mag gh_invb]
    set devices [lmap entry [instances $extracted/gh_invb.spice] {lindex $entry 1}]
    set front [driven $devices in]
    set mid [driven $devices $front]
    set tails [lsort [driven $devices $mid]]
    set starved [lmap bias {pbias nbias} {lsort [driven $devices $bias]}]
    list $code [llength $devices] [llength $front] [llength $mid] [llength $tails] \
        [expr {[lsort [list out {*}$tails]] eq [lsort -unique [concat {*}$starved]]}] \
        [lmap list $starved {llength $list}]
} -result {0 10 1 1 2 1 {2 2}}

test inv-4.4 {gh_inv comes out as committed, without an inverters line, and refuses the key} -body {
    lassign [generate gh_inv] code output folder
    lassign [generate gh_inv {inverters 2}] code2 output2 folder2
    list $code [string equal [read_file $folder/cells/gh_inv.spice] [read_file $::root/cells/gh_inv.spice]] \
        [string equal [read_file $folder/lef/gh_inv.lef] [read_file $::root/lef/gh_inv.lef]] \
        [regexp {inverters} [read_file $folder/cells/gh_inv.spice]] \
        $code2 [regexp {unknown parameter 'inverters'} $output2] [outputs $folder2]
} -result {0 1 1 0 1 1 {}}

test inv-4.5 {a third inverter, a fraction or a garbled count is refused and leaves nothing} -body {
    set found {}
    foreach {parameters pattern} {
        {inverters 3}    {parameter 'inverters' = '3' must be 1 \(gh_inv\) or 2 \(gh_invb\)}
        {inverters 1.5}  {parameter 'inverters' = '1.5' must be 1}
        {inverters two}  {parameter 'inverters' = 'two' must be 1}
        {bias_w 0.415}   {gh_invb: parameter 'bias_w' = 0.415 is below 0.42}
    } {
        lassign [generate gh_invb $parameters] code output folder
        lappend found $code [regexp $pattern $output] [outputs $folder]
    }
    set found
} -result {1 1 {} 1 1 {} 1 1 {} 1 1 {}}

# Output level of a stage at each input level, with the starve devices on
# mirror diodes as in inv-3.1
proc levels {netlist cell} {
    set folder [makeDirectory dc_[clock microseconds]]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [makeFile [join [list \
        "* output level of $cell against its input" \
        ".lib \"$lib\" tt" ".include \"$netlist\"" \
        "Vdd vdd 0 1.8" "Vin in 0 0" "Ip pbias 0 100n" "In vdd nbias 100n" \
        "XDP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1.0" \
        "XDN1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=1.0" \
        "X1 in out pbias nbias vdd 0 $cell" \
        ".control" "set num_threads=1" "dc Vin 0 1.8 1.8" \
        "print v(out)\[0\] v(out)\[1\]" ".endc" ".end"] \n] levels.sp $folder]
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^v\(out\)\[0\]\s+=\s+(\S+)} $output -> low]
            || ![regexp -line {^v\(out\)\[1\]\s+=\s+(\S+)} $output -> high]} {
        error "ngspice printed no output levels:\n$output"
    }
    return [list $low $high]
}

test inv-4.6 {gh_invb's output is the complement of its input, gh_inv's follows it} -body {
    lassign [generate gh_invb] code output folder
    lassign [levels $folder/cells/gh_invb.spice gh_invb] invb_low invb_high
    lassign [levels $::root/cells/gh_inv.spice gh_inv] inv_low inv_high
    list $code [expr {$invb_low > 1.7}] [expr {$invb_high < 0.1}] [expr {$inv_low < 0.1}] [expr {$inv_high > 1.7}]
} -result {0 1 1 1 1}

cleanupTests
