# ------------------------------------------------------------------------------
# se.test                     benches and edge study of gh_th_se
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root studies se_edge.tcl]

# ---- edge study ------------------------------------------------------------------

test se-1.1 {t_no is 0.5 us up to a 333 ns edge and 1.5 times the edge above} -body {
    lmap edge {50e-9 333e-9 1e-6 4e-6} {format %.4g [se_edge::t_no $edge]}
} -result {5e-07 5e-07 1.5e-06 6e-06}

test se-1.2 {the table lists every figure of every point and names an edge that was not reached} -body {
    set rows [list \
        [list 1e-6 {ibias_na 9.2 fall_gate_ns 1010 edge_opening_ns 300 edge_ratio 3.37 sfdr_db 50
            sfdr_clean_db 51 hd2_db -50 hd3_db -80 reached yes}] \
        [list 4e-6 {ibias_na 0.6 fall_gate_ns 3000 edge_opening_ns 900 edge_ratio 3.3 sfdr_db 40
            sfdr_clean_db 41 hd2_db -40 hd3_db -70 reached no}]]
    set text [se_edge::table $rows]
    list [regexp -all {\n   \* - } $text] [string match "*edge of 4 us was not reached*-25 %*" $text] \
        [string match "*edge of 1 us*" $text]
} -result {3 1 0}

test se-1.3 {the table replaces the text between its markers and leaves the rest} -body {
    set path [makeFile "Title\n=====\n\nbefore\n\n$se_edge::begin\nold table\n$se_edge::end\n\nafter\n" variants.rst]
    se_edge::write $path "$se_edge::begin\nnew table\n$se_edge::end"
    set text [read_file $path]
    list [string match "*before*new table*after*" $text] [string match "*old table*" $text]
} -result {1 0}

test se-1.4 {a document with one marker and not the other is refused} -body {
    set path [makeFile "Title\n\n$se_edge::begin\nold table\n" half.rst]
    list [catch {se_edge::write $path "$se_edge::begin\nnew\n$se_edge::end"} message] \
        [string match "*one study-se-edge marker*" $message]
} -result {1 1}

test se-1.5 {a garbled target edge or an unknown option stops the study before any run} -body {
    list [se_edge::main {-targets {1e-6 fast}}] [se_edge::main {-colour red}]
} -result {2 2}

# ---- hand checks on the extracted gh_th_se -------------------------------------

source [file join $::root benches th_diff.tcl]
source [file join $::root benches fft.tcl]
set ::work [file join $::root build tests se]
file mkdir $::work

# tau comes from a 5 mV nudge of out at 0.8 V and ron from a DC test current
# at the same input; C is the MiM side at the nominal corner plus the extracted
# wiring of out.
test se-2.1 {settle_se at tt_27: tau agrees with ron C within 1.25 and the error is far below 0.2 mV} -body {
    in_root {
        set output [exec signoff sim signoff/grainhold.toml settle_se --corner tt_27 2>@1]
        exec signoff extract signoff/grainhold.toml gh_th_se 2>@1
    }
    set figures [clkdrv::figures $output settle_se]
    set netlist [file join $::root build extracted gh_th_se.spice]
    set caps [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
    set capacitance [expr {[th_diff::mim_capacitance [file join $::root cells gh_mimsingle.spice] $caps]
        + [clkdrv::net_capacitance $netlist out]}]
    set ron [expr {[clkdrv::figure $figures tt_27 ron_kohm] * 1e3}]
    set hand [th_diff::hand_tau $ron $capacitance]
    set tau [expr {[clkdrv::figure $figures tt_27 tau_ns] * 1e-9}]
    puts [format "C %.4f pF  ron %.3f kOhm  hand tau %.3f ns  measured %.3f ns  ratio %.3f  settle_mv %.3g" \
        [expr {$capacitance * 1e12}] [expr {$ron / 1e3}] [expr {$hand * 1e9}] [expr {$tau * 1e9}] \
        [expr {$tau / $hand}] [clkdrv::figure $figures tt_27 settle_mv]]
    list [expr {$tau / $hand > 0.8 && $tau / $hand < 1.25}] [expr {[clkdrv::figure $figures tt_27 settle_mv] < 0.02}]
} -result {1 1}

# At an edge of about 1 us the sampling-time term sets HD2, which the
# sample-and-hold thesis gives as e / 2 with e = A w tTr / VDD (Eq. 4.29). The
# gate is not a ramp, so tTr is VDD over the slope S that the bench measures
# from 1.7 V to 1.2 V, and HD2 = A w / (2 S).
test se-2.2 {fft_se at tt_27 with a 1 us edge: HD2 without noise agrees with A w / (2 S) within a factor of 2} -body {
    set folder [deck_run settle_se tt_27 fft_se.sp [file join $::work edge] \
        {noise_on 0 ibias 10n t_no 1.5u amp 0.2 fin_bin 61}]
    set log [read_file [file join $folder run.log]]
    foreach name {slope_v_per_us fall_gate_ns edge_opening_ns} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> $name]} {
            error "the fft_se run printed no $name"
        }
    }
    set values {}
    foreach line [split [string trim [read_file [file join $folder fft_clean.txt]]] \n] {
        lappend values [lindex $line 1]
    }
    set figures [fft::figures $values 61]
    set omega [expr {2 * acos(-1) * 61 / 128.0 * 20e3}]
    set hand [expr {20 * log10(0.2 * $omega / (2 * $slope_v_per_us * 1e6))}]
    set gap [expr {[dict get $figures hd2_db] - $hand}]
    puts [format "fall %.1f ns, opening edge %.1f ns, S %.4f V/us: HD2 %.2f dBc, hand %.2f dBc, gap %+.2f dB" \
        $fall_gate_ns $edge_opening_ns $slope_v_per_us [dict get $figures hd2_db] $hand $gap]
    list [expr {$fall_gate_ns > 700 && $fall_gate_ns < 1400}] [expr {abs($gap) < 6.02}]
} -result {1 1}

cleanupTests
