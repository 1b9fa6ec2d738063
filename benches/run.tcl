# ------------------------------------------------------------------------------
# run.tcl                     a bench deck run by ngspice beside signoff sim
# ------------------------------------------------------------------------------

# Runs a deck of benches/ with changed parameters, or on another netlist,
# under the header of a corner (kit models, temperature, supply) that a run
# of signoff sim wrote, so that tests and the Verilog-A model's comparison
# see the sources, clock and control block of the sign-off's own decks.
#
#   bench::header CORNER FOLDER ?BENCH?   header lines and the extracted netlist
#   bench::run DECK FOLDER LINES INCLUDE ?PARAMETERS?
#   bench::figures FOLDER                 the "name = value" lines printed
#
# An ngspice error, a failed run or a parameter of a compiled model outside
# its range fails with a message that names it.

source [file join [file dirname [file normalize [info script]]] clkdrv.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The header of BENCH's run at a corner by signoff sim into FOLDER, as the
# lines before its netlist include, and the extracted netlist it includes
proc bench::header {corner folder {name noise}} {
    variable root
    clkdrv::sim $root [file join $root signoff grainhold.toml] $name \
        --corner $corner --samples 0 -j 1 --out $folder
    set run [clkdrv::run_folder $folder $name ${corner}*]
    set lines {}
    foreach line [split [clkdrv::read_text [file join $run run.sp]] \n] {
        if {[string match ".include cells.spice*" $line]} {
            return [list $lines [file normalize [file join $run cells.spice]]]
        }
        lappend lines $line
    }
    error "no netlist include in [file join $run run.sp]"
}

# The deck body of benches/DECK with .param lines replaced
proc bench::body {deck parameters} {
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

# Runs DECK in a fresh FOLDER: the header LINES, the INCLUDE lines that bring
# in the cell under test, and the deck's body; returns {folder seconds}
proc bench::run {deck folder lines include {parameters {}}} {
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

# Figures "name = value" that a run's control block printed
proc bench::figures {folder} {
    set figures [dict create]
    foreach line [split [clkdrv::read_text [file join $folder run.log]] \n] {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
