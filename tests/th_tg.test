# ------------------------------------------------------------------------------
# th_tg.test                  layout of the transmission-gate track-and-hold
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# ---- drawing -------------------------------------------------------------------

test th_tg-1.1 {the block refuses to draw without its built primitives and leaves nothing} -body {
    lassign [generate gh_th_tg] code output folder
    list $code [regexp {the primitive gh_clkdrv is not built} $output] [outputs $folder]
} -result {1 1 {}}

# Registrations of the generators, read in an interpreter of their own
proc registered {cell sources} {
    set generator [interp create]
    foreach source $sources {
        $generator eval [list source [file join $::root layout $source]]
    }
    set found [$generator eval [list gh::generator_of $cell]]
    interp delete $generator
    return $found
}

test th_tg-1.2 {the block takes the rings that gh_th_diff and gh_clkdrv register and registers none of its own} -body {
    set found {}
    foreach ring {gh_ringp gh_ringn} {
        set others [registered $ring {gh.tcl gh_th_diff.tcl gh_clkdrv.tcl}]
        set all [registered $ring {gh.tcl gh_th_diff.tcl gh_clkdrv.tcl gh_th_tg.tcl}]
        set alone [registered $ring {gh.tcl gh_th_tg.tcl}]
        lappend found [expr {$all eq $others}] [lindex $alone 1]
    }
    set found
} -result {1 {} 1 {}}

test th_tg-1.3 {the block's schematic places the switch cell, both rings, the capacitor and both drivers} -body {
    lmap instance [instances [file join $::root cells gh_th_tg.spice]] {
        lassign $instance name nets model
        list $name $model {*}$nets
    }
} -result {{xswitch gh_tgswitch in out gate gate_b gate_dummy gate_dummy_b vdd vss} {xguard gh_ringp vss}\
    {xwell gh_ringn vdd} {xhold gh_mimsingle out vss} {xdriver gh_clkdrv phi phid ibias gate gate_dummy vdd vss}\
    {xdriver_b gh_clkdrvb phi phid ibias gate_b gate_dummy_b vdd vss}}

# ---- extraction ----------------------------------------------------------------

proc extracted {cell} {
    set here [pwd]
    cd $::root
    set code [catch {exec signoff extract signoff/grainhold.toml $cell 2>@1} output]
    cd $here
    if {$code} {
        error "signoff extract failed: $output"
    }
    return [file join $::root build extracted $cell.spice]
}

# Nets of every device terminal in a flat netlist
proc device_nets {path} {
    set nets {}
    foreach instance [instances $path] {
        foreach net [lindex $instance 1] {
            dict set nets $net 1
        }
    }
    return [lsort [dict keys $nets]]
}

# Nets of a schematic with its subcircuits from cells/ flattened, inner nets
# named as the extraction names them (instance_net)
proc schematic_nets {cell {prefix ""}} {
    set path [file join $::root cells $cell.spice]
    set ports [subckt_ports $path $cell]
    set nets {}
    foreach instance [instances $path] {
        lassign $instance name terminals model
        foreach net $terminals {
            if {$prefix eq "" || $net ni $ports} {
                dict set nets $prefix$net 1
            }
        }
        if {[file exists [file join $::root cells $model.spice]]} {
            foreach net [schematic_nets $model $prefix[string tolower $name]_] {
                dict set nets $net 1
            }
        }
    }
    return [lsort [dict keys $nets]]
}

# Nets and width of a flat netlist's instances of one model
proc devices_on {path model} {
    lmap instance [instances $path] {
        lassign $instance name nets kind values
        if {$kind ne $model} continue
        list {*}$nets [dict get $values w]
    }
}

test th_tg-2.1 {the extracted block has the schematic's ports in order} -body {
    subckt_ports [extracted gh_th_tg] gh_th_tg
} -result {in out phi phid ibias vdd vss}

test th_tg-2.2 {every net of the extraction is a net of the schematic and none is missing} -body {
    set extracted [device_nets [extracted gh_th_tg]]
    set schematic [schematic_nets gh_th_tg]
    list [llength $extracted] [expr {$extracted eq $schematic}] \
        [lmap net $extracted {expr {$net in $schematic ? [continue] : $net}}] \
        [lmap net $schematic {expr {$net in $extracted ? [continue] : $net}}]
} -result {27 1 {} {}}

test th_tg-2.3 {both switches, both dummies and the hold capacitor sit on the block's nets} -body {
    set path [extracted gh_th_tg]
    set switches {}
    foreach model {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
        foreach device [devices_on $path $model] {
            lassign $device drain gate source body width
            if {$gate in {gate gate_dummy gate_b gate_dummy_b}} {
                lappend switches [list $gate [lsort [list $drain $source]] $body $width]
            }
        }
    }
    set plates [lsort [lmap device [devices_on $path sky130_fd_pr__cap_mim_m3_1] {lrange $device 0 1}]]
    list [lsort $switches] $plates
} -result {{{gate {in out} vss 0.5} {gate {in out} vss 0.5} {gate_b {in out} vdd 1} {gate_b {in out} vdd 1}\
    {gate_dummy {out out} vss 0.5} {gate_dummy_b {out out} vdd 1}} {{out vss} {out vss} {out vss} {out vss} {vss vss} {vss vss}}}

