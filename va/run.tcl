# ------------------------------------------------------------------------------
# run.tcl                     a bench of gh_th_diff on the model or the block
# ------------------------------------------------------------------------------

# Runs a deck of benches/ with gh_th_diff as the Verilog-A model or as the
# extracted block, at a corner, so that both see the same sources, clock and
# control block (benches/run.tcl gives the corner's header).
#
#   va::run DECK FOLDER HEADER CELL ?PARAMETERS?
#
# HEADER is what bench::header returns. CELL is "model" (build/va/gh_th_diff.osdi
# with the card of va/gh_th_diff.spice, or a card given as "card TEXT" among
# PARAMETERS) or the path of a netlist. A missing .osdi, a parameter out of
# its range or an ngspice error fails with a message that names it.

source [file join [file dirname [file normalize [info script]]] params.tcl]
source [file join $va::root benches run.tcl]

namespace eval va {
    variable osdi [file join $root build va gh_th_diff.osdi]
}

proc va::run {deck folder header cell {parameters {}}} {
    variable osdi
    variable root
    lassign $header lines netlist
    set card ""
    if {[dict exists $parameters card]} {
        set card [dict get $parameters card]
        dict unset parameters card
    }
    if {$cell eq "model"} {
        if {![file exists $osdi]} {
            error "the model $osdi is missing: run make va"
        }
        set include [list ".control" "pre_osdi $osdi" ".endc"]
        if {$card eq ""} {
            lappend include ".include [file join $root va gh_th_diff.spice]"
        } else {
            lappend include ".subckt gh_th_diff inp inn outp outn phi phid ibias vdd vss" \
                "nmodel inp inn outp outn phi phid ibias vdd vss gate gate_dummy gh_th_diff_va" \
                ".ends gh_th_diff" $card
        }
    } else {
        if {![file readable $cell]} {
            error "the netlist $cell cannot be read"
        }
        set include [list ".include $cell"]
    }
    return [bench::run $deck $folder $lines $include $parameters]
}
