# ------------------------------------------------------------------------------
# run.tcl                     a bench of gh_th_diff on the model or the block
# ------------------------------------------------------------------------------

# Runs a deck of benches/ with gh_th_diff as the Verilog-A model or as the
# extracted block, at a corner, so that both see the same sources, clock and
# control block. The corner's header (kit models, temperature, supply) and
# the extracted netlist come from a run of the noise bench by signoff sim.
#
#   va::header CORNER FOLDER          header lines and the extracted netlist
#   va::run DECK FOLDER HEADER CELL ?PARAMETERS?
#
# CELL is "model" (build/va/gh_th_diff.osdi with the card of va/gh_th_diff.spice,
# or a card given as "card TEXT" among PARAMETERS) or the path of a netlist.
# A missing .osdi, a parameter out of its range or an ngspice error fails
# with a message that names it.

source [file join [file dirname [file normalize [info script]]] params.tcl]
source [file join $va::root benches clkdrv.tcl]

namespace eval va {
    variable osdi [file join $root build va gh_th_diff.osdi]
}

proc va::header {corner folder} {
    variable root
    set output [clkdrv::sim $root [file join $root signoff grainhold.toml] noise \
        --corner $corner --samples 0 -j 1 --out $folder]
    set runs [glob -nocomplain -type d -directory [file join $folder spec noise] ${corner}*]
    if {[llength $runs] != 1} {
        error "the noise run at $corner left [llength $runs] folders, not one: $output"
    }
    set run [lindex $runs 0]
    set header {}
    foreach line [split [clkdrv::read_text [file join $run run.sp]] \n] {
        if {[string match ".include cells.spice*" $line]} {
            return [list $header [file normalize [file join $run cells.spice]]]
        }
        lappend header $line
    }
    error "no netlist include in [file join $run run.sp]"
}

# The deck body of benches/DECK with .param lines replaced
proc va::body {deck parameters} {
    variable root
    set path [file join $root benches $deck]
    set body [lrange [split [clkdrv::read_text $path] \n] 1 end]
    set body [string map [list {$ROOT} $root] [join $body \n]]
    dict for {key value} $parameters {
        if {![regsub -line "^\\.param $key\\s*=.*\$" $body ".param $key = $value" body]} {
            error "the deck $deck has no parameter $key"
        }
    }
    return $body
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
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat $lines $include] \n]
    puts $channel [body $deck $parameters]
    close $channel
    set was [pwd]
    cd $folder
    set start [clock milliseconds]
    try {
        set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>@1} message]
    } finally {
        cd $was
    }
    set log [clkdrv::read_text [file join $folder run.log]]
    if {[regexp -line {^Parameter (\S+) is out of bounds} $log -> name]} {
        error "the model's parameter $name lies outside its range (see [file join $folder run.log])"
    }
    if {[regexp -line {^(Error|ERROR).*$} $log line] || $failed} {
        error "ngspice in $folder: [expr {$failed ? $message : $line}]"
    }
    return [list $folder [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Figures "name = value" that the run's control block printed
proc va::figures {folder} {
    set figures [dict create]
    foreach line [split [clkdrv::read_text [file join $folder run.log]] \n] {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
