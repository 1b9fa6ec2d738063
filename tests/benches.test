# ------------------------------------------------------------------------------
# benches.test                settle and supply benches against hand figures
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root benches th_diff.tcl]

set kit_caps [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
set mimpair  [file join $::root cells gh_mimpair.spice]
set settle_line {settle tt_27: settle_mv=1.87e-09, tau_ns=5.4339, ron_kohm=5.6246}
set supply_line {supply tt_27: idd=-2.0232e-07, idd_ua=0.20232}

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
    list [th_diff::kit_value $kit_caps sw_cap_mim_ca] [th_diff::kit_value $kit_caps sw_cap_mim_dw]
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

# ---- the benches at tt_27 ------------------------------------------------------

proc signoff_sim {bench} {
    exec signoff sim [file join $::root signoff grainhold.toml] $bench --corner tt_27 2>@1
}

proc in_root {script} {
    set was [pwd]
    cd $::root
    try {
        uplevel 1 $script
    } finally {
        cd $was
    }
}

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

cleanupTests
