# ------------------------------------------------------------------------------
# th_se.test                  layout of the single-ended track-and-hold
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

# ---- drawing -------------------------------------------------------------------

test th_se-1.1 {the block refuses to draw without its built primitives and leaves nothing} -body {
    lassign [generate gh_th_se] code output folder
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

test th_se-1.2 {the block takes the guard ring that gh_th_diff registers and registers none of its own} -body {
    set diff [registered gh_ringp {gh.tcl gh_th_diff.tcl}]
    set both [registered gh_ringp {gh.tcl gh_th_diff.tcl gh_th_se.tcl}]
    set alone [registered gh_ringp {gh.tcl gh_th_se.tcl}]
    list [expr {$both eq $diff}] [lindex $alone 1]
} -result {1 {}}

test th_se-1.3 {the block's schematic places the one-sided primitives, the ring and the drivers} -body {
    lmap instance [instances [file join $::root cells gh_th_se.spice]] {
        lassign $instance name nets model
        list $name $model {*}$nets
    }
} -result {{xswitch gh_swsingle in out gate gate_dummy vss} {xguard gh_ringp vss} {xhold gh_mimsingle out vss} {xdriver gh_clkdrv phi phid ibias gate gate_dummy vdd vss}}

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

# Units of one net, and the other nets, of a flat netlist's instances
proc devices_on {path model} {
    lmap instance [instances $path] {
        lassign $instance name nets kind values
        if {$kind ne $model} continue
        list {*}$nets [dict get $values w]
    }
}

test th_se-2.1 {the extracted block has the schematic's ports in order} -body {
    subckt_ports [extracted gh_th_se] gh_th_se
} -result {in out phi phid ibias vdd vss}

test th_se-2.2 {every net of the extraction is a net of the schematic and none is missing} -body {
    set extracted [device_nets [extracted gh_th_se]]
    set schematic [schematic_nets gh_th_se]
    list [llength $extracted] [expr {$extracted eq $schematic}] \
        [lmap net $extracted {expr {$net in $schematic ? [continue] : $net}}] \
        [lmap net $schematic {expr {$net in $extracted ? [continue] : $net}}]
} -result {16 1 {} {}}

test th_se-2.3 {the switch, its dummy and the hold capacitor sit on the block's nets} -body {
    set path [extracted gh_th_se]
    set switches {}
    foreach device [devices_on $path sky130_fd_pr__nfet_01v8] {
        lassign $device drain gate source body width
        if {$gate in {gate gate_dummy}} {
            lappend switches [list $gate [lsort [list $drain $source]] $body $width]
        }
    }
    set plates [lsort [lmap device [devices_on $path sky130_fd_pr__cap_mim_m3_1] {lrange $device 0 1}]]
    list [lsort $switches] $plates
} -result {{{gate {in out} vss 0.5} {gate {in out} vss 0.5} {gate_dummy {out out} vss 0.5}} {{out vss} {out vss} {out vss} {out vss} {vss vss} {vss vss}}}

# The block's own wires may add little coupling from the gate nets onto the
# hold node beyond what the switch row holds: 0.1 fF moves a 1 pF node by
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

test th_se-2.4 {the block's wiring adds under 0.1 fF of gate and dummy-gate coupling onto out} -body {
    set block [extracted gh_th_se]
    set row [extracted gh_swsingle]
    set found {}
    foreach net {gate gate_dummy} {
        set added [expr {[coupling $block $net out] - [coupling $row $net out]}]
        puts [format "%s to out: %.3f fF in the block, %.3f fF in the row" $net \
            [expr {[coupling $block $net out] * 1e15}] [expr {[coupling $row $net out] * 1e15}]]
        lappend found [expr {[coupling $row $net out] > 0}] [expr {$added < 0.1e-15}]
    }
    set found
} -result {1 1 1 1}

cleanupTests