# The block's own wires may add little coupling from the gate nets onto the
# hold node beyond what the switch cell holds: 0.1 fF moves a 1 pF node by
# 0.18 mV on a 1.8 V gate step.
proc coupling {path first second} {
    set total 0.0
    foreach line [split [read_file $path] \n] {
        lassign [regexp -all -inline {\S+} $line] name a b value
        if {[regexp -nocase {^c} $name] && [lsort [list $a $b]] eq [lsort [list $first $second]]} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

test th_tg-2.4 {the block's wiring adds under 0.1 fF of each gate net's coupling onto out} -body {
    set block [extracted gh_th_tg]
    set row [extracted gh_tgswitch]
    set found {}
    foreach net {gate gate_b gate_dummy gate_dummy_b} {
        set added [expr {[coupling $block $net out] - [coupling $row $net out]}]
        puts [format "%-12s to out: %.3f fF in the block, %.3f fF in the switch cell" $net \
            [expr {[coupling $block $net out] * 1e15}] [expr {[coupling $row $net out] * 1e15}]]
        lappend found [expr {[coupling $row $net out] > 0}] [expr {$added < 0.1e-15}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

# ---- gate nets at tt_27 ----------------------------------------------------------

# One run of the extracted block at tt, 27 C and ibias = 100 nA, with phases
# of 1 ns edges: phi falls at 25 us, phid is high from 25.5 us to 49.5 us.
# Returns the figures it prints as a dictionary.
proc gate_run {} {
    if {[info exists ::gate_figures]} {
        return $::gate_figures
    }
    set netlist [extracted gh_th_tg]
    set folder [makeDirectory gates_[clock microseconds]]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set levels {}
    foreach net {gate gate_b gate_dummy gate_dummy_b} {
        foreach at {12u 37u} {
            lappend levels "meas tran ${net}_$at find v(xdut.$net) at=$at"
        }
    }
    set edges {}
    foreach {name net sense} {fall_gate gate fall rise_gate_b gate_b rise rise_gate gate rise fall_gate_b gate_b fall} {
        set number [expr {$name in {fall_gate rise_gate_b} ? 1 : 2}]
        set first [expr {$sense eq "fall" ? 1.62 : 0.18}]
        set last [expr {$sense eq "fall" ? 0.18 : 1.62}]
        lappend edges "meas tran $name trig v(xdut.$net) val=$first $sense=$number targ v(xdut.$net) val=$last $sense=$number"
        lappend edges "let ${name}_ns = $name / 0.8 * 1e9"
    }
    set deck [makeFile [join [list \
        "* gate nets of the extracted gh_th_tg" \
        ".lib \"$lib\" tt" ".include \"$netlist\"" \
        "vdd vdd 0 1.8" "vin in 0 0.6" "isink ibias 0 100n" \
        "vphi phi 0 pulse(0 1.8 0 1n 1n 25u 50u)" \
        "vphid phid 0 pulse(0 1.8 25.5u 1n 1n 24u 50u)" \
        "xdut in out phi phid ibias vdd 0 gh_th_tg" \
        ".control" "set num_threads=1" "tran 1n 52u 0 5n" {*}$levels {*}$edges \
        "print fall_gate_ns rise_gate_b_ns rise_gate_ns fall_gate_b_ns" ".endc" ".end"] \n] gates.sp $folder]
    set output [exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name {fall_gate_ns rise_gate_b_ns rise_gate_ns fall_gate_b_ns gate_12u gate_b_37u} {
        if {![dict exists $figures $name]} {
            error "ngspice printed no $name:\n$output"
        }
    }
    set ::gate_figures $figures
    return $figures
}

# The sampling edge of the pfet switch is the rise of gate_b, that of the
# nfet switch the fall of gate; both are 90 % to 10 % times scaled to the
# full swing.
test th_tg-3.1 {the pfet gate's rise is within 15 % of the nfet gate's fall} -body {
    set figures [gate_run]
    set fall [dict get $figures fall_gate_ns]
    set rise [dict get $figures rise_gate_b_ns]
    puts [format "gate fall %.1f ns, gate_b rise %.1f ns (%+.1f %%); gate rise %.1f ns, gate_b fall %.1f ns" \
        $fall $rise [expr {($rise / $fall - 1) * 100}] [dict get $figures rise_gate_ns] [dict get $figures fall_gate_b_ns]]
    expr {abs($rise / $fall - 1) <= 0.15}
} -result 1

# Levels within 0.1 V of a rail, in the middle of track and of hold
test th_tg-3.2 {gate_b is the complement of gate, and gate_dummy_b of gate_dummy, in track and in hold} -body {
    set figures [gate_run]
    lmap net {gate gate_b gate_dummy gate_dummy_b} {
        lmap at {12u 37u} {
            set level [dict get $figures ${net}_$at]
            expr {$level > 1.7 ? "high" : $level < 0.1 ? "low" : $level}
        }
    }
} -result {{high low} {low high} {low high} {high low}}

cleanupTests
