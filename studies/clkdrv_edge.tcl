# ------------------------------------------------------------------------------
# clkdrv_edge.tcl             driver edge time against ibias
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clkdrv.tcl]

set corners {tt_27 ss_cold ff_hot}
set currents {20n 50n 100n 200n 500n 1u}

# signoff sim exits non-zero here because the bench's rows hold only at
# 100 nA; every point must still have printed its figures.
cd $root
catch {exec signoff sim signoff/grainhold.toml clkdrv --corner [join $corners ,] \
    --at ibias=[join $currents ,] 2>@1} output
if {[catch {clkdrv::figures $output clkdrv} figures]} {
    puts stderr "error: $figures\n$output"
    exit 1
}

# ---- table ---------------------------------------------------------------------

puts ".. list-table:: Fall time of the gate nets, 90 % to 10 % scaled to full swing, in ns"
puts "   :header-rows: 1\n"
puts "   * - ibias"
foreach corner $corners {
    puts "     - $corner gate"
    puts "     - $corner dummy"
}
foreach current $currents {
    puts "   * - [string map {n { nA} u { uA}} $current]"
    foreach corner $corners {
        set where "$corner ibias=$current"
        if {[catch {
            set gate [clkdrv::figure $figures $where fall_gate_ns]
            set dummy [clkdrv::figure $figures $where fall_dummy_ns]
        } message]} {
            puts stderr "error: $message"
            exit 1
        }
        puts [format "     - %.1f\n     - %.1f" $gate $dummy]
    }
}
