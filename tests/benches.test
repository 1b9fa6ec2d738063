# ------------------------------------------------------------------------------
# benches.test                gh_th_diff benches against hand figures
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root benches th_diff.tcl]

set kit_caps [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
set mimpair  [file join $::root cells gh_mimpair.spice]
set settle_line {settle tt_27: settle_mv=1.87e-09, tau_ns=5.4339, ron_kohm=5.6246}
set supply_line {supply tt_27: idd=-2.0232e-07, idd_ua=0.20232}
set library  [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set device_lines {vth_switch = 8.689346e-01
cov_switch = 1.231567e-16
vth_dummy = 8.689346e-01
cov_dummy = 2.463135e-16
charge_dummy = 2.349736e-16
cox = 7.588620e-03}

# ---- figures of signoff sim ----------------------------------------------------

test benches-1.1 {settle and supply figures are read per corner} -body {
    set settle [clkdrv::figures "$settle_line\nNot a sign-off." settle]
    set supply [clkdrv::figures $supply_line supply]
    list [clkdrv::figure $settle tt_27 settle_mv] [clkdrv::figure $settle tt_27 tau_ns] \
        [clkdrv::figure $settle tt_27 ron_kohm] [clkdrv::figure $supply tt_27 idd_ua]
} -result {1.87e-09 5.4339 5.6246 0.20232}

test benches-1.2 {a garbled figure of either bench is refused} -body {
    list [catch {clkdrv::figures {settle tt_27: settle_mv=1.87e-09, tau_ns=slow} settle}] \
        [catch {clkdrv::figures {settle tt_27: tau_ns=} settle}] \
        [catch {clkdrv::figures {supply tt_27: idd_ua=-nan} supply}] \
        [catch {clkdrv::figures {supply tt_27 idd_ua=0.2} supply}]
} -result {1 1 1 1}

test benches-1.3 {a missing figure or a run that printed nothing is refused} -body {
    set settle [clkdrv::figures {settle tt_27: settle_mv=1.87e-09, tau_ns=5.4339} settle]
    list [catch {clkdrv::figure $settle tt_27 ron_kohm} message] $message \
        [catch {clkdrv::figures {settle tt_27 is void} supply}]
} -result {1 {no figure ron_kohm at tt_27} 1}

# ---- hold capacitance ----------------------------------------------------------

test benches-2.1 {nominal kit values are read from the continuous MiM parameters} -body {
    list [format %.4g [th_diff::kit_value $kit_caps sw_cap_mim_ca]] [format %.4g [th_diff::kit_value $kit_caps sw_cap_mim_dw]]
} -result {2e-15 1.5e-07}

test benches-2.2 {a missing, unnamed or garbled kit value is refused} -body {
    set garbled [makeFile ".param sw_cap_mim_ca = {lots+corner_factor*0.0}\n.param sw_cap_mim_dw = 2e-15abc\n" caps.spice]
    list [catch {th_diff::kit_value [file join $::root none.spice] sw_cap_mim_ca}] \
        [catch {th_diff::kit_value $kit_caps sw_cap_mim_cp}] \
        [catch {th_diff::kit_value $garbled sw_cap_mim_ca}] \
        [catch {th_diff::kit_value $garbled sw_cap_mim_dw}]
} -result {1 1 1 1}

test benches-2.3 {one side of the MiM pair is four units of 2 fF/um2 over (11.03 + 0.15) um squared} -body {
    format %.5g [th_diff::mim_capacitance $mimpair $kit_caps]
} -result 9.9994e-13

test benches-2.4 {a MiM pair netlist without its unit size is refused} -body {
    catch {th_diff::mim_capacitance [file join $::root cells gh_swpair.spice] $kit_caps} message
    set message
} -match glob -result {*names no parameter unit_size}

test benches-2.5 {the low and high MiM corners apply the kit's corner shifts: 1.78 and 2.23 fF/um2, 0.055 and 0.245 um} -body {
    set caps {}
    foreach corner {low high} {
        set file [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$corner.spice]
        lappend caps [format %.5g [th_diff::mim_capacitance $mimpair $file]]
    }
    list $caps [format %.5g [expr {4 * 1.78e-15 * (11.03 + 0.055) ** 2}]] \
        [format %.5g [expr {4 * 2.23e-15 * (11.03 + 0.245) ** 2}]]
} -result {{8.7489e-13 1.134e-12} 8.7489e-13 1.134e-12}

test benches-2.6 {a kit value with a term other than the mismatch term after the corner part is refused} -body {
    set odd [makeFile ".param sw_cap_mim_ca = {2e-15+corner_factor*1e-16} + 1e-16\n" odd_caps.spice]
    list [catch {th_diff::kit_value $odd sw_cap_mim_ca} message] $message
} -match glob -result {1 {parameter sw_cap_mim_ca in * reads *}}

# ---- hand figures --------------------------------------------------------------

test benches-3.1 {time constant is R C and the error after t is step exp(-t / tau)} -body {
    list [format %.4g [th_diff::hand_tau 5.6246e3 1e-12]] \
        [format %.4g [th_diff::hand_settle 0.8 1e-9 [expr {log(2) * 1e-9}]]]
} -result {5.625e-09 0.4}

test benches-3.2 {hand settling refuses a zero, negative or garbled input} -body {
    list [catch {th_diff::hand_tau 0 1e-12}] [catch {th_diff::hand_tau 5e3 -1e-12}] \
        [catch {th_diff::hand_settle 0.8 {} 1e-6}] [catch {th_diff::hand_settle 0.8 1e-9 nan}]
} -result {1 1 1 1}

test benches-3.3 {supply is 2 ibias plus f C V of the switched nets} -body {
    format %.5g [th_diff::hand_supply 100e-9 20e3 1.8 {5e-15 5e-15}]
} -result 2.0036e-07

test benches-3.4 {hand supply refuses no capacitance, a garbled one or a zero bias} -body {
    list [catch {th_diff::hand_supply 100e-9 20e3 1.8 {}}] \
        [catch {th_diff::hand_supply 100e-9 20e3 1.8 {5e-15 big}}] \
        [catch {th_diff::hand_supply 0 20e3 1.8 {5e-15}}]
} -result {1 1 1}

test benches-3.5 {agreement within 1.25, just inside and just past, in both orders} -body {
    list [clkdrv::agrees 1.24 1.0 1.25] [clkdrv::agrees 1.0 1.24 1.25] \
        [clkdrv::agrees 1.26 1.0 1.25] [clkdrv::agrees 1.0 1.26 1.25] \
        [clkdrv::agrees 2.0 1.0 1.25] [clkdrv::agrees 1.0 2.0 1.25]
} -result {1 1 0 0 0 0}

# ---- pedestal hand figures -----------------------------------------------------

test benches-5.1 {switch share is -Cov (vin + vth) / C} -body {
    format %.4g [th_diff::hand_switch_share 1e-15 0.6 0.9 1e-12]
} -result -0.0015

test benches-5.2 {switch share refuses a zero, negative or garbled input} -body {
    list [catch {th_diff::hand_switch_share 0 0.6 0.9 1e-12}] [catch {th_diff::hand_switch_share 1e-15 0.6 -0.9 1e-12}] \
        [catch {th_diff::hand_switch_share 1e-15 0.6 0.9 1pF}] [catch {th_diff::hand_switch_share 1e-15 {} 0.9 1e-12}]
} -result {1 1 1 1}

test benches-5.3 {dummy share is (W L Cox (vdd - vhold - vth) + Cov vdd) / C} -body {
    format %.4g [th_diff::hand_dummy_share 8e-3 0.5e-6 0.15e-6 1.8 0.6 0.8 5e-16 1e-12]
} -result 0.00114

test benches-5.4 {dummy share refuses a dummy that stays off, a zero, negative or garbled input} -body {
    list [catch {th_diff::hand_dummy_share 8e-3 0.5e-6 0.15e-6 1.8 0.6 1.3 5e-16 1e-12} message] $message \
        [catch {th_diff::hand_dummy_share 0 0.5e-6 0.15e-6 1.8 0.6 0.8 5e-16 1e-12}] \
        [catch {th_diff::hand_dummy_share 8e-3 -0.5e-6 0.15e-6 1.8 0.6 0.8 5e-16 1e-12}] \
        [catch {th_diff::hand_dummy_share 8e-3 0.5e-6 0.15e-6 1.8 0.6 0.8 5e-16 nan}]
} -result {1 {dummy stays off: supply 1.8 V less hold 0.6 V is below its threshold 1.3 V} 1 1 1}

test benches-5.5 {shares agree within 1.5 with the same sign, just inside and just past, in both orders} -body {
    list [th_diff::share_agrees 1.49 1.0 1.5] [th_diff::share_agrees 1.0 1.49 1.5] \
        [th_diff::share_agrees -1.49 -1.0 1.5] [th_diff::share_agrees -1.0 -1.49 1.5] \
        [th_diff::share_agrees 1.51 1.0 1.5] [th_diff::share_agrees 1.0 1.51 1.5] \
        [th_diff::share_agrees -2.0 -1.0 1.5] [th_diff::share_agrees -1.0 -2.0 1.5]
} -result {1 1 1 1 0 0 0 0}

test benches-5.6 {a share of the other sign never agrees, in both orders} -body {
    list [th_diff::share_agrees -1.0 1.0 1.5] [th_diff::share_agrees 1.0 -1.0 1.5] \
        [th_diff::share_agrees -1.2 1.0 1.5] [th_diff::share_agrees 1.0 -1.2 1.5]
} -result {0 0 0 0}

test benches-5.7 {share comparison refuses a zero, missing or garbled share and a zero factor} -body {
    list [catch {th_diff::share_agrees 0 1.0 1.5}] [catch {th_diff::share_agrees 1.0 {} 1.5}] \
        [catch {th_diff::share_agrees -nan 1.0 1.5}] [catch {th_diff::share_agrees 1.0 1.0 0}]
} -result {1 1 1 1}

test benches-5.8 {device deck holds the switch finger and the dummy at the sampled level} -body {
    set deck [th_diff::device_deck $library {0.5 0.15} {0.42 0.15} 0.6 0.6 1.8]
    list [regexp -line {^xswitch hold supply in +0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15$} $deck] \
        [regexp -line {^xdummy +hold supply hold 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line "^\\.lib [string map {. \\.} $library] tt$" $deck]
} -result {1 1 1 1}

test benches-5.9 {device deck refuses a garbled size, a zero level or a missing library} -body {
    list [catch {th_diff::device_deck $library {0.5} {0.5 0.15} 0.6 0.6 1.8}] \
        [catch {th_diff::device_deck $library {0.5 0.15} {0.5 wide} 0.6 0.6 1.8}] \
        [catch {th_diff::device_deck $library {0.5 0.15} {0.5 0.15} 0.6 0 1.8}] \
        [catch {th_diff::device_deck [file join $::root none.lib.spice] {0.5 0.15} {0.5 0.15} 0.6 0.6 1.8}]
} -result {1 1 1 1}

test benches-5.10 {device figures are read from the run's print} -body {
    set figures [th_diff::device_figures "Circuit: lone devices\n$device_lines\nNote: done"]
    list [dict get $figures vth_switch] [dict get $figures cov_dummy] [dict get $figures cox]
} -result {8.689346e-01 2.463135e-16 7.588620e-03}

test benches-5.11 {a missing, garbled or negative device figure is refused} -body {
    list [catch {th_diff::device_figures [string map {{cox = 7.588620e-03} {}} $device_lines]} message] $message \
        [catch {th_diff::device_figures [string map {7.588620e-03 nan} $device_lines]}] \
        [catch {th_diff::device_figures [string map {2.349736e-16 -2.349736e-16} $device_lines]}]
} -result {1 {device run printed no cox} 1 1}

# ---- the benches at tt_27 ------------------------------------------------------

# tau comes from a 5 mV nudge of outn at 0.8 V, and ron from a DC test current
# through the same switch at the same level. t for the stated settling error
# runs from the end of a 100 ns gate edge to the reading 2 us after phi rises.
test benches-4.1 {settle at tt_27: tau agrees with ron C within 1.25 and the error is far below 0.2 mV} -body {
    in_root {
        set figures [clkdrv::figures [signoff_sim settle] settle]
        exec signoff extract signoff/grainhold.toml gh_th_diff 2>@1
        set netlist [file join $::root build extracted gh_th_diff.spice]
    }
    set wiring [clkdrv::net_capacitance $netlist outn]
    set capacitance [expr {[th_diff::mim_capacitance $mimpair $kit_caps] + $wiring}]
    set resistance [expr {[clkdrv::figure $figures tt_27 ron_kohm] * 1e3}]
    set hand [th_diff::hand_tau $resistance $capacitance]
    set measured [expr {[clkdrv::figure $figures tt_27 tau_ns] * 1e-9}]
    set error_mv [expr {[th_diff::hand_settle 0.8 $hand 1.9e-6] * 1e3}]
    set settle_mv [clkdrv::figure $figures tt_27 settle_mv]
    puts [format "C %.4f pF (wiring %.2f fF)  ron %.3f kOhm  hand tau %.3f ns  measured %.3f ns  ratio %.3f" \
        [expr {$capacitance * 1e12}] [expr {$wiring * 1e15}] [expr {$resistance / 1e3}] \
        [expr {$hand * 1e9}] [expr {$measured * 1e9}] [expr {$measured / $hand}]]
    puts [format "hand settling error %.3g mV  settle_mv %.3g mV" $error_mv $settle_mv]
    list [clkdrv::agrees $measured $hand 1.25] [expr {$error_mv < 0.2}] [expr {abs($settle_mv) < 0.2}]
} -result {1 1 1}

# The switched nets are the two gate nets, each the charge of the extracted
# switch pair's gate over the full swing (gateload bench) plus its wiring in
# the extracted driver. The drivers' inner nodes are left out, so the hand
# value is expected a little low.
test benches-4.2 {supply at tt_27 agrees with 2 ibias + f C V within 1.25} -body {
    in_root {
        set supply [clkdrv::figures [signoff_sim supply] supply]
        set loads [clkdrv::figures [exec signoff sim signoff/grainhold.toml gateload --corner tt_27 2>@1] gateload]
        exec signoff extract signoff/grainhold.toml gh_clkdrv 2>@1
    }
    set driver [file join $::root build extracted gh_clkdrv.spice]
    set capacitances {}
    foreach net {gate gate_dummy} load {cg_gate_ff cg_dummy_ff} {
        lappend capacitances [expr {[clkdrv::figure $loads tt_27 $load] * 1e-15 + [clkdrv::net_capacitance $driver $net]}]
    }
    set hand [expr {[th_diff::hand_supply 100e-9 20e3 1.8 $capacitances] * 1e6}]
    set measured [clkdrv::figure $supply tt_27 idd_ua]
    puts [format "gate nets %.2f fF and %.2f fF  hand %.4f uA  measured %.4f uA  ratio %.3f" \
        {*}[lmap value $capacitances {expr {$value * 1e15}}] $hand $measured [expr {$measured / $hand}]]
    clkdrv::agrees $measured $hand 1.25
} -result 1

# ---- droop and pedestal at one corner ------------------------------------------

# Figure of a run at one corner with its --at parameters, which signoff sim
# prints after the corner's name
proc sole_figure {figures corner name} {
    set places [dict keys $figures]
    if {[llength $places] != 1 || [lindex $places 0 0] ne $corner} {
        error "wanted one run at $corner, not '$places'"
    }
    return [clkdrv::figure $figures [lindex $places 0] $name]
}

proc droop_still {args} {
    in_root {
        set output [exec signoff sim signoff/grainhold.toml droop --corner tt_cold --at step=0 {*}$args 2>@1]
    }
    return [sole_figure [clkdrv::figures $output droop] tt_cold droop_mv]
}

proc side_pedestal {args} {
    in_root {
        set output [exec signoff sim signoff/grainhold.toml pedestal --corner tt_27 --samples 0 {*}$args 2>@1]
    }
    return [sole_figure [clkdrv::figures $output pedestal] tt_27 side_mv]
}

test benches-6.1 {a run's figure is taken from its one corner, with --at parameters after the name} -body {
    set figures [clkdrv::figures {droop tt_cold step=0.0 still=1.0: coarse=0.39969, droop_mv=3.9e-05} droop]
    list [sole_figure $figures tt_cold droop_mv] \
        [catch {sole_figure $figures tt_27 droop_mv}] \
        [catch {sole_figure [clkdrv::figures "droop tt_cold: droop_mv=1e-5\ndroop tt_hot: droop_mv=2e-5" droop] tt_cold droop_mv}]
} -result {3.9e-05 1 1}

# The window runs from 27 us to 48 us while phid is high from 25.5 us to
# 49.5 us. With phid held high from the start no dummy edge is near, so equal
# readings show that the window stays clear of both phid edges.
test benches-6.2 {droop at tt_cold with the input still reads below 10 uV, and as much with phid held high} -body {
    set clocked [droop_still]
    set still [droop_still --at still=1]
    puts [format "droop_mv %.3g with phid clocked, %.3g with phid held high" $clocked $still]
    list [expr {$clocked < 0.010}] [expr {$still < 0.010}] [expr {abs($clocked - $still) < 0.010}]
} -result {1 1 1}

# Device figures of one switch finger and the dummy at tt, 27 C, with source
# and drain at the 0.6 V common mode and the gate at the supply
proc lone_devices {} {
    set instances [instances [file join $::root cells gh_swpair.spice]]
    set fingers {}
    set dummies {}
    foreach instance $instances {
        lassign $instance name nets model values
        if {$model ne "sky130_fd_pr__nfet_01v8"} {
            continue
        }
        set size [list [dict get $values w] [dict get $values l]]
        if {$nets eq {outp gate inp vss} || $nets eq {inp gate outp vss}} {
            lappend fingers $size
        } elseif {$nets eq {outp gate_dummy outp vss}} {
            lappend dummies $size
        }
    }
    if {![llength $fingers] || [llength [lsort -unique $fingers]] != 1 || [llength $dummies] != 1} {
        error "gh_swpair has switch fingers '$fingers' and dummies '$dummies' on side p"
    }
    set deck [makeFile [th_diff::device_deck $::library [lindex $fingers 0] [lindex $dummies 0] 0.6 0.6 1.8] lone.sp]
    set figures [th_diff::device_figures [exec ngspice -b $deck 2>@1]]
    return [list [llength $fingers] [lindex $fingers 0] [lindex $dummies 0] $figures]
}

# Wiring capacitance from a gate net onto outp, as the coupling check prints it
proc onto_outp {netlist net} {
    set output [exec tclsh [file join $::root checks coupling.tcl] $netlist 2>@1]
    if {![regexp -line "^\\s+$net\\s+(\\S+)\\s+\\S+\\s+\\S+\$" $output -> value]
            || ![string is double -strict $value]} {
        error "the coupling check printed no figure of $net: $output"
    }
    return [expr {$value * 1e-15}]
}

# side_mv is read 2 us after phi falls, after the dummy has turned on. With
# t_no = 4 us phid rises at 29 us, 79 us and 129 us, 2 us after each reading,
# so that run holds the switch share alone, and the readings stay 2 us from
# every edge of phi and phid. Both shares add the gate nets' extracted wiring
# to the hold node to the device overlap.
test benches-6.3 {pedestal of side p at tt_27: switch and dummy shares agree with hand figures within 1.5 and in sign} -body {
    set net_mv [side_pedestal]
    set switch_mv [side_pedestal --at t_no=4u]
    set dummy_mv [expr {$net_mv - $switch_mv}]
    in_root {
        exec signoff extract signoff/grainhold.toml gh_th_diff 2>@1
    }
    set netlist [file join $::root build extracted gh_th_diff.spice]
    lassign [lone_devices] count finger dummy devices
    dict with devices {}

    set wiring [clkdrv::net_capacitance $netlist outp]
    set capacitance [expr {[th_diff::mim_capacitance $mimpair $kit_caps] + $wiring}]
    set gate_wiring [onto_outp $netlist gate]
    set dummy_wiring [onto_outp $netlist gate_dummy]
    set switch_overlap [expr {$count * $cov_switch + $gate_wiring}]
    set dummy_overlap [expr {$cov_dummy + $dummy_wiring}]
    lassign $dummy dummy_w dummy_l
    set switch_hand [expr {[th_diff::hand_switch_share $switch_overlap 0.6 $vth_switch $capacitance] * 1e3}]
    set dummy_hand [expr {[th_diff::hand_dummy_share $cox [expr {$dummy_w * 1e-6}] [expr {$dummy_l * 1e-6}] \
        1.8 0.6 $vth_dummy $dummy_overlap $capacitance] * 1e3}]

    puts [format "devices: %d fingers %s and dummy %s um, vth %.4f V and %.4f V, Cov %.4f fF a finger and %.4f fF the dummy, Cox %.3f fF/um2, dummy channel %.4f fC" \
        $count [join $finger /] [join $dummy /] $vth_switch $vth_dummy [expr {$cov_switch * 1e15}] \
        [expr {$cov_dummy * 1e15}] [expr {$cox * 1e3}] [expr {$charge_dummy * 1e15}]]
    puts [format "hold node %.4f pF (wiring %.2f fF), gate wiring %.4f fF, dummy gate wiring %.4f fF" \
        [expr {$capacitance * 1e12}] [expr {$wiring * 1e15}] [expr {$gate_wiring * 1e15}] [expr {$dummy_wiring * 1e15}]]
    set switch_alone [expr {[th_diff::hand_switch_share [expr {$count * $cov_switch}] 0.6 $vth_switch $capacitance] * 1e3}]
    set dummy_alone [expr {[th_diff::hand_dummy_share $cox [expr {$dummy_w * 1e-6}] [expr {$dummy_l * 1e-6}] \
        1.8 0.6 $vth_dummy $cov_dummy $capacitance] * 1e3}]
    foreach share {switch dummy} hand [list $switch_hand $dummy_hand] alone [list $switch_alone $dummy_alone] \
            bench [list $switch_mv $dummy_mv] {
        puts [format "%s share: hand %.4f mV (device overlap alone %.4f mV)  bench %.4f mV  ratio %.3f" \
            $share $hand $alone $bench [expr {$bench / $hand}]]
    }
    puts [format "net: hand %.4f mV  bench %.4f mV" [expr {$switch_hand + $dummy_hand}] $net_mv]
    set ::side_shares [list $net_mv $switch_hand $dummy_hand $capacitance]
    list [th_diff::share_agrees $switch_mv $switch_hand 1.5] [th_diff::share_agrees $dummy_mv $dummy_hand 1.5]
} -result {1 1}

# The net pedestal is the small difference of two shares of about 1 mV, so the
# hand form adds the channel charge that the slow edge still leaves on the
# hold node, from the model's slow-edge partition at a 100 ns fall.
test benches-6.4 {net pedestal of side p at tt_27 agrees with the hand shares and the left channel charge within 2 and in sign} -body {
    if {![info exists ::side_shares]} {
        error "benches-6.3 left no pedestal shares"
    }
    lassign $::side_shares net_mv switch_hand dummy_hand capacitance
    source [file join $::root model sampler.tcl]
    lassign [sampler::parameters tt 27 nom 1e-6 0.15e-6 2 100e-9 0.5e-6 $capacitance] parameters
    set step [terms::pedestal 0.6 $parameters]
    set channel_mv [expr {[dict get $step switch_channel] * 1e3}]
    set hand_mv [expr {$switch_hand + $dummy_hand + $channel_mv}]
    puts [format "net: hand %.4f mV (channel share %.4f mV, %.3f of the channel charge)  bench %.4f mV" \
        $hand_mv $channel_mv [dict get $step fraction] $net_mv]
    th_diff::share_agrees $net_mv $hand_mv 2.0
} -result 1

cleanupTests
