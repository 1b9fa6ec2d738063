# ------------------------------------------------------------------------------
# clkdrv.test                 driver edges against a hand calculation
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root benches clkdrv.tcl]

set cases [file join $::root tests cases]
set line {clkdrv tt_27: fall_gate_ns=87.3, idd_bias_ua=0.20196}

# ---- figures of signoff sim ----------------------------------------------------

test clkdrv-1.1 {figures are read per corner and condition} -body {
    set found [clkdrv::figures "$line\nclkdrv tt_27 ibias=1u: fall_gate_ns=8.3\nNot a sign-off." clkdrv]
    list [clkdrv::figure $found tt_27 fall_gate_ns] [clkdrv::figure $found {tt_27 ibias=1u} fall_gate_ns]
} -result {87.3 8.3}

test clkdrv-1.2 {a garbled figure, a NaN or no figure at all is refused} -body {
    list [catch {clkdrv::figures {clkdrv tt_27: fall_gate_ns=fast} clkdrv}] \
        [catch {clkdrv::figures {clkdrv tt_27: fall_gate_ns=nan} clkdrv}] \
        [catch {clkdrv::figures {clkdrv tt_27 no colon} clkdrv}] \
        [catch {clkdrv::figures {Not a sign-off.} clkdrv}]
} -result {1 1 1 1}

test clkdrv-1.3 {a figure the run did not print is refused} -body {
    catch {clkdrv::figure [clkdrv::figures $line clkdrv] ss_cold fall_gate_ns} message
    set message
} -result {no figure fall_gate_ns at ss_cold}

# ---- hand calculation ----------------------------------------------------------

test clkdrv-2.1 {capacitance of a net sums every capacitor to another net} -body {
    format %.3g [clkdrv::net_capacitance [file join $cases clkdrv_netlist.spice] gate]
} -result 1.5e-15

test clkdrv-2.2 {a net the netlist lacks, a missing netlist or a garbled value is refused} -body {
    set garbled [makeFile "Cw0 gate vss lots\n" garbled.spice]
    list [catch {clkdrv::net_capacitance [file join $cases clkdrv_netlist.spice] phi}] \
        [catch {clkdrv::net_capacitance [file join $cases none.spice] gate}] \
        [catch {clkdrv::net_capacitance $garbled gate}]
} -result {1 1 1}

test clkdrv-2.3 {hand edge is C V / I} -body {
    format %.4g [clkdrv::hand_edge 5e-15 1.8 1e-7]
} -result 9e-08

test clkdrv-2.4 {hand edge refuses a zero or missing current} -body {
    list [catch {clkdrv::hand_edge 5e-15 1.8 0}] [catch {clkdrv::hand_edge 5e-15 1.8 {}}]
} -result {1 1}

test clkdrv-2.5 {agreement within 1.5, just inside and just past, in both orders} -body {
    list [clkdrv::agrees 1.49 1.0 1.5] [clkdrv::agrees 1.0 1.49 1.5] \
        [clkdrv::agrees 1.51 1.0 1.5] [clkdrv::agrees 1.0 1.51 1.5] [clkdrv::agrees 2.0 1.0 1.5]
} -result {1 1 0 0 0}

test clkdrv-2.6 {a parameter is read from a generated netlist header} -body {
    list [clkdrv::parameter [file join $::root cells gh_inv.spice] bias_fingers] \
        [catch {clkdrv::parameter [file join $::root cells gh_inv.spice] no_such}]
} -result {4 1}

# ---- layout of the block --------------------------------------------------------

test clkdrv-4.1 {the block refuses to draw without its built primitives and leaves nothing} -body {
    lassign [generate gh_clkdrv] code output folder
    list $code [regexp {the primitive gh_ringn is not built} $output] [outputs $folder]
} -result {1 1 {}}

test clkdrv-4.2 {a primitive reaching past the inside of the ring is refused, on every side} -setup {
    source [file join $::root layout gh.tcl]
    source [file join $::root layout gh_clkdrv.tcl]
} -body {
    set view {box {0.0 0.0 2.0 2.0} well {} pins {}}
    set inner [expr {$gh::clkdrv::ring_width + $gh::clkdrv::clearance}]
    set far_x [expr {$gh::clkdrv::ring_width + $gh::clkdrv::inner_width - $gh::clkdrv::clearance - 2.0}]
    set far_y [expr {$gh::clkdrv::ring_width + $gh::clkdrv::inner_height - $gh::clkdrv::clearance - 2.0}]
    set results {}
    foreach {x y} [list $inner $inner [expr {$inner - 0.01}] 5.0 5.0 [expr {$inner - 0.01}] \
            [expr {$far_x + 0.01}] 5.0 5.0 [expr {$far_y + 0.01}] $far_x $far_y] {
        set placement [dict create cell gh_inv view $view x $x y $y flip ""]
        lappend results [catch {gh::within $placement [gh::clkdrv::inside] "the inside of the ring"}]
    }
    set results
} -result {0 1 1 1 1 0}

test clkdrv-4.3 {the complementary drivers refuse to draw without their built primitives and leave nothing} -body {
    lassign [generate gh_clkdrvb] code output folder
    list $code [regexp {the primitive gh_ringn is not built} $output] [outputs $folder]
} -result {1 1 {}}

test clkdrv-4.4 {outputs must name two different nets, and they become the ports} -setup {
    source [file join $::root layout gh.tcl]
    source [file join $::root layout gh_clkdrv.tcl]
} -body {
    set results {}
    foreach outputs {gate {gate gate} {gate gate_dummy extra} {gate_b gate_dummy_b}} {
        lappend results [catch {gh::clkdrv::check [list outputs $outputs]} message]
    }
    catch {gh::clkdrv::check {outputs {gate gate}}} message
    lappend results [regexp {parameter 'outputs' = 'gate gate' must name two nets} $message] \
        [gh::clkdrv::ports {}] [gh::clkdrv::ports [lindex [gh::generator_of gh_clkdrvb] 1]]
} -result {1 1 1 0 1 {phi phid ibias gate gate_dummy vdd vss} {phi phid ibias gate_b gate_dummy_b vdd vss}}

# ---- the driver at tt_27 --------------------------------------------------------

# The starving transistors mirror the diodes finger for finger, so the fall
# current is ibias times the stage's starve fingers over the sink diode's
# fingers. The load is the switch pair's gate charge over the full swing, from
# a second run of the extracted pair, plus the wiring of the extracted driver.
test clkdrv-3.1 {fall edges at tt_27 agree with C V / I within 1.5} -body {
    in_root {
        set edges [clkdrv::figures [signoff_sim clkdrv] clkdrv]
        set loads [clkdrv::figures [signoff_sim gateload] gateload]
        exec signoff extract signoff/grainhold.toml gh_clkdrv 2>@1
    }

    set ratio [expr {double([clkdrv::parameter [file join $::root cells gh_inv.spice] bias_fingers]) \
        / [clkdrv::parameter [file join $::root cells gh_nmirror.spice] diode_fingers]}]
    set current [expr {100e-9 * $ratio}]
    set driver [file join $::root build extracted gh_clkdrv.spice]
    set results {}
    foreach net {gate gate_dummy} edge {fall_gate_ns fall_dummy_ns} load {cg_gate_ff cg_dummy_ff} {
        set capacitance [expr {[clkdrv::figure $loads tt_27 $load] * 1e-15 + [clkdrv::net_capacitance $driver $net]}]
        set hand [expr {[clkdrv::hand_edge $capacitance 1.8 $current] * 1e9}]
        set measured [clkdrv::figure $edges tt_27 $edge]
        lappend results [clkdrv::agrees $measured $hand 1.5]
        puts [format "%-12s load %.2f fF  hand %.1f ns  measured %.1f ns" $net [expr {$capacitance * 1e15}] $hand $measured]
    }
    set results
} -result {1 1}

# Design review TR1: the gate net must fall as a ramp where the switch opens,
# 1.7 V to 1.2 V, within 1.5 times VDD over its 90 % to 10 % time, at the
# product's 100 nA and at 9 nA, where the edge is about ten times longer.
test clkdrv-3.2 {the gate net's slope where the switch opens is within 1.5 times VDD over its fall, at 100 nA and 9 nA} -body {
    # signoff sim exits non-zero because the edge rows miss at 9 nA, as they must
    in_root {
        catch {exec signoff sim signoff/grainhold.toml clkdrv --corner tt_27 --at ibias=100n,9n 2>@1} output
    }
    set edges [clkdrv::figures $output clkdrv]
    if {[dict size $edges] != 2} {
        error "wanted runs at two currents: $output"
    }
    set results {}
    foreach where [lsort [dict keys $edges]] {
        set fall [clkdrv::figure $edges $where fall_gate_ns]
        set opening [clkdrv::figure $edges $where edge_opening_ns]
        puts [format "%-24s fall %.1f ns  opening-range edge %.1f ns  ratio %.2f" $where $fall $opening \
            [expr {$fall / $opening}]]
        lappend results [expr {$fall / $opening <= 1.5 && $fall / $opening >= 1 / 1.5}]
    }
    set results
} -result {1 1}

cleanupTests
